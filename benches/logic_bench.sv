`timescale 1ns / 1ps

// Self-checking bench of the SAR logic, converting through the model with ideal parameters, on the
// RTL or on the routed netlist
module logic_bench;

  localparam real PERIOD = 10.0;          // bit clock, ns
  localparam real LSB_MV = 6.25;
  localparam real COMMON_MODE = 0.6;
  localparam real FULL_SCALE_MV = 800.0;  // differential peak
  localparam int  REPORTED = 50;          // failures printed in full

  // The start-up count covers about seven time constants of the common-mode taps at the slowest
  // corner, 70 periods, and the first sampling instant comes at the falling edge after it. A start
  // registered in standby samples at the fourth falling edge after it and gives data at the
  // thirteenth.
  localparam int STARTUP_EDGES = 70;
  localparam int WAKE_EDGES = 4;
  localparam int RESULT_EDGES = 13;

  // Outputs are read SAMPLE after each clock edge, and may move only within SETTLE of a clock or
  // reset edge.
  localparam real SAMPLE = 3.0;
  localparam real SETTLE = 2.0;

  // Gates while tracking and in reset: MSB and termination drivers released, LSB drivers on the
  // preset (P side 1000, N side 0111)
  localparam logic [7:0] TRACK_P_ON_N_P = 8'b1111_0111;
  localparam logic [7:0] TRACK_N_ON_P   = 8'b0000_0111;
  localparam logic [7:0] TRACK_P_ON_N_N = 8'b1111_1000;
  localparam logic [7:0] TRACK_N_ON_N   = 8'b0000_1000;

  `include "converter.svh"

  typedef enum {CODES, GATES, SEQUENCE, RESET} check_t;

  int failures = 0;
  int failed[4];
  int conversions = 0;
  int states = 0;

  function automatic void fail(check_t kind, string message);
    failures++;
    failed[kind]++;
    if (failures <= REPORTED) $display("FAIL at %0.3f ns: %s", $realtime, message);
    if (failures == REPORTED) $display("further failures are counted only");
  endfunction

  function automatic int ideal_code(real level_mv);
    real position;
    position = $floor(level_mv / LSB_MV) + 128.0;
    if (position < 0.0) return 0;
    if (position > 255.0) return 255;
    return int'(position);
  endfunction

  real level_mv = 0.0;

  function automatic void set_level(real differential_mv);
    level_mv = differential_mv;
    vinp = COMMON_MODE + differential_mv * 1e-3 / 2.0;
    vinn = COMMON_MODE - differential_mv * 1e-3 / 2.0;
  endfunction

  // Expected sequence
  // The bench's own account of the mode and phase, moved at each clock edge from start as it was at
  // the rising edges. Phase p lasts from Fp to Fp+1.
  typedef enum {STARTUP, STANDBY, WAKE, CONVERT} mode_t;

  mode_t expected_mode = STARTUP;
  int    expected_edges = 0;  // falling edges of the count, or since the registered start
  int    expected_phase = 0;
  bit    expected_start_q = 1'b0;
  bit    expected_sampled = 1'b0;
  bit    expected_valid = 1'b0;
  real   sampled_levels[$];

  function automatic void reset_expectation();
    expected_mode = STARTUP;
    expected_edges = 0;
    expected_phase = 0;
    expected_start_q = 1'b0;
    expected_sampled = 1'b0;
    expected_valid = 1'b0;
    sampled_levels.delete();
  endfunction

  function automatic void begin_conversion();
    expected_mode = CONVERT;
    expected_phase = 1;
    sampled_levels.push_back(level_mv);
  endfunction

  function automatic void expect_falling_edge();
    expected_valid = 1'b0;
    expected_sampled = 1'b0;
    case (expected_mode)
      STARTUP: begin
        expected_edges++;
        if (expected_edges > STARTUP_EDGES) begin
          if (expected_start_q) begin_conversion();
          else expected_mode = STANDBY;
        end
      end
      STANDBY:
        if (expected_start_q) begin
          expected_mode = WAKE;
          expected_edges = 1;
        end
      WAKE: begin
        expected_edges++;
        if (expected_edges == WAKE_EDGES) begin_conversion();
      end
      CONVERT:
        if (expected_phase == 9) begin
          expected_phase = 0;
          expected_valid = 1'b1;
          if (!expected_start_q) expected_mode = STANDBY;
        end else if (expected_phase == 0) begin
          begin_conversion();
        end else begin
          expected_phase++;
        end
    endcase
  endfunction

  function automatic void expect_rising_edge();
    expected_start_q = start;
    expected_sampled = (expected_mode == CONVERT && expected_phase == 1);
  endfunction

  function automatic bit deciding();
    return expected_mode == CONVERT && expected_phase >= 2;
  endfunction

  // Gate rules, in every state
  bit         armed = 1'b0;
  bit         was_conducting = 1'b0;
  logic [7:0] last_p_on_n_p, last_n_on_p, last_p_on_n_n, last_n_on_n;
  logic       last_term_p_on_n_p, last_term_n_on_p, last_term_p_on_n_n, last_term_n_on_n;
  logic       last_compare_on;

  function automatic bit released(logic p_on_n, logic n_on);
    return p_on_n === 1'b1 && n_on === 1'b0;
  endfunction

  // The release at F0 and the closing of the TGs and switches share an edge, and the gate
  // buffers put the release first. The buffers would put an enable first too, so a driver
  // that sampled or held the input may be enabled only once they opened at an earlier edge.
  function automatic void check_driver(string name, logic p_on_n, logic n_on, logic last_p_on_n,
                                       logic last_n_on, bit holds_input, bit conducting);
    if (p_on_n === 1'b0 && n_on === 1'b1)
      fail(GATES, $sformatf("%s has both devices on", name));
    if (!holds_input || released(p_on_n, n_on)) return;
    if (conducting)
      fail(GATES, $sformatf({"%s is not released while the TGs or the top and mid switches ",
                             "conduct (p_on_n %b, n_on %b, track %b, track_n %b, top_reset_n %b)"},
                            name, p_on_n, n_on, track, track_n, top_reset_n));
    else if (was_conducting && released(last_p_on_n, last_n_on))
      fail(GATES, $sformatf("%s is enabled at the edge at which the TGs or the top and mid %s",
                            name, "switches open"));
  endfunction

  function automatic void check_gates();
    bit conducting;

    // Icarus 13 gave $isunknown of a whole concatenation as true with every bit known, so each
    // output is tested on its own.
    if ($isunknown(p_on_n_p) || $isunknown(n_on_p) || $isunknown(p_on_n_n) || $isunknown(n_on_n)
        || $isunknown(term_p_on_n_p) || $isunknown(term_n_on_p) || $isunknown(term_p_on_n_n)
        || $isunknown(term_n_on_n) || $isunknown(track) || $isunknown(track_n)
        || $isunknown(top_reset_n) || $isunknown(data) || $isunknown(valid) || $isunknown(busy)
        || $isunknown(bias_on) || $isunknown(compare_on))
      fail(GATES, $sformatf({"an output is unknown: p_on_n_p %b, n_on_p %b, p_on_n_n %b, ",
                             "n_on_n %b, terminations %b%b%b%b, track %b, track_n %b, ",
                             "top_reset_n %b, data %b, valid %b, busy %b, bias_on %b, ",
                             "compare_on %b"},
                            p_on_n_p, n_on_p, p_on_n_n, n_on_n, term_p_on_n_p, term_n_on_p,
                            term_p_on_n_n, term_n_on_n, track, track_n, top_reset_n, data, valid,
                            busy, bias_on, compare_on));

    // drivers, MSB and termination released while the input is on the plates
    conducting = (track === 1'b1 || track_n === 1'b0 || top_reset_n === 1'b0);
    for (int bit_index = 7; bit_index >= 0; bit_index--) begin
      check_driver($sformatf("P driver %0d", bit_index), p_on_n_p[bit_index], n_on_p[bit_index],
                   last_p_on_n_p[bit_index], last_n_on_p[bit_index], bit_index >= 4, conducting);
      check_driver($sformatf("N driver %0d", bit_index), p_on_n_n[bit_index], n_on_n[bit_index],
                   last_p_on_n_n[bit_index], last_n_on_n[bit_index], bit_index >= 4, conducting);
    end
    check_driver("P termination", term_p_on_n_p, term_n_on_p, last_term_p_on_n_p,
                 last_term_n_on_p, 1'b1, conducting);
    check_driver("N termination", term_p_on_n_n, term_n_on_n, last_term_p_on_n_n,
                 last_term_n_on_n, 1'b1, conducting);
    was_conducting = conducting;
    last_p_on_n_p = p_on_n_p;
    last_n_on_p = n_on_p;
    last_p_on_n_n = p_on_n_n;
    last_n_on_n = n_on_n;
    last_term_p_on_n_p = term_p_on_n_p;
    last_term_n_on_p = term_n_on_p;
    last_term_p_on_n_n = term_p_on_n_n;
    last_term_n_on_n = term_n_on_n;

    if (track_n !== ~track) fail(GATES, $sformatf("track_n %b with track %b", track_n, track));
    if (bias_on !== busy) fail(GATES, $sformatf("bias_on %b with busy %b", bias_on, busy));
  endfunction

  function automatic void check_tracking_state(check_t kind, string what);
    string wrong;
    wrong = "";
    if (p_on_n_p !== TRACK_P_ON_N_P) wrong = {wrong, $sformatf(" p_on_n_p %b", p_on_n_p)};
    if (n_on_p !== TRACK_N_ON_P) wrong = {wrong, $sformatf(" n_on_p %b", n_on_p)};
    if (p_on_n_n !== TRACK_P_ON_N_N) wrong = {wrong, $sformatf(" p_on_n_n %b", p_on_n_n)};
    if (n_on_n !== TRACK_N_ON_N) wrong = {wrong, $sformatf(" n_on_n %b", n_on_n)};
    if (term_p_on_n_p !== 1'b1) wrong = {wrong, $sformatf(" term_p_on_n_p %b", term_p_on_n_p)};
    if (term_n_on_p !== 1'b0) wrong = {wrong, $sformatf(" term_n_on_p %b", term_n_on_p)};
    if (term_p_on_n_n !== 1'b1) wrong = {wrong, $sformatf(" term_p_on_n_n %b", term_p_on_n_n)};
    if (term_n_on_n !== 1'b0) wrong = {wrong, $sformatf(" term_n_on_n %b", term_n_on_n)};
    if (wrong != "") fail(kind, $sformatf("%s: drivers not in the tracking state:%s", what, wrong));
  endfunction

  function automatic void check_reset_state(string what);
    string wrong;
    check_tracking_state(RESET, what);
    wrong = "";
    if (track !== 1'b1) wrong = {wrong, $sformatf(" track %b", track)};
    if (track_n !== 1'b0) wrong = {wrong, $sformatf(" track_n %b", track_n)};
    if (top_reset_n !== 1'b0) wrong = {wrong, $sformatf(" top_reset_n %b", top_reset_n)};
    if (data !== 8'd0) wrong = {wrong, $sformatf(" data %b", data)};
    if (valid !== 1'b0) wrong = {wrong, $sformatf(" valid %b", valid)};
    if (compare_on !== 1'b0) wrong = {wrong, $sformatf(" compare_on %b", compare_on)};
    if (busy !== 1'b1) wrong = {wrong, $sformatf(" busy %b", busy)};
    if (bias_on !== 1'b1) wrong = {wrong, $sformatf(" bias_on %b", bias_on)};
    if (wrong != "") fail(RESET, $sformatf("%s: not the reset state:%s", what, wrong));
  endfunction

  // Sequence against the expectation, after each edge once the outputs have settled
  event    result;
  int      result_code;
  real     result_level;
  bit      compare_at_rise;
  realtime last_edge = 0.0;

  function automatic void check_sequence(bit rising);
    string wrong, where;
    bit    expected_track;
    where = $sformatf("%s, phase %0d, after a %s edge", expected_mode.name(), expected_phase,
                      rising ? "rising" : "falling");

    expected_track = !deciding() && !expected_sampled;
    wrong = "";
    if (top_reset_n !== (expected_mode == CONVERT && expected_phase != 0))
      wrong = {wrong, $sformatf(" top_reset_n %b", top_reset_n)};
    if (track !== expected_track) wrong = {wrong, $sformatf(" track %b", track)};
    if (term_n_on_p !== deciding() || term_n_on_n !== deciding())
      wrong = {wrong, $sformatf(" term_n_on %b%b", term_n_on_p, term_n_on_n)};
    if (compare_on !== (expected_mode == CONVERT))
      wrong = {wrong, $sformatf(" compare_on %b", compare_on)};
    if (busy !== (expected_start_q || expected_mode != STANDBY))
      wrong = {wrong, $sformatf(" busy %b", busy)};
    if (valid !== expected_valid) wrong = {wrong, $sformatf(" valid %b", valid)};
    if (wrong != "") fail(SEQUENCE, $sformatf("%s:%s", where, wrong));
    if (!deciding()) check_tracking_state(SEQUENCE, where);

    // compare_on moves at falling edges only, and the comparator's clock is on at every rising edge
    // at which it decides a bit
    if (rising) begin
      if (compare_on !== last_compare_on)
        fail(SEQUENCE, $sformatf("%s: compare_on moved from %b to %b", where, last_compare_on,
                                 compare_on));
      if (deciding() && compare_at_rise !== 1'b1)
        fail(SEQUENCE, $sformatf("%s: compare_on %b at a deciding edge", where, compare_at_rise));
    end

    if (!rising && expected_valid) begin
      conversions++;
      if (sampled_levels.size() == 0) begin
        fail(SEQUENCE, "a result with no sampling instant");
        return;
      end
      result_level = sampled_levels.pop_front();
      result_code = (valid === 1'b1 && !$isunknown(data)) ? int'(data) : -1;
      if (result_code != ideal_code(result_level))
        fail(CODES, $sformatf("%0.4f mV: code %0d, ideal %0d", result_level, result_code,
                              ideal_code(result_level)));
      ->result;
    end
  endfunction

  always @(clk) begin
    bit rising;
    rising = clk;
    last_edge = $realtime;
    if (rst_n === 1'b1) begin
      if (rising) begin
        compare_at_rise = compare_on;
        expect_rising_edge();
      end else begin
        expect_falling_edge();
      end
    end
    if (armed) begin
      #(SAMPLE);
      states++;
      check_gates();
      if (rst_n === 1'b1) check_sequence(rising);
      else check_reset_state("under reset");
      last_compare_on = compare_on;
    end
  end

  always @(rst_n) begin
    last_edge = $realtime;
    if (rst_n !== 1'b1) reset_expectation();
  end

  // Outputs move only right after an edge
  always @(p_on_n_p or n_on_p or p_on_n_n or n_on_n or term_p_on_n_p or term_n_on_p
           or term_p_on_n_n or term_n_on_n or track or track_n or top_reset_n or data or valid
           or busy or bias_on or compare_on)
    if (armed && $realtime - last_edge > SETTLE)
      fail(GATES, $sformatf("an output moved %0.3f ns after the last clock or reset edge",
                            $realtime - last_edge));

  // Stimulus tasks
  // start and the reset move in the middle of the clock's low half, away from both edges.
  task automatic low_half();
    @(negedge clk);
    #(PERIOD / 4);
  endtask

  task automatic set_start(bit value);
    low_half();
    start = value;
  endtask

  task automatic await_result(string what, real level, output int code);
    fork : waiting
      @(result);
      begin
        #(30 * PERIOD);
        fail(SEQUENCE, $sformatf("%s, %0.4f mV: no result within 30 periods", what, level));
      end
    join_any
    disable waiting;
    code = result_code;
  endtask

  // Conversions with start held high: the level for the next conversion is applied after F0, as
  // tracking starts.
  task automatic convert(real level, string what, output int code);
    set_level(level);
    await_result(what, level, code);
  endtask

  // One start from standby, held for some periods. The sampling instant and the result are counted
  // in falling edges from the rising edge that registers it, and busy must fall with the result.
  task automatic single_start(real level, int periods);
    int edges, sampled_at, result_at;
    string what;
    what = $sformatf("start for %0d periods", periods);
    set_level(level);
    low_half();
    start = 1'b1;
    @(posedge clk);
    #(SAMPLE);
    if (busy !== 1'b1 || bias_on !== 1'b1)
      fail(SEQUENCE, $sformatf("%s: busy %b and bias_on %b after the registering edge", what, busy,
                               bias_on));
    sampled_at = 0;
    result_at = 0;
    for (edges = 1; edges <= RESULT_EDGES + 2 && result_at == 0; edges++) begin
      @(negedge clk);
      if (edges == periods) begin
        #(PERIOD / 4);
        start = 1'b0;
      end
      #(SAMPLE - (edges == periods ? PERIOD / 4 : 0.0));
      if (top_reset_n === 1'b1 && sampled_at == 0) sampled_at = edges;
      if (valid === 1'b1) result_at = edges;
    end
    if (sampled_at != WAKE_EDGES || result_at != RESULT_EDGES)
      fail(SEQUENCE, $sformatf("%s: sampling at falling edge %0d and data at %0d after the start",
                               what, sampled_at, result_at));
    if (busy !== 1'b0)
      fail(SEQUENCE, $sformatf("%s: busy %b with the result", what, busy));
  endtask

  // The start-up count, in falling edges from the release to the first sampling instant, with start
  // held high
  task automatic count_start_up(string what);
    int edges;
    for (edges = 1; edges <= 2 * STARTUP_EDGES; edges++) begin
      @(negedge clk);
      #(SAMPLE);
      if (top_reset_n === 1'b1) break;
      if (valid !== 1'b0 || busy !== 1'b1 || bias_on !== 1'b1 || compare_on !== 1'b0)
        fail(SEQUENCE, $sformatf("%s: valid %b, busy %b, bias_on %b, compare_on %b in the count",
                                 what, valid, busy, bias_on, compare_on));
    end
    if (edges != STARTUP_EDGES + 1)
      fail(SEQUENCE, $sformatf("%s: first sampling instant at falling edge %0d after the release",
                               what, edges));
  endtask

  // Reset asserted at a time after F0 while a conversion runs, held over two falling edges and
  // released in the low half. With start high the logic counts and converts again. The task starts
  // with a result, and the reset comes in the conversion after the next F0.
  task automatic interrupt(real after_f0, real level, real next_level);
    int    code;
    string what;
    what = $sformatf("reset %0.1f ns after F0", after_f0);
    set_level(level);
    repeat (10) @(negedge clk);
    #(after_f0);
    rst_n = 1'b0;
    #(SETTLE);
    check_reset_state({what, ", on assertion"});
    set_level(next_level);
    @(negedge clk);
    @(negedge clk);
    #(PERIOD / 4);
    check_reset_state({what, ", before release"});
    rst_n = 1'b1;
    count_start_up(what);
    await_result({what, ", first conversion after release"}, next_level, code);
  endtask

  task automatic assert_reset(string what);
    low_half();
    rst_n = 1'b0;
    #(SETTLE);
    check_reset_state(what);
  endtask

  task automatic release_reset();
    low_half();
    rst_n = 1'b1;
  endtask

  // Stimulus
  localparam int SET = 8;
  real input_set_mv[SET] = '{-778.125, -103.125, -96.875, -3.125, 3.125, 96.875, 103.125,
                             778.125};
  int input_set_codes[SET] = '{3, 111, 112, 127, 128, 143, 144, 252};
  localparam int OVER = 3;
  real over_range_mv[OVER] = '{803.125, 900.0, 1200.0};

  // Near-Nyquist sine at -0.5 dBFS for the power window, each sample held from F0 to F1 and half
  // an LSB up, so that no sample falls on a threshold
  localparam int SINE_SAMPLES = 200;
  localparam int SINE_BIN = 99;
  localparam int STANDBY_PERIODS = 100;

  string vcd_path;

  initial begin
    int code;
    bit hit[256];
    real amplitude;
    realtime window_start;

    // power-up reset, asserted at time zero so that the model never sees an unknown gate
    rst_n = 1'b0;
    start = 1'b0;
    set_level(input_set_mv[0]);
    #(PERIOD / 4);
    armed = 1'b1;
    check_reset_state("power-up reset");
    @(negedge clk);
    release_reset();

    // start during the count is not taken, and with start low after it the logic stands by
    repeat (10) @(negedge clk);
    set_start(1'b1);
    repeat (3) @(negedge clk);
    set_start(1'b0);
    repeat (20) @(negedge clk);
    set_start(1'b1);
    set_start(1'b0);
    repeat (STARTUP_EDGES) @(negedge clk);
    if (expected_mode != STANDBY || compare_on !== 1'b0 || busy !== 1'b0)
      fail(SEQUENCE, "no standby after a count with start low at its end");

    // single starts from standby, each held for one to three periods
    for (int index = 0; index < SET; index++) begin
      if (ideal_code(input_set_mv[index]) != input_set_codes[index])
        fail(CODES, $sformatf("the bench quantises %0.3f mV to %0d", input_set_mv[index],
                              ideal_code(input_set_mv[index])));
      single_start(input_set_mv[index], 1 + index % 3);
      repeat (2 + index) @(negedge clk);
    end

    // start held high: conversions back to back, every ten periods
    set_level(input_set_mv[2]);
    set_start(1'b1);
    await_result("first of a run", input_set_mv[2], code);
    for (int index = 0; index < SET; index++) convert(input_set_mv[index], "input set", code);

    // ramp, a quarter and three quarters into every code
    foreach (hit[code_index]) hit[code_index] = 1'b0;
    for (int step = 0; step < 512; step++) begin
      real level;
      level = -FULL_SCALE_MV + LSB_MV * (step / 2 + ((step % 2 == 0) ? 0.25 : 0.75));
      convert(level, "ramp", code);
      if (code >= 0 && code == ideal_code(level)) hit[code] = 1'b1;
    end
    foreach (hit[code_index])
      if (!hit[code_index]) fail(CODES, $sformatf("ramp: code %0d never returned", code_index));

    // beyond both ends of the range
    for (int index = 0; index < OVER; index++) begin
      convert(-over_range_mv[index], "over range", code);
      convert(over_range_mv[index], "over range", code);
    end

    // start dropped in the middle of a conversion, which still finishes
    set_level(input_set_mv[5]);
    repeat (4) @(negedge clk);
    set_start(1'b0);
    await_result("start dropped in the conversion", input_set_mv[5], code);
    repeat (20) @(negedge clk);

    // reset in each half of each phase, with a code of the input set after each
    set_start(1'b1);
    await_result("run before the reset tests", input_set_mv[5], code);
    for (int phase = 0; phase < 10; phase++)
      for (int half = 0; half < 2; half++)
        interrupt(phase * PERIOD + (half == 0 ? 0.25 : 0.75) * PERIOD,
                  input_set_mv[(2 * phase + half) % SET], input_set_mv[(2 * phase + half + 3) % SET]);

    // reset in standby, and in the wait for the sampling instant
    set_start(1'b0);
    repeat (15) @(negedge clk);
    assert_reset("reset in standby");
    release_reset();
    repeat (STARTUP_EDGES + 10) @(negedge clk);
    if (expected_mode != STANDBY)
      fail(SEQUENCE, "no standby after a reset in standby");
    set_level(input_set_mv[6]);
    set_start(1'b1);
    repeat (2) @(negedge clk);
    assert_reset("reset in the wait");
    release_reset();
    count_start_up("after a reset in the wait");
    await_result("after a reset in the wait", input_set_mv[6], code);

    // power windows: continuous conversion of a near-Nyquist sine, then standby
    amplitude = FULL_SCALE_MV * 10.0 ** (-0.5 / 20.0);
    set_level(LSB_MV / 2.0);
    await_result("before the sine", LSB_MV / 2.0, code);
    window_start = $realtime;
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      $dumpfile(vcd_path);
      $dumpvars(2, logic_core);
    end
    for (int sample = 0; sample < SINE_SAMPLES; sample++)
      convert(LSB_MV / 2.0 + amplitude * $sin(2.0 * 3.14159265358979 * SINE_BIN * sample / SINE_SAMPLES),
              "sine", code);
    if (vcd_path != "")
      $display("power window continuous %0.3f %0.3f", window_start, $realtime);
    set_start(1'b0);
    await_result("last of the sine", 0.0, code);
    repeat (2) @(negedge clk);
    window_start = $realtime;
    repeat (STANDBY_PERIODS) @(negedge clk);
    if (vcd_path != "") begin
      $display("power window standby %0.3f %0.3f", window_start, $realtime);
      $dumpflush;
    end

    #(PERIOD);
    if (shorted_drivers != 0 || driven_while_tracking != 0)
      fail(GATES, $sformatf("the model counted %0d driver shorts and %0d drives while tracking",
                            shorted_drivers, driven_while_tracking));

    $display("failed checks: %0d of codes, %0d of gate rules, %0d of the sequence, %0d of %s",
             failed[CODES], failed[GATES], failed[SEQUENCE], failed[RESET], "reset states");
    $display("conversions = %0d", conversions);
    $display("gate_states = %0d", states);
    $display("failures = %0d", failures);
    $finish;
  end

  // The bench takes about 100 us of simulated time.
  initial begin
    #(300_000.0);
    $fatal(1, "the bench did not finish within 300 us");
  end

endmodule
