// Runs the decoder in power-down with its clock running and dumps its activity.
`timescale 1ns/10ps
module pd_activity_tb;

  localparam int Cycles = 20;
  localparam real Period = 100.0;   // 10 MS/s

  // Code 255 at the inputs, as the modes bench holds it through pd.
  logic clk = 1'b0, en = 1'b1, pd = 1'b1;
  logic [7:0] code = 8'hff;
  logic [254:0] therm;

  decoder dut (.clk, .en, .pd, .code, .therm);

  always #(Period / 2) clk = ~clk;

  initial begin
    repeat (4) @(posedge clk);
    #(Period / 10);
    $dumpfile("pd_activity.vcd");
    $dumpvars(0, dut);
    repeat (Cycles) @(posedge clk);
    #(Period / 10);
    $dumpflush;
    $finish;
  end

endmodule
