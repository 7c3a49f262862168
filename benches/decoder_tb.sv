`timescale 1ns / 1ps

module decoder_tb;

  localparam real PERIOD = 100.0;

  logic         clk = 1'b0;
  logic         en = 1'b1;
  logic         pd = 1'b1;
  logic [7:0]   code = 8'd0;
  logic [254:0] therm;

  int failures = 0;
  int checks = 0;

  decoder dut (.clk, .en, .pd, .code, .therm);

  // MODEL
  // Equal units and no output conductance, so each settled level is a whole number of LSB.
  localparam real UNIT = 2.75e-6;
  localparam real LOAD = 713.0;
  localparam real LSB = 2.0 * UNIT * LOAD;

  real unit_current [255];
  real unit_conductance [255];
  real load = LOAD;
  real tau = 1.0;
  real latency = 3.0;
  real outp, outn;

  initial
    for (int k = 0; k < 255; k++) begin
      unit_current[k] = UNIT;
      unit_conductance[k] = 0.0;
    end

  surestair model (
    .clk, .en, .pd, .code, .outp, .outn,
    .unit_current, .unit_conductance, .load_p(load), .load_n(load), .tau, .latency
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [254:0] thermometer(input int value);
    logic [254:0] bits;
    for (int k = 0; k < 255; k++) bits[k] = k < value;
    return bits;
  endfunction

  int registered = 0;      // code the register holds, as the checks expect it

  task automatic expect_code(input int value, input string step);
    registered = value;
    checks++;
    if (therm !== thermometer(value)) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0t ns in %s: expected code %0d, therm %h", $time, step, value, therm);
    end
  endtask

  // Inputs change on the falling edge, half a period away from the capture edge.
  task automatic next_falling;
    @(negedge clk);
  endtask

  task automatic after_rising;
    @(posedge clk);
    #1;
  endtask

  // One code through the register, checked before and after its capture edge
  task automatic apply_code(input int value, input int previous, input string step);
    next_falling;
    code = 8'(value);
    #1 expect_code(previous, {step, ", held before the edge"});
    after_rising;
    expect_code(value, step);
  endtask

  // SETTLED MODEL OUTPUT
  // The cells take the register's code at the falling edge, so the output just ahead
  // of the next rising edge must stand at that code, or at zero when pd stopped the
  // capture.
  int  captured = 0;
  bit  powered = 1'b0;
  int  model_checks = 0;

  always @(negedge clk) begin
    captured = registered;
    powered = !pd;
  end

  always @(posedge clk) begin
    real expected_p, expected_n;
    expected_p = powered && !pd ? captured * UNIT * LOAD : 0.0;
    expected_n = powered && !pd ? (255 - captured) * UNIT * LOAD : 0.0;
    model_checks++;
    if (abs(outp - expected_p) > 0.01 * LSB || abs(outn - expected_n) > 0.01 * LSB) begin
      failures++;
      if (failures <= 20)
        $display("model output at %0t ns: code %0d, outp %.6f V, outn %.6f V, %0.3f LSB apart",
                 $time, powered && !pd ? captured : -1, outp, outn, (outp - outn - expected_p + expected_n) / LSB);
    end
  end

  function automatic real abs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  int previous;
  int value;
  logic [7:0] carry_codes [0:18];
  logic [15:0] lfsr;

  initial begin
    // POWER UP IN PD
    repeat (3) begin
      after_rising;
      expect_code(0, "pd held");
    end

    // PD RELEASE THROUGH TWO FLOPS
    next_falling;
    code = 8'd165;
    pd = 1'b0;
    after_rising;
    expect_code(0, "release, first flop");
    after_rising;
    expect_code(0, "release, second flop");
    after_rising;
    expect_code(165, "release, register free");
    previous = 165;

    // EVERY CODE, RISING
    for (value = 0; value < 256; value++) begin
      apply_code(value, previous, "rising sweep");
      previous = value;
    end

    // EVERY CODE, FALLING
    for (value = 255; value >= 0; value--) begin
      apply_code(value, previous, "falling sweep");
      previous = value;
    end

    // CARRIES AND LARGE STEPS
    carry_codes[0] = 15;   carry_codes[1] = 16;   carry_codes[2] = 63;
    carry_codes[3] = 64;   carry_codes[4] = 127;  carry_codes[5] = 128;
    carry_codes[6] = 191;  carry_codes[7] = 192;  carry_codes[8] = 0;
    carry_codes[9] = 255;  carry_codes[10] = 0;   carry_codes[11] = 128;
    carry_codes[12] = 127; carry_codes[13] = 64;  carry_codes[14] = 63;
    carry_codes[15] = 240; carry_codes[16] = 239; carry_codes[17] = 1;
    carry_codes[18] = 254;
    for (int i = 0; i < 19; i++) begin
      value = carry_codes[i];
      apply_code(value, previous, "carry sample");
      previous = value;
    end

    // RANDOM TRANSITIONS
    lfsr = 16'hace1;
    repeat (600) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      value = lfsr[7:0];
      apply_code(value, previous, "random step");
      previous = value;
    end

    // CLEAR BY EN AT THE NEXT EDGE
    apply_code(200, previous, "before en clear");
    next_falling;
    en = 1'b0;
    #1 expect_code(200, "en low, before the edge");
    #(PERIOD / 2 - 2) expect_code(200, "en low, just before the edge");
    after_rising;
    expect_code(0, "en low, first edge");
    after_rising;
    expect_code(0, "en low, second edge");
    next_falling;
    en = 1'b1;
    #1 expect_code(0, "en high, before the edge");
    after_rising;
    expect_code(200, "en high, first edge");

    // ASYNCHRONOUS CLEAR BY PD
    #20 pd = 1'b1;
    #0.1 expect_code(0, "pd asserted, mid cycle");
    after_rising;
    expect_code(0, "pd held, first edge");
    after_rising;
    expect_code(0, "pd held, second edge");

    // PD RELEASE IN MID CYCLE
    #30 pd = 1'b0;
    after_rising;
    expect_code(0, "mid-cycle release, first flop");
    after_rising;
    expect_code(0, "mid-cycle release, second flop");
    after_rising;
    expect_code(200, "mid-cycle release, register free");

    // SHORT PD PULSE
    #10 pd = 1'b1;
    #5 pd = 1'b0;
    #0.1 expect_code(0, "short pd pulse");
    after_rising;
    expect_code(0, "short pulse release, first flop");
    after_rising;
    expect_code(0, "short pulse release, second flop");
    after_rising;
    expect_code(200, "short pulse release, register free");

    if (checks < 2000 || model_checks < 1000) begin
      $display("only %0d checks and %0d model checks ran", checks, model_checks);
      failures++;
    end
    $display("checks run: %0d, of the model: %0d", checks, model_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
