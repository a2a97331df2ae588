`timescale 1ns/1ps

module logic_bench;

  localparam real PERIOD = 62.5;
  localparam int VREF_UV = 800000;
  localparam int SEED = 11;

  // a ramp reset must be over before the next track starts
  localparam real DISCHARGE = 200.0;

  // a release this close to a sampling instant may be flagged either way
  localparam real APERTURE = 0.5;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic shift_en = 1'b0;
  logic ramp_en = 1'b0;
  logic ramp_clk = 1'b0;
  real  vin = 0.0;
  logic [9:0] dout;
  logic valid;

  chramp_model model (.clk, .rst_n, .shift_en, .ramp_en, .ramp_clk, .vin, .dout, .valid);

  wire        track    = model.control.track;
  wire        sample   = model.control.sample;
  wire        drive    = model.control.drive;
  wire [12:0] level    = model.control.level;
  wire [9:0]  binary   = level[9:0];
  wire        cmpclk   = model.control.cmpclk;
  wire        ramp_rst = model.control.ramp_rst;

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int frames = 0;
  int conversions = 0;
  int coded = 0;
  int ramp_resets = 0;

  task automatic fail(input string message);
    failures++;
    $display("failure at %0.3f ns: %s", $realtime, message);
  endtask

  function automatic int designed_code(input int vin_uv, input bit shift);
    int code;
    code = (1032 * longint'(vin_uv)) / VREF_UV - 8 - (shift ? 10 : 0);
    return code < 0 ? 0 : (code > 1023 ? 1023 : code);
  endfunction

  function automatic logic [9:0] restore_of(input logic [9:0] code, input bit shift);
    int value;
    value = int'(code) + (shift ? 10 : 0);
    value = value > 1023 ? 1023 : value;
    return value < 10 ? 10 : value;
  endfunction

  // binary levels while bit k is on trial, or the code itself after the last bit
  function automatic logic [9:0] trial_of(input logic [9:0] code, input int k);
    logic [9:0] value;
    if (k < 0) return 10'd512;
    value = (code >> (9 - k)) << (9 - k);
    if (k < 9) value[8 - k] = 1'b1;
    return value;
  endfunction

  // stimulus state read by the checks
  int  vin_uv = 0;
  bit  vin_settled = 1'b0;

  // frame state
  int         cycle = 15;
  bit         running = 1'b0;
  bit         frame_shift;
  int         frame_vin_uv;
  bit         frame_dc;
  bit         frame_started;
  bit         frame_complete;
  bit         frame_was_primed = 1'b0;
  bit         frame_held;
  bit         frame_in_reset;
  bit         frame_either;
  real        frame_released_for;
  bit         restore_held = 1'b0;
  logic [9:0] track_binary;
  logic [9:0] dout_held;
  logic [9:0] trials [32];

  // ramp reset state
  bit   ramp_expected = 1'b0;
  bit   set_expected = 1'b0;
  bit   free_ramp = 1'b1;
  int   held_samples = 0;
  int   held_live = 0;
  bit   [1:0] ramp_history = 2'b00;
  real  last_edge = 0.0;
  real  last_ramp_fall = -1.0e9;
  real  last_ramp_rise = -1.0e9;
  real  last_reset = -1.0e9;
  int   cmpclk_pulses = 0;

  always @(negedge rst_n) begin
    cycle = 15;
    running = 1'b0;
    frame_started = 1'b0;
    frame_complete = 1'b0;
    frame_was_primed = 1'b0;
    ramp_expected = 1'b0;
    set_expected = 1'b0;
    restore_held = 1'b0;
    ramp_history = 2'b00;
    last_reset = $realtime;
  end

  always @(negedge ramp_clk) begin
    ramp_expected = 1'b0;
    last_ramp_fall = $realtime;
    #1 if (ramp_rst !== 1'b0) fail("ramp_rst still high 1 ns after ramp_clk fell");
  end

  always @(posedge ramp_clk) begin
    #1 if (ramp_rst !== ramp_expected) fail($sformatf("ramp_rst %b just after ramp_clk rose", ramp_rst));
  end

  // every output moves on a clock edge, except ramp_rst
  always @(track or sample or drive or level or cmpclk or dout or valid)
    if (rst_n && $realtime - last_edge > 0.5)
      fail($sformatf("output moved %0.3f ns after a clock edge", $realtime - last_edge));

  always @(posedge ramp_rst) begin
    ramp_resets++;
    last_ramp_rise = $realtime;
    if (clk !== 1'b0 || cycle != 4 || $realtime - last_edge > 0.5)
      fail($sformatf("ramp reset started in cycle %0d, clk %b, not at the c4 falling edge", cycle, clk));
    if (ramp_clk !== 1'b1) fail("ramp reset started while ramp_clk is low");
    #0.5;
    if (track !== 1'b0 || sample !== 1'b0) fail("ramp reset started during a track");
  end

  always @(negedge ramp_rst)
    if (rst_n && $realtime - last_ramp_fall > 0.5 && $realtime - last_reset > 0.5)
      fail("ramp reset ended without a ramp_clk fall or reset");

  always @(posedge track)
    if ($realtime - last_ramp_rise < DISCHARGE)
      fail($sformatf("track started %0.1f ns after a ramp reset", $realtime - last_ramp_rise));

  always @(posedge cmpclk) cmpclk_pulses++;

  always @(clk) begin
    last_edge = $realtime;
    if (rst_n) begin
      if (clk) begin
        cycle = (cycle + 1) % 16;
        running = 1'b1;
      end
      if (!clk) ramp_edge();
      if (running) edge_actions();
      #1;
      if (running) check_phase(cycle, clk);
    end
  end

  // ramp_clk through two falling-edge stages; a ramp reset starts at c4 falling
  task automatic ramp_edge();
    if (!ramp_history[1]) set_expected = 1'b0;
    else if (running && cycle == 4) set_expected = 1'b1;
    if (running && cycle == 4 && ramp_history[1] && ramp_clk) ramp_expected = 1'b1;
    ramp_history = {ramp_history[0], ramp_clk};
  endtask

  // what the bench records at the edges themselves
  task automatic edge_actions();
    if (!clk) begin
      if (cycle == 0) begin
        frame_shift = shift_en;
        frame_started = 1'b1;
        cmpclk_pulses = 0;
      end
    end else if (cycle == 4) begin
      frame_vin_uv = vin_uv;
      frame_dc = vin_settled;

      // the sampling instant: the flag is ramp_rst itself at this edge
      frame_in_reset = ramp_rst === 1'b1;
      frame_released_for = $realtime - last_ramp_fall;
      frame_either = set_expected && frame_released_for < APERTURE;
      frame_held = frame_in_reset;
    end
  endtask

  task automatic check_phase(input int c, input bit high);
    int phase;
    bit track_expected, sample_expected, drive_expected;
    string half;

    phase = 2 * c + (high ? 0 : 1);
    half = high ? "high" : "low";

    if (c == 0 && high) begin
      end_of_frame();
      frames++;
    end

    track_expected  = (c == 0 && !high) || (c >= 1 && c <= 3) || (c == 4 && high);
    sample_expected = (c == 0 && !high) || (c >= 1 && c <= 3);
    drive_expected  = !((c == 0 && !high) || (c >= 1 && c <= 4));

    if (track !== track_expected) fail($sformatf("track %b in c%0d %s", track, c, half));
    if (sample !== sample_expected) fail($sformatf("sample %b in c%0d %s", sample, c, half));
    if (drive !== drive_expected) fail($sformatf("drive %b in c%0d %s", drive, c, half));
    if (cmpclk !== (high && c >= 6)) fail($sformatf("cmpclk %b in c%0d %s", cmpclk, c, half));
    if (ramp_rst !== ramp_expected)
      fail($sformatf("ramp_rst %b in c%0d %s, expected %b", ramp_rst, c, half, ramp_expected));

    // shift units on vref from c5 rising to the restore only
    if (c >= 5 && frame_started) begin
      if (level[12] !== frame_shift)
        fail($sformatf("shift level %b in c%0d, shift_en was %b at c0 falling", level[12], c, frame_shift));
    end else if (level[12] !== 1'b0) begin
      fail($sformatf("shift level %b in c%0d", level[12], c));
    end
    if (drive === 1'b1 && level[10] !== 1'b0)
      fail($sformatf("termination %b while driving", level[10]));
    if (drive === 1'b1 && level[11] !== ((c <= 4 && restore_held) ? 1'b0 : 1'b1))
      fail($sformatf("offset %b in c%0d %s after a sample %s reset", level[11], c, half,
                     restore_held ? "in" : "out of"));

    // binary levels: restore at c0 rising, held through the track, trials from c5 rising
    if (^binary === 1'bx) fail($sformatf("binary levels unknown in c%0d", c));
    trials[phase] = binary;
    if (phase == 0) begin
      track_binary = binary;
      if (!restore_held && binary < 10) fail($sformatf("restored to %0d, below the floor of 10", binary));
    end else if (phase <= 9 && binary !== track_binary) begin
      fail($sformatf("binary levels moved from %0d to %0d in c%0d before the conversion", track_binary, binary, c));
    end
    if (phase == 31 && frame_started) frame_complete = 1'b1;

    // output register
    if (valid !== (c == 0 && frame_was_primed))
      fail($sformatf("valid %b in c%0d", valid, c));
    if (c == 0 && high) dout_held = dout;
    else if (dout !== dout_held) fail($sformatf("dout moved to %0d in c%0d", dout, c));
  endtask

  // at c0 rising: the conversion that has just ended
  task automatic end_of_frame();
    logic [9:0] code;
    frame_was_primed = frame_complete;
    restore_held = 1'b0;
    if (!frame_complete) return;
    conversions++;
    code = trials[31];

    // a sample in the ramp's reset restores every binary and offset unit to
    // ground, whatever the code and shift; a live sample restores its code
    if (frame_either) frame_held = binary === 10'd0;
    restore_held = frame_held;
    if (frame_held) begin
      held_samples++;
      if (!frame_in_reset) held_live++;
    end

    if (dout !== code) fail($sformatf("dout %0d, last decision %0d", dout, code));
    if (binary !== (frame_held ? 10'd0 : restore_of(code, frame_shift)))
      fail($sformatf("restored to %0d after code %0d with shift %b and flag %b, expected %0d",
                     binary, code, frame_shift, frame_held,
                     frame_held ? 10'd0 : restore_of(code, frame_shift)));
    if (cmpclk_pulses != 10) fail($sformatf("%0d comparator clocks in the frame", cmpclk_pulses));

    for (int c = 5; c <= 15; c++) begin
      if (c >= 6 && trials[2 * c] !== trial_of(code, c - 7))
        fail($sformatf("binary levels %0d in c%0d high for code %0d", trials[2 * c], c, code));
      if (trials[2 * c + 1] !== trial_of(code, c - 6))
        fail($sformatf("binary levels %0d in c%0d low for code %0d", trials[2 * c + 1], c, code));
    end
    if (trials[10] !== 10'd512) fail($sformatf("binary levels %0d in c5 high", trials[10]));

    if (frame_dc) begin
      coded++;
      if (code !== designed_code(frame_vin_uv, frame_shift))
        fail($sformatf("code %0d at %0d uV with shift %b, designed %0d",
                       code, frame_vin_uv, frame_shift, designed_code(frame_vin_uv, frame_shift)));
    end
    frame_complete = 1'b0;
    frame_started = 1'b0;
  endtask

  // stimulus

  // half-way between two transitions of the unshifted transfer
  function automatic int centre_uv(input int n);
    return int'((2.0 * n + 1.0) * VREF_UV / 2064.0);
  endfunction

  task automatic wait_cycle(input int c);
    do @(posedge clk); while (!(running && cycle == c));
  endtask

  // one conversion of vin_uv, with shift_en set to shift before c0 falling and
  // turned over after it
  int before_ns[6] = '{3, 12, 25, 40, 200, 500};
  int after_ns[5]  = '{3, 12, 25, 60, 300};
  int turn = 0;

  task automatic convert(input int uv, input bit shift);
    wait_cycle(8);
    #7;
    vin_uv = uv;
    vin = uv * 1.0e-6;
    vin_settled = 1'b1;
    #(8 * PERIOD + PERIOD / 2 - 7 - before_ns[turn % 6]);
    shift_en = shift;
    #(before_ns[turn % 6] + after_ns[turn % 5]);
    shift_en = ~shift;
    turn++;
  endtask

  task automatic convert_pair(input int uv);
    convert(uv, turn % 3 == 0);
    convert(uv, turn % 3 != 0);
  endtask

  task automatic reset_at(input int c, input real delay, input real length);
    wait_cycle(c);
    #(delay);
    rst_n = 1'b0;
    vin_settled = 1'b0;
    #(length);
    rst_n = 1'b1;
  endtask

  // ramp_clk: 3 us high, its edges stepping through every phase of the frame
  initial begin
    #(2 * PERIOD + 3.9);
    while (free_ramp) begin
      ramp_clk = 1'b1;
      #3017.0;
      ramp_clk = 1'b0;
      #2022.0625;
    end
  end

  // one ramp, released delta ns from a sampling instant (c4 rising)
  task automatic release_at(input real delta);
    wait_cycle(8);
    ramp_clk = 1'b1;
    #3000;
    wait_cycle(0);
    #(4 * PERIOD + delta);
    ramp_clk = 1'b0;
    #2500;
  endtask

  // between tracks, during a track, and up to 100 ns before and just after the
  // sampling instant
  real release_ns[10] = '{300.0, 650.0, -100.0, -60.0, -40.0, -20.0, -2.0, 0.0, 2.0, 20.0};

  int seed = SEED;

  initial begin
    #(3 * PERIOD + 40) rst_n = 1'b1;

    // codes 0 to 20 and the floor of the restore, shift off and on
    for (int n = 0; n <= 38; n++) convert_pair(centre_uv(n));

    // the 5, 35, 65 and 95 % inputs
    convert_pair(40000);
    convert_pair(280000);
    convert_pair(520000);
    convert_pair(760000);

    // codes 1013 to 1023 and over range
    for (int n = 1019; n <= 1045; n++) convert_pair(centre_uv(n));

    repeat (30) convert_pair(centre_uv($urandom(seed) % 1046));

    // reset in the middle of a conversion, during a track and at c4 falling
    reset_at(9, 10, 100);
    repeat (4) convert_pair(centre_uv($urandom(seed) % 1046));
    reset_at(2, 40, 70);
    repeat (4) convert_pair(centre_uv($urandom(seed) % 1046));
    reset_at(4, PERIOD / 2 + 2, 300);
    repeat (4) convert_pair(centre_uv($urandom(seed) % 1046));

    // releases placed against the sampling instant, shift off and then on
    free_ramp = 1'b0;
    wait (ramp_clk === 1'b0);
    #2100;
    for (int shift = 0; shift < 2; shift++)
      foreach (release_ns[i])
        fork
          release_at(release_ns[i]);
          repeat (9) convert(centre_uv($urandom(seed) % 1046), shift);
        join
    wait_cycle(1);
    if (model.protocol_errors != 0) fail($sformatf("%0d protocol errors in the model", model.protocol_errors));

    $display("logic_frames = %0d", frames);
    $display("logic_conversions = %0d", conversions);
    $display("logic_coded = %0d", coded);
    $display("logic_ramp_resets = %0d", ramp_resets);
    $display("logic_held_samples = %0d", held_samples);
    $display("logic_held_live = %0d", held_live);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
