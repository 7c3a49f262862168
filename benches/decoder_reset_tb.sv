`timescale 1ns / 1ps

module decoder_reset_tb;

  localparam real PERIOD = 100.0;

  logic         clk = 1'b0;
  logic         en = 1'bx;
  logic         pd = 1'b1;
  logic [7:0]   code = 8'bx;
  logic [254:0] therm;

  logic armed = 1'b0;
  int   unknowns = 0;
  int   samples = 0;

  decoder dut (.clk, .en, .pd, .code, .therm);

  always #(PERIOD / 2) clk = ~clk;

  // SAMPLING
  // Outputs are sampled every nanosecond, offset by half a nanosecond from
  // the clock edges to stay clear of same-step races.
  always @(posedge clk) if (pd) armed <= 1'b1;

  initial begin
    #0.5;
    forever begin
      if (armed) begin
        unknowns += $countbits(therm, 1'bx, 1'bz);
        samples++;
      end
      #1;
    end
  end

  // STIMULUS
  // en and code stay unknown while pd is high, as undriven pins would, and
  // are driven one cycle before the release.
  initial begin
    repeat (3) @(negedge clk);
    en = 1'b1;
    code = 8'd37;
    @(negedge clk) pd = 1'b0;
    repeat (12) @(negedge clk) code = code + 8'd37;
    #1;
    $display("samples taken: %0d", samples);
    if (samples >= 1000) $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
