`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       pd = 1'b0;
  logic [7:0] code = 8'd0;
  real        outp, outn;

  real unit_current [255];
  real unit_conductance [255];
  real load_p, load_n, tau, latency;

  surestair #(.STEP(0.5)) dut (
    .clk, .en, .pd, .code, .outp, .outn,
    .unit_current, .unit_conductance, .load_p, .load_n, .tau, .latency
  );

  // The decoder registers on the rising edge at n periods, the cells capture half
  // a period later.
  always #(PERIOD / 2) clk = ~clk;

  string parameters_path, codes_path, record_path;
  real   sample_after;
  int    leadin;
  int    instances, count;
  int    codes [];
  real   levels [];

  function automatic void fail(input string message);
    $display("model bench: %s", message);
    $fatal(1);
  endfunction

  function automatic real read_real(input int file, input string what);
    real value;
    if ($fscanf(file, "%g", value) != 1) fail({"cannot read ", what});
    return value;
  endfunction

  function automatic int read_int(input int file, input string what);
    int value;
    if ($fscanf(file, "%d", value) != 1) fail({"cannot read ", what});
    return value;
  endfunction

  // ARGUMENTS
  initial begin
    if (!$value$plusargs("parameters=%s", parameters_path)) fail("no +parameters");
    if (!$value$plusargs("codes=%s", codes_path)) fail("no +codes");
    if (!$value$plusargs("record=%s", record_path)) fail("no +record");
    if (!$value$plusargs("sample=%g", sample_after)) fail("no +sample");
    if (!$value$plusargs("leadin=%d", leadin)) leadin = 2;
  end

  // RUN
  initial begin : run
    int parameters, file, record;
    real value;
    #0;

    file = $fopen(codes_path, "r");
    if (file == 0) fail({"cannot open ", codes_path});
    count = read_int(file, "the code count");
    if (count < 1) fail("no codes");
    codes = new[count];
    for (int n = 0; n < count; n++) begin
      codes[n] = read_int(file, "a code");
      if (codes[n] < 0 || codes[n] > 255) fail("a code outside 0 to 255");
    end
    $fclose(file);

    parameters = $fopen(parameters_path, "r");
    if (parameters == 0) fail({"cannot open ", parameters_path});
    load_p = read_real(parameters, "load_p");
    load_n = read_real(parameters, "load_n");
    tau = read_real(parameters, "tau");
    latency = read_real(parameters, "latency");
    instances = read_int(parameters, "the instance count");
    if (instances < 1) fail("no instances");
    if (sample_after <= latency || sample_after <= 10 || sample_after >= PERIOD)
      fail("+sample outside the cycle after the switch crossing");
    levels = new[instances * count];

    // Every instance starts with lead-in cycles of its first code, so the previous
    // instance's waveform has settled before its first sample.
    for (int i = 0; i < instances; i++) begin
      for (int k = 0; k < 255; k++) unit_current[k] = read_real(parameters, "a unit current");
      for (int k = 0; k < 255; k++) unit_conductance[k] = read_real(parameters, "a unit conductance");
      @(negedge clk);
      #10 code = 8'(codes[0]);
      for (int n = -leadin; n < count; n++) begin
        @(negedge clk);
        #10 code = 8'(codes[n + 1 < 0 ? 0 : (n + 1 < count ? n + 1 : count - 1)]);
        #(sample_after - 10);
        if (n >= 0) levels[i * count + n] = outp - outn;
      end
    end
    if ($fscanf(parameters, "%g", value) == 1) fail("more parameters than instances");
    $fclose(parameters);

    // RECORD
    // One row a sample, one column an instance, in the layout of an ngspice wrdata file.
    record = $fopen(record_path, "w");
    if (record == 0) fail({"cannot write ", record_path});
    $fwrite(record, "sample code");
    for (int i = 0; i < instances; i++) $fwrite(record, " i%0d", i);
    $fwrite(record, "\n");
    for (int n = 0; n < count; n++) begin
      $fwrite(record, "%0d %0d", n, codes[n]);
      for (int i = 0; i < instances; i++) $fwrite(record, " %.9e", levels[i * count + n]);
      $fwrite(record, "\n");
    end
    $fclose(record);
    $display("model bench: %0d instances of %0d codes", instances, count);
    $finish;
  end

endmodule
