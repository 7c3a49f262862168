// Decoder in d_cosim, with a bench-side input that shows a carry hazard.
module decoder_cosim (
  input  logic [11:0] inputs,   // clk en pd code[7:0] hazard, msb first
  output logic [30:0] therm_a,  // therm[254:224]
  output logic [31:0] therm_b,  // therm[223:192]
  output logic [31:0] therm_c,  // therm[191:160]
  output logic [31:0] therm_d,  // therm[159:128]
  output logic [31:0] therm_e,  // therm[127:96]
  output logic [31:0] therm_f,  // therm[95:64]
  output logic [31:0] therm_g,  // therm[63:32]
  output logic [31:0] therm_h   // therm[31:0]
);

  // The shim that vlnggen links reads every port as one machine word of at
  // most 32 bits, so the thermometer leaves in eight words. They share one C
  // type, so Verilator keeps them in declaration order, and the Makefile
  // checks that order after each build.

  logic         clk, en, pd, hazard;
  logic [7:0]   code;
  logic [254:0] settled, shown;
  logic [3:0]   previous_row;

  assign {clk, en, pd, code, hazard} = inputs;

  decoder core (.clk, .en, .pd, .code, .therm(settled));

  // HAZARD CODE
  // A row and column decoder can briefly show the old row with the new
  // column after a carry (48 during 63 to 64). While hazard is high the
  // outputs show that code instead of the settled one.
  always_ff @(posedge clk) previous_row <= core.code_q[7:4];

  always_comb
    for (int k = 0; k < 255; k++)
      shown[k] = hazard ? (8'(k) < {previous_row, core.code_q[3:0]}) : settled[k];

  assign {therm_a, therm_b, therm_c, therm_d, therm_e, therm_f, therm_g, therm_h} = shown;

endmodule
