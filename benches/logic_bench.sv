`timescale 1ns / 1ps

// Self-checking bench of the SAR logic, converting through the model with ideal parameters
module logic_bench;

  localparam real PERIOD = 10.0;          // bit clock, ns
  localparam int  PERIODS = 10;           // falling edges from one valid to the next
  localparam real LSB_MV = 6.25;
  localparam real COMMON_MODE = 0.6;
  localparam int  REPORTED = 50;          // failures printed in full

  // Outputs are read this long after they change. The logic has no delays, so every output
  // of one edge has settled by then, and no real state is shorter.
  localparam real SETTLE = 0.001;

  // Gates while tracking and in reset: MSB and termination drivers released, LSB drivers on
  // the preset (P side 1000, N side 0111)
  localparam logic [7:0] TRACK_P_ON_N_P = 8'b1111_0111;
  localparam logic [7:0] TRACK_N_ON_P   = 8'b0000_0111;
  localparam logic [7:0] TRACK_P_ON_N_N = 8'b1111_1000;
  localparam logic [7:0] TRACK_N_ON_N   = 8'b0000_1000;

  `include "converter.svh"

  typedef enum {CODES, GATES, VALID, RESET} check_t;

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

  // times to the bench's 1 ps resolution
  function automatic bit differs(real first, real second);
    return first - second > 0.0005 || second - first > 0.0005;
  endfunction

  function automatic int ideal_code(real level_mv);
    real position;
    position = $floor(level_mv / LSB_MV) + 128.0;
    if (position < 0.0) return 0;
    if (position > 255.0) return 255;
    return int'(position);
  endfunction

  function automatic void set_level(real level_mv);
    vinp = COMMON_MODE + level_mv * 1e-3 / 2.0;
    vinn = COMMON_MODE - level_mv * 1e-3 / 2.0;
  endfunction

  // Gate rules, in every state
  bit         armed = 1'b0;
  bit         was_conducting = 1'b0;
  logic [7:0] last_p_on_n_p, last_n_on_p, last_p_on_n_n, last_n_on_n;
  logic       last_term_p_on_n_p, last_term_n_on_p, last_term_p_on_n_n, last_term_n_on_n;
  logic       last_valid = 1'b0;
  realtime    valid_rise = -1.0;
  bit         reset_since_rise = 1'b0;
  bit         pulse_reported = 1'b0;
  logic [7:0] valid_data;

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

  function automatic void check_state();
    bit conducting;
    states++;

    // Icarus 13 gave $isunknown of the whole concatenation as true with every bit known, so
    // each output is tested on its own.
    if ($isunknown(p_on_n_p) || $isunknown(n_on_p) || $isunknown(p_on_n_n) || $isunknown(n_on_n)
        || $isunknown(term_p_on_n_p) || $isunknown(term_n_on_p) || $isunknown(term_p_on_n_n)
        || $isunknown(term_n_on_n) || $isunknown(track) || $isunknown(track_n)
        || $isunknown(top_reset_n) || $isunknown(data) || $isunknown(valid))
      fail(GATES, $sformatf({"an output is unknown: p_on_n_p %b, n_on_p %b, p_on_n_n %b, ",
                             "n_on_n %b, terminations %b%b%b%b, track %b, track_n %b, ",
                             "top_reset_n %b, data %b, valid %b"},
                            p_on_n_p, n_on_p, p_on_n_n, n_on_n, term_p_on_n_p, term_n_on_p,
                            term_p_on_n_n, term_n_on_n, track, track_n, top_reset_n, data, valid));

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

    // valid: one period high, data held, one pulse per conversion
    if (rst_n !== 1'b1) reset_since_rise = 1'b1;
    if (valid === 1'b1 && last_valid !== 1'b1) begin
      if (valid_rise >= 0.0 && !reset_since_rise
          && differs($realtime - valid_rise, PERIODS * PERIOD))
        fail(VALID, $sformatf("valid rose %0.3f ns after the one before", $realtime - valid_rise));
      valid_rise = $realtime;
      valid_data = data;
      reset_since_rise = 1'b0;
      pulse_reported = 1'b0;
    end else if (valid === 1'b1) begin
      if (data !== valid_data)
        fail(VALID, $sformatf("data moved from %0d to %0d while valid was high", valid_data, data));
      if ($realtime - valid_rise > PERIOD && !pulse_reported) begin
        fail(VALID, $sformatf("valid high for more than one period from %0.3f ns", valid_rise));
        pulse_reported = 1'b1;
      end
    end else if (last_valid === 1'b1 && !reset_since_rise
                 && differs($realtime - valid_rise, PERIOD)) begin
      fail(VALID, $sformatf("valid high for %0.3f ns", $realtime - valid_rise));
    end
    last_valid = valid;
  endfunction

  always @(p_on_n_p or n_on_p or p_on_n_n or n_on_n or term_p_on_n_p or term_n_on_p
           or term_p_on_n_n or term_n_on_n or track or track_n or top_reset_n or data or valid
           or rst_n) begin
    #(SETTLE);
    if (armed) check_state();
  end

  function automatic void check_reset_state(string what);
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
    if (track !== 1'b1) wrong = {wrong, $sformatf(" track %b", track)};
    if (track_n !== 1'b0) wrong = {wrong, $sformatf(" track_n %b", track_n)};
    if (top_reset_n !== 1'b0) wrong = {wrong, $sformatf(" top_reset_n %b", top_reset_n)};
    if (data !== 8'd0) wrong = {wrong, $sformatf(" data %b", data)};
    if (valid !== 1'b0) wrong = {wrong, $sformatf(" valid %b", valid)};
    if (wrong != "") fail(RESET, $sformatf("%s: not the reset state:%s", what, wrong));
  endfunction

  // Conversions
  // A conversion starts at F0 (or at the release of reset) and its code comes with the valid at
  // the tenth falling edge after that. Its level is applied at the start, as tracking begins.
  task automatic await_valid(output int edges, output bit arrived);
    arrived = 1'b0;
    for (edges = 1; edges <= 3 * PERIODS; edges++) begin
      @(negedge clk);
      #(SETTLE);
      if (valid === 1'b1) begin
        arrived = 1'b1;
        return;
      end
    end
  endtask

  task automatic finish_conversion(real level_mv, string what, output int code);
    int  edges;
    bit  arrived;
    await_valid(edges, arrived);
    conversions++;
    code = -1;
    if (!arrived) begin
      fail(CODES, $sformatf("%s, %0.4f mV: no valid within %0d falling edges", what, level_mv,
                            3 * PERIODS));
      return;
    end
    if (edges != PERIODS)
      fail(CODES, $sformatf("%s, %0.4f mV: valid came at falling edge %0d of the conversion", what,
                            level_mv, edges));
    code = data;
    if (data !== ideal_code(level_mv))
      fail(CODES, $sformatf("%s, %0.4f mV: code %0d, ideal %0d", what, level_mv, data,
                            ideal_code(level_mv)));
  endtask

  task automatic convert(real level_mv, string what, output int code);
    set_level(level_mv);
    finish_conversion(level_mv, what, code);
  endtask

  // Reset asserted at a time after F0 while a conversion runs, held over two falling edges and
  // released 2.5 ns after a falling edge, when the clock is low
  task automatic interrupt(real after_f0, real level_mv, real next_level_mv);
    int    code;
    string what;
    what = $sformatf("reset %0.1f ns after F0", after_f0);
    set_level(level_mv);
    #(after_f0 - SETTLE);
    rst_n = 1'b0;
    #(SETTLE);
    check_reset_state({what, ", on assertion"});
    set_level(next_level_mv);
    @(negedge clk);
    @(negedge clk);
    #(PERIOD / 4);
    check_reset_state({what, ", before release"});
    rst_n = 1'b1;
    finish_conversion(next_level_mv, {what, ", first conversion after release"}, code);
  endtask

  // Stimulus
  localparam int SET = 8;
  real input_set_mv[SET] = '{-778.125, -103.125, -96.875, -3.125, 3.125, 96.875, 103.125,
                             778.125};
  int input_set_codes[SET] = '{3, 111, 112, 127, 128, 143, 144, 252};
  localparam int OVER = 3;
  real over_range_mv[OVER] = '{803.125, 900.0, 1200.0};

  initial begin
    int code;
    bit hit[256];

    // Power-up reset, asserted at time zero so that the model never sees an unknown gate
    rst_n = 1'b0;
    #(PERIOD / 4);
    armed = 1'b1;
    check_reset_state("power-up reset");
    set_level(input_set_mv[0]);
    @(negedge clk);
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;

    // the input set, whose ideal codes are also checked here against the bench's own quantiser
    for (int index = 0; index < SET; index++) begin
      if (ideal_code(input_set_mv[index]) != input_set_codes[index])
        fail(CODES, $sformatf("the bench quantises %0.3f mV to %0d", input_set_mv[index],
                              ideal_code(input_set_mv[index])));
      if (index == 0) finish_conversion(input_set_mv[index], "input set", code);
      else convert(input_set_mv[index], "input set", code);
    end

    // ramp, a quarter and three quarters into every code
    foreach (hit[code_index]) hit[code_index] = 1'b0;
    for (int step = 0; step < 512; step++) begin
      real level_mv;
      level_mv = -800.0 + LSB_MV * (step / 2 + ((step % 2 == 0) ? 0.25 : 0.75));
      convert(level_mv, "ramp", code);
      if (code >= 0 && code == ideal_code(level_mv)) hit[code] = 1'b1;
    end
    foreach (hit[code_index])
      if (!hit[code_index]) fail(CODES, $sformatf("ramp: code %0d never returned", code_index));

    // beyond both ends of the range
    for (int index = 0; index < OVER; index++) begin
      convert(-over_range_mv[index], "over range", code);
      convert(over_range_mv[index], "over range", code);
    end

    // reset in each half of each phase, with a code of the input set after each
    for (int phase = 0; phase < PERIODS; phase++)
      for (int half = 0; half < 2; half++) begin
        real after_f0;
        after_f0 = phase * PERIOD + (half == 0 ? 0.25 : 0.75) * PERIOD;
        interrupt(after_f0, input_set_mv[(2 * phase + half) % SET],
                  input_set_mv[(2 * phase + half + 3) % SET]);
      end

    // one more conversion in order after the last reset
    convert(input_set_mv[1], "after the reset tests", code);

    #(PERIOD);
    if (shorted_drivers != 0 || driven_while_tracking != 0)
      fail(GATES, $sformatf("the model counted %0d driver shorts and %0d drives while tracking",
                            shorted_drivers, driven_while_tracking));

    $display("failed checks: %0d of codes, %0d of gate rules, %0d of valid and data, %0d of %s",
             failed[CODES], failed[GATES], failed[VALID], failed[RESET], "reset states");
    $display("conversions = %0d", conversions);
    $display("gate_states = %0d", states);
    $display("failures = %0d", failures);
    $finish;
  end

  // The bench takes about 60 us of simulated time.
  initial begin
    #(200_000.0);
    $fatal(1, "the bench did not finish within 200 us");
  end

endmodule
