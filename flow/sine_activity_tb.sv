// Runs the decoder through one period of the sine bench's codes and dumps its activity.
`timescale 1ns/10ps
module sine_activity_tb;

  localparam int Samples = 50;
  localparam real Period = 100.0;   // 10 MS/s
  localparam real CodeChange = 60.0; // after the rising edge, as in the macro benches

  logic clk = 1'b0, en = 1'b1, pd = 1'b1;
  logic [7:0] code;
  logic [254:0] therm;
  logic [7:0] codes [Samples];

  decoder dut (.clk, .en, .pd, .code, .therm);

  always #(Period / 2) clk = ~clk;

  // The register holds the last code when the dump starts, so the record is one whole
  // period of the sine with every one of its 50 updates.
  initial begin
    $readmemh("sine_codes.mem", codes);
    code = codes[Samples - 1];
    #(Period / 4) pd = 1'b0;
    repeat (4) @(posedge clk);
    #(Period / 10);
    $dumpfile("sine_activity.vcd");
    $dumpvars(0, dut);
    for (int n = 0; n < Samples; n++) begin
      #(CodeChange - Period / 10) code = codes[n];
      @(posedge clk);
      #(Period / 10);
    end
    $dumpflush;
    $finish;
  end

endmodule
