`timescale 1ns/1ps

module chramp_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       shift_en,
  input  logic       ramp_en,
  input  logic       ramp_clk,
  input  real        vin,
  output logic [9:0] dout,
  output logic       valid
);

  localparam int GROUPS = 13;
  localparam int TERM = 10;
  localparam int OFFSET = 11;
  localparam int SHIFT = 12;
  localparam int POINTS = 64;
  localparam real UNIT = 6.3e-15;

  // parameters, designed values unless a file gives them
  real vref = 0.8;
  real weight [GROUPS];
  real fixed [GROUPS];
  real top_fixed = 0.0;
  real ref_plate = 2.0e-12;
  real offset = 0.0;
  real noise = 0.0;
  real sample_noise = 0.0;
  real ramp_cap = 20.0e-12;
  real ramp_floor = 0.0;
  real reset_tau = 5.0e-9;
  real vcm_res_normal = 6.0e3;
  real vcm_res_selftest = 1.0e3;
  real vcm_cap = 50.0e-12;
  real shift_drift = 0.0;
  real current_v [POINTS];
  real current_a [POINTS];
  int  current_points = 0;
  real loss_v [POINTS];
  real loss_q [POINTS];
  int  loss_points = 0;

  // bench handles
  real slope_scale = 1.0;
  int  seed = 1;

  // analog state
  real vb [GROUPS];
  real q_top;
  real v_tc;
  real v_a;
  real v_sampled;
  real vramp;
  real vcm;
  real vrp;
  real t_last;
  real t_release;
  logic tracking;
  logic top_on;
  logic selftest;
  logic resetting;
  logic cmp;
  int  decisions;
  int  protocol_errors;

  // conversion control, the RTL itself
  logic sample;
  logic track;
  logic drive;
  logic [12:0] level;
  logic cmpclk;
  logic ramp_rst;

  sar_ctrl control (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .shift_en(shift_en), .ramp_clk(ramp_clk),
    .sample(sample), .track(track), .drive(drive), .level(level), .cmpclk(cmpclk),
    .ramp_rst(ramp_rst), .dout(dout), .valid(valid)
  );

  // parameter file
  function automatic int group_index(input string name);
    string names [13] = '{"b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "b8", "b9", "term", "offset", "shift"};
    for (int g = 0; g < GROUPS; g++) if (name == names[g]) return g;
    return -1;
  endfunction

  task automatic fail(input string message);
    $fatal(1, "model_error %s", message);
  endtask

  task automatic read_params(input string path);
    int file;
    int count;
    int group;
    string line;
    string key;
    string name;
    real a;
    real b;

    file = $fopen(path, "r");
    if (file == 0) fail({"cannot open ", path});
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count == 0 || line.len() == 0 || line[0] == "#" || line == "\n") continue;
      key = "";
      count = $sscanf(line, "%s", key);
      if (key == "weight" || key == "fixed") begin
        count = $sscanf(line, "%s %s %f", key, name, a);
        group = group_index(name);
        if (count != 3 || group < 0) fail({"garbled line: ", line});
        if (key == "weight") weight[group] = a;
        else fixed[group] = a;
      end else if (key == "vcm_res") begin
        count = $sscanf(line, "%s %s %f", key, name, b);
        if (count != 3) fail({"garbled line: ", line});
        if (name == "normal") vcm_res_normal = b;
        else if (name == "selftest") vcm_res_selftest = b;
        else fail({"garbled line: ", line});
      end else if (key == "ramp_current" || key == "track_loss") begin
        count = $sscanf(line, "%s %f %f", key, a, b);
        if (count != 3) fail({"garbled line: ", line});
        if (key == "ramp_current") begin
          if (current_points == POINTS) fail("too many ramp_current points");
          current_v[current_points] = a;
          current_a[current_points] = b;
          current_points++;
        end else begin
          if (loss_points == POINTS) fail("too many track_loss points");
          loss_v[loss_points] = a;
          loss_q[loss_points] = b;
          loss_points++;
        end
      end else if (key == "vdd" || key == "corner" || key == "seed") begin
      end else begin
        count = $sscanf(line, "%s %f", key, a);
        if (count != 2) fail({"garbled line: ", line});
        if (key == "vref") vref = a;
        else if (key == "top_fixed") top_fixed = a;
        else if (key == "ref_plate") ref_plate = a;
        else if (key == "offset") offset = a;
        else if (key == "noise") noise = a;
        else if (key == "sample_noise") sample_noise = a;
        else if (key == "ramp_cap") ramp_cap = a;
        else if (key == "ramp_floor") ramp_floor = a;
        else if (key == "reset_tau") reset_tau = a;
        else if (key == "vcm_cap") vcm_cap = a;
        else if (key == "shift_drift") shift_drift = a;
        else fail({"unknown key: ", line});
      end
    end
    $fclose(file);
  endtask

  // tables, linear between points and flat beyond them
  function automatic real ramp_current(input real v);
    real current;
    if (!selftest) return 0.0;
    if (current_points == 0) return 1.25e-6 * slope_scale;
    current = current_a[current_points - 1];
    if (v <= current_v[0]) current = current_a[0];
    else
      for (int i = 1; i < current_points; i++)
        if (v <= current_v[i]) begin
          current = current_a[i - 1] + (current_a[i] - current_a[i - 1])
                    * (v - current_v[i - 1]) / (current_v[i] - current_v[i - 1]);
          break;
        end
    return current * slope_scale;
  endfunction

  function automatic real track_loss(input real v);
    if (loss_points == 0) return 0.0;
    if (v <= loss_v[0]) return loss_q[0];
    for (int i = 1; i < loss_points; i++)
      if (v <= loss_v[i])
        return loss_q[i - 1] + (loss_q[i] - loss_q[i - 1]) * (v - loss_v[i - 1]) / (loss_v[i] - loss_v[i - 1]);
    return loss_q[loss_points - 1];
  endfunction

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // capacitances of the switched nodes: the top plate's, the tracked groups' to
  // it and to fixed nodes, and at a track the ramp's node and the top plate's with vcm
  real c_all;
  real c_at;
  real c_at_fixed;
  real c_aa;
  real c_tt;

  task automatic prepare();
    c_all = top_fixed;
    c_at = 0.0;
    c_at_fixed = 0.0;
    for (int g = 0; g < GROUPS; g++) c_all += weight[g];
    for (int g = 0; g < SHIFT; g++) begin
      c_at += weight[g];
      c_at_fixed += fixed[g];
    end
    c_aa = ramp_cap + c_at_fixed + c_at;
    c_tt = c_all + vcm_cap + ref_plate;
  endtask

  function automatic real v_top();
    real total = q_top;
    for (int g = 0; g < GROUPS; g++) total += weight[g] * vb[g];
    return total / c_all;
  endfunction

  function automatic real vcm_res();
    return selftest ? vcm_res_selftest : vcm_res_normal;
  endfunction

  // the sampler's inner node is held by the input source, or by the ramp in reset
  function automatic logic pinned();
    return !selftest || resetting;
  endfunction

  function automatic real source_level();
    return selftest ? vramp : vin;
  endfunction

  // ramp alone, midpoint steps
  task automatic ramp_alone(input real dt);
    real half;
    if (!selftest) begin
      vramp = 0.0;
    end else if (resetting) begin
      vramp = ramp_floor + (vramp - ramp_floor) * $exp(-dt / reset_tau);
    end else begin
      half = vramp + ramp_current(vramp) * dt / (2.0 * ramp_cap);
      vramp = vramp + ramp_current(half) * dt / ramp_cap;
    end
  endtask

  // analog state from t_last to now
  task automatic advance();
    real dt;
    real c_eff;
    real v_end;
    real v_inf;
    real current;
    real v0;

    dt = ($realtime - t_last) * 1.0e-9;
    t_last = $realtime;
    if (dt <= 0.0) return;
    v0 = vref / 2.0;

    if (tracking && top_on) begin
      if (pinned()) begin
        ramp_alone(dt);
        v_end = source_level();
        v_tc = v_tc + c_at * (v_end - v_a) / c_tt;
        v_tc = v0 + (v_tc - v0) * $exp(-dt / (vcm_res() * c_tt));
        v_a = v_end;
      end else begin
        current = ramp_current(v_a);
        c_eff = c_tt - c_at * c_at / c_aa;
        v_inf = v0 + vcm_res() * c_at * current / c_aa;
        v_end = v_inf + (v_tc - v_inf) * $exp(-dt / (vcm_res() * c_eff));
        v_a = v_a + (current * dt + c_at * (v_end - v_tc)) / c_aa;
        v_tc = v_end;
        vramp = v_a;
      end
      for (int g = 0; g < SHIFT; g++) vb[g] = v_a;
      vcm = v_tc;
      vrp = v_tc;
    end else if (tracking) begin
      if (pinned()) begin
        ramp_alone(dt);
        v_a = source_level();
      end else begin
        current = ramp_current(v_a);
        v_a = v_a + current * dt / (c_aa - c_at * c_at / c_all);
        vramp = v_a;
      end
      for (int g = 0; g < SHIFT; g++) vb[g] = v_a;
      vcm = v0 + (vcm - v0) * $exp(-dt / (vcm_res() * vcm_cap));
    end else begin
      ramp_alone(dt);
      vcm = v0 + (vcm - v0) * $exp(-dt / (vcm_res() * vcm_cap));
    end
  endtask

  // switch changes, after the logic has settled on an edge
  task automatic update();
    real v_top_now;
    real q_a;
    real q_t;
    real det;

    advance();
    selftest = ramp_en;
    if (resetting && !ramp_rst) t_release = $realtime;
    resetting = ramp_rst;

    // sampling instant
    if (top_on && !sample) begin
      vrp = v_tc + sample_noise * gauss();
      v_sampled = v_a;
      q_top = c_all * v_tc;
      for (int g = 0; g < GROUPS; g++) q_top -= weight[g] * vb[g];
      top_on = 0;
    end

    if (tracking && !track) tracking = 0;

    // drivers
    if (drive) begin
      for (int g = 0; g < SHIFT; g++) vb[g] = level[g] ? vref : 0.0;
    end
    vb[SHIFT] = level[SHIFT] ? vref : 0.0;

    // track start: top plate, reference plate and vcm on one node, the
    // tracked bottom plates with vs and the ramp on the other
    if (track && !tracking) begin
      if (drive || !sample || top_on) begin
        protocol_errors++;
        $display("model_error track starts with drive %b sample %b", drive, sample);
      end
      v_top_now = v_top();
      q_t = q_top + weight[SHIFT] * vb[SHIFT] + vcm_cap * vcm + ref_plate * vrp;
      if (pinned()) begin
        v_a = source_level();
        v_tc = (q_t + c_at * v_a) / c_tt;
      end else begin
        q_a = ramp_cap * vramp - track_loss(vramp);
        for (int g = 0; g < SHIFT; g++) q_a += fixed[g] * vb[g] + weight[g] * (vb[g] - v_top_now);
        det = c_aa * c_tt - c_at * c_at;
        v_a = (q_a * c_tt + c_at * q_t) / det;
        v_tc = (c_aa * q_t + c_at * q_a) / det;
        vramp = v_a;
      end
      for (int g = 0; g < SHIFT; g++) vb[g] = v_a;
      vcm = v_tc;
      vrp = v_tc;
      tracking = 1;
      top_on = 1;
    end
  endtask

  // comparator
  task automatic decide();
    real difference;
    difference = v_top() - vrp + noise * gauss();
    if (level[SHIFT])
      difference += shift_drift * (v_sampled / vref - 0.5) * vref * c_at / (1032.0 * c_all);
    cmp = difference > offset;
    decisions++;
  endtask

  initial begin
    string path;
    for (int g = 0; g < 10; g++) weight[g] = UNIT * (1 << g);
    weight[TERM] = UNIT;
    weight[OFFSET] = 8.0 * UNIT;
    weight[SHIFT] = 10.0 * UNIT;
    for (int g = 0; g < GROUPS; g++) fixed[g] = 0.0;
    if ($value$plusargs("params=%s", path)) read_params(path);
    if ($value$plusargs("seed=%d", seed)) ;
    if ($test$plusargs("quiet")) begin
      noise = 0.0;
      sample_noise = 0.0;
    end

    for (int g = 0; g < GROUPS; g++) vb[g] = 0.0;
    vcm = vref / 2.0;
    vrp = vref / 2.0;
    v_tc = vref / 2.0;
    prepare();
    q_top = c_all * vref / 2.0;
    vramp = 0.0;
    v_a = 0.0;
    v_sampled = 0.0;
    t_last = 0.0;
    t_release = 0.0;
    tracking = 0;
    top_on = 0;
    selftest = 0;
    resetting = 0;
    cmp = 0;
    decisions = 0;
    protocol_errors = 0;
  end

  // one update 10 ps after every edge, when the RTL's outputs have settled
  // The ramp's reset ends on ramp_clk's asynchronous fall, so ramp_rst and
  // ramp_en also take an update of their own: the ramp starts from that edge.
  always @(clk or ramp_rst or ramp_en) #0.01 update();

  always @(posedge cmpclk) #0.02 decide();

endmodule
