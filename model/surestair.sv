// Real-number model of the Surestair DAC from its code pins to its loaded outputs.
`timescale 1ns / 1ps

module surestair #(
  parameter real STEP = 0.25              // ns, time step of the output waveform
) (
  input  logic       clk, en, pd,
  input  logic [7:0] code,
  output real        outp, outn,          // V

  // MEASURED PARAMETERS
  input  real        unit_current [255],     // A, unit k into an output at 0 V
  input  real        unit_conductance [255], // S, unit k at its drain
  input  real        load_p, load_n,         // ohm
  input  real        tau,                    // ns, output time constant
  input  real        latency                 // ns, falling clk edge to the start of the output step
);

  logic [254:0] therm;
  logic [254:0] steered = '0;             // 1 steers unit k to outp
  event         captured;
  real          target_p = 0.0, target_n = 0.0;
  real          start_p = 0.0, start_n = 0.0;
  real          since = 0.0;
  logic         settling = 1'b0;
  event         moved;

  initial begin
    outp = 0.0;
    outn = 0.0;
  end

  // CODE REGISTER AND THERMOMETER
  decoder code_path (.clk, .en, .pd, .code, .therm);

  // CELLS
  // The cells take their bits on the capture pulse after each falling edge, and
  // the switches cross one latency later. pd stops the pulse and the bias.
  always @(negedge clk)
    if (!pd) begin : capture
      logic [254:0] bits;
      bits = therm;
      #(latency);
      steered = bits;
      -> captured;
    end

  // LOADED OUTPUT OF ONE SIDE
  // v = R * sum(I_k) / (1 + R * sum(g_k)) over the units steered to that side
  function automatic real level(input logic [254:0] on, input real load);
    real current = 0.0;
    real conductance = 0.0;
    for (int k = 0; k < 255; k++)
      if (on[k]) begin
        current += unit_current[k];
        conductance += unit_conductance[k];
      end
    return load * current / (1.0 + load * conductance);
  endfunction

  function automatic real settled_fraction(input real elapsed);
    return 1.0 - $exp(-elapsed / tau);
  endfunction

  // NEW TARGETS
  // Every capture sets the targets again, so that new parameters take effect at the
  // next one. A new target starts a first-order step from wherever the outputs are.
  // pd takes the current away at once, and the first capture after its release
  // brings it back; the bias wake-up between the two is not modelled.
  always @(captured, posedge pd) begin : targets
    real fraction, next_p, next_n;
    next_p = pd ? 0.0 : level(steered, load_p);
    next_n = pd ? 0.0 : level(~steered, load_n);
    if (settling || next_p != target_p || next_n != target_n) begin
      fraction = settled_fraction($realtime - since);
      start_p = start_p + (target_p - start_p) * fraction;
      start_n = start_n + (target_n - start_n) * fraction;
      since = $realtime;
      target_p = next_p;
      target_n = next_n;
      settling = 1'b1;
      -> moved;
    end
  end

  // SETTLING
  // The waveform is stepped only while it moves, and lands on its target once the
  // remaining part is below a millionth of the step.
  always begin
    @(moved);
    while (settling) begin
      real fraction;
      #(STEP);
      fraction = settled_fraction($realtime - since);
      if (1.0 - fraction < 1e-6) begin
        fraction = 1.0;
        settling = 1'b0;
      end
      outp = start_p + (target_p - start_p) * fraction;
      outn = start_n + (target_n - start_n) * fraction;
    end
  end

endmodule
