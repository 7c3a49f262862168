// Code register and row-column thermometer decoder of the Surestair DAC.
module decoder (input logic clk, en, pd, input logic [7:0] code, output logic [254:0] therm);

  logic [1:0] release_sync;
  logic       running;
  logic [7:0] code_q;
  logic [3:0] row_code, column_code;
  logic [15:0] row_before, row_at, column_before;

  // PD RELEASE
  // pd asserts at once and is released through two flops, so the register
  // leaves its clear with recovery and removal timed against clk.
  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  assign running = release_sync[1];

  // CODE REGISTER
  always_ff @(posedge clk or negedge running)
    if (!running) code_q <= 8'd0;
    else if (!en) code_q <= 8'd0;
    else          code_q <= code;

  // ROW AND COLUMN THERMOMETERS
  assign row_code    = code_q[7:4];
  assign column_code = code_q[3:0];

  always_comb
    for (int i = 0; i < 16; i++) begin
      row_before[i]    = 4'(i) < row_code;
      row_at[i]        = 4'(i) == row_code;
      column_before[i] = 4'(i) < column_code;
    end

  // UNIT SELECT
  always_comb
    for (int row = 0; row < 16; row++)
      for (int column = 0; column < 16; column++)
        if (16 * row + column < 255)
          therm[16 * row + column] = row_before[row] | (row_at[row] & column_before[column]);

endmodule
