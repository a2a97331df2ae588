`timescale 1ns/1ps

module model_bench;

  localparam real PERIOD = 62.5;
  localparam real TWO_PI = 6.283185307179586;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic shift_en = 1'b0;
  logic ramp_en = 1'b0;
  logic ramp_clk = 1'b0;
  real  vin = 0.0;
  logic [9:0] dout;
  logic valid;

  chramp_model dut (
    .clk(clk), .rst_n(rst_n), .shift_en(shift_en), .ramp_en(ramp_en), .ramp_clk(ramp_clk),
    .vin(vin), .dout(dout), .valid(valid)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // sine input, set on every clock edge ahead of the model's update
  logic sine_on = 1'b0;
  real sine_mid;
  real sine_amplitude;
  real sine_hz;
  real sine_now;

  // edge-triggered and the time read into a variable first: Verilator 5.046 runs a block
  // sensitive to clk's level like a combinational one, and truncates $realtime * x to whole ns
  always @(posedge clk or negedge clk) if (sine_on) begin
    sine_now = $realtime;
    vin = sine_mid + sine_amplitude * $sin(TWO_PI * sine_hz * sine_now * 1.0e-9);
  end

  task automatic start();
    #1 rst_n = 1'b0;
    #(2 * PERIOD) rst_n = 1'b1;
    repeat (2) @(posedge valid);
  endtask

  // one conversion of the input now on vin
  task automatic convert(output int code);
    @(negedge dut.sample);
    @(posedge valid);
    #1 code = int'(dout);
  endtask

  task automatic run_dc(input string path);
    int file;
    int count;
    int code;
    real level;
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "model_error cannot open %s", path);
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", level);
      if (count != 1) begin
        $fatal(1, "model_error garbled input in %s", path);
      end
      vin = level;
      repeat (2) begin
        convert(code);
        $display("model_point vin_uv %0d code %0d", $rtoi(level * 1.0e6 + 0.5), code);
      end
    end
    $fclose(file);
  endtask

  // first input with a code of at least k, by bisection
  task automatic run_transitions();
    real low;
    real high;
    real middle;
    real step;
    int code;
    low = -0.02;
    for (int k = 1; k <= 1023; k++) begin
      vin = low;
      convert(code);
      if (code >= k) begin
        $display("model_transition %0d %.9f", k, low);
        continue;
      end
      step = 0.002;
      high = low + step;
      vin = high;
      convert(code);
      while (code < k) begin
        low = high;
        step = 2.0 * step;
        high = low + step;
        if (high > 1.2) begin
          $fatal(1, "model_error code %0d is never reached", k);
        end
        vin = high;
        convert(code);
      end
      repeat (14) begin
        middle = 0.5 * (low + high);
        vin = middle;
        convert(code);
        if (code >= k) high = middle;
        else low = middle;
      end
      $display("model_transition %0d %.9f", k, high);
      low = high;
    end
  endtask

  // interleaved self-test: shift_en toggles while ramp_clk is high, once a
  // ramp. A sample belongs to the group of the shift_en that its track took,
  // and the histograms hold groups 1 to 2q, whole ramps of both runs.
  int hist_off [1024];
  int hist_on [1024];
  int groups = 0;
  int group = 0;
  int sampled_group;
  logic sampled_shift = 1'b0;

  // +samples prints every counted sample's time since its ramp's release
  // (-1 in the reset) and its level
  logic trace = 1'b0;

  real instant;

  function automatic logic counted(input int index);
    return index >= 1 && index <= groups;
  endfunction

  always @(negedge dut.sample) begin
    if (dut.control.shift !== sampled_shift) group++;
    sampled_shift = dut.control.shift;
    sampled_group = group;
    instant = $realtime;
    #0.02;
    if (trace && counted(sampled_group))
      $display("selftest_sample shift %0d since_ns %.3f level_v %.9f", sampled_shift,
               dut.resetting ? -1.0 : instant - dut.t_release, dut.v_sampled);
  end

  always @(posedge valid) begin
    #1;
    if (counted(sampled_group)) begin
      if (sampled_shift) hist_on[dout]++;
      else hist_off[dout]++;
    end
  end

  task automatic run_selftest(input int ramps, input int p, input real drift);
    real ramp_period;
    real start;
    int periods;
    ramp_period = 1000.0 * (23.0 + real'(p) / real'(ramps));
    for (int code = 0; code < 1024; code++) begin
      hist_off[code] = 0;
      hist_on[code] = 0;
    end
    periods = 2 * ramps;
    groups = periods;
    group = 0;
    ramp_clk = 1'b1;
    ramp_en = 1'b1;

    // Each period starts at its own multiple of the period from the first
    // one, because delays rounded to 1 ps period by period would drift the
    // release phases by nanoseconds over a cycle. The first period after
    // ramp_en rises is left out.
    start = $realtime;
    for (int period = -1; period <= periods; period++) begin
      #(start + (period + 1) * ramp_period - $realtime);
      dut.slope_scale = 1.0 + drift * (real'(period) / real'(periods) - 0.5);
      ramp_clk = 1'b1;
      #1000.0 shift_en = ((period + 1) % 2) != 0;
      if (period == periods) break;
      #2000.0 ramp_clk = 1'b0;
    end
    #2000.0;
    $display("selftest_ramps %0d", ramps);
    for (int code = 0; code < 1024; code++)
      $display("selftest_count %0d off %0d on %0d", code, hist_off[code], hist_on[code]);
  endtask

  task automatic run_sine(input int samples);
    int code;
    sine_on = 1'b1;
    repeat (2) @(posedge valid);
    for (int n = 0; n < samples; n++) begin
      convert(code);
      $display("sine_code %0d", code);
    end
  endtask

  initial begin
    string mode;
    string path;
    int ramps;
    int p;
    int samples;
    real drift;

    if (!$value$plusargs("mode=%s", mode)) mode = "";
    trace = $test$plusargs("samples");
    start();
    if (mode == "dc") begin
      if (!$value$plusargs("inputs=%s", path)) begin
        $fatal(1, "model_error dc needs +inputs=FILE");
      end
      run_dc(path);
    end else if (mode == "transitions") begin
      run_transitions();
    end else if (mode == "selftest") begin
      if (!$value$plusargs("ramps=%d", ramps) || !$value$plusargs("p=%d", p)) begin
        $fatal(1, "model_error selftest needs +ramps=Q and +p=P");
      end
      if (!$value$plusargs("drift=%f", drift)) drift = 0.0;
      run_selftest(ramps, p, drift);
    end else if (mode == "sine") begin
      if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("sine_hz=%f", sine_hz) ||
          !$value$plusargs("amplitude=%f", sine_amplitude) || !$value$plusargs("mid=%f", sine_mid)) begin
        $fatal(1, "model_error sine needs +samples, +sine_hz, +amplitude and +mid");
      end
      run_sine(samples);
    end else begin
      $fatal(1, "model_error unknown mode '%s'", mode);
    end
    if (dut.protocol_errors != 0) begin
      $fatal(1, "model_error %0d protocol errors", dut.protocol_errors);
    end
    $display("model_done decisions %0d", dut.decisions);
    $finish(0);
  end

endmodule
