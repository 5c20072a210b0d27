`timescale 1ns / 1ps

// Real-number model of acabridge's analog half: the bottom-plate sampling network, both sides of
// the 4+4 split CDAC with its bridge, and the comparator. While a TG conducts, its bottom plates
// follow the input through a time constant that depends on their level. Once the top and mid
// switches open, the charge on each top and mid node is fixed, and every move of a bottom plate is
// solved on the two-node network of its side. The comparator decides on each rising clock edge
// that compare_on lets through, and holds its decision in between.
module acabridge_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vinp_slope,       // V/ns
    input  real        vinn_slope,
    input  real        input_time,       // ns, the time at which the levels and slopes hold
    input  logic       clk,
    input  logic       compare_on,
    input  logic [7:0] p_on_n_p,
    input  logic [7:0] n_on_p,
    input  logic [7:0] p_on_n_n,
    input  logic [7:0] n_on_n,
    input  logic       term_p_on_n_p,
    input  logic       term_n_on_p,
    input  logic       term_p_on_n_n,
    input  logic       term_n_on_n,
    input  logic       track,
    input  logic       track_n,
    input  logic       top_reset_n,
    output logic       comp,
    output real        top_p,
    output real        top_n,
    output real        mid_p,
    output real        mid_n,
    output int         shorted_drivers,  // gate changes that left a driver with both devices on
    output int         driven_while_tracking
);

  localparam int P = 0, N = 1;
  localparam int TERM = 8, BRIDGE = 9, GROUPS = 10;
  localparam real BOLTZMANN = 1.380649e-23;
  // Each tracking step is exact for an input that is linear over it at a constant tau, so the step
  // can be longer than tau. The sine at 4.98 MHz moves a plate by under 4 mV in one step.
  localparam real TRACK_STEP = 0.25;   // ns
  localparam int TAU_POINTS = 9;       // 0.2 V to 1.0 V in steps of 0.1 V

  typedef enum {FLOATING, HIGH, LOW, SHORTED, TRACKING} drive_t;

  // parameters
  real vrefp, vrefn, vcm_top, vcm_mid;
  real c_unit, c_top, c_mid, c_comp, unit_sigma;
  real unit_error[GROUPS];
  real tau[TAU_POINTS];
  real offset, noise, decision, temp_c;
  bit  mismatch, ktc;
  int  seed;

  // state of each side
  real    cap[2][GROUPS];      // fF
  real    bottom[2][9];        // V
  real    float_charge[2][9];  // fC held by a floating group
  drive_t mode[2][9];
  real    top[2], mid[2];
  real    charge_top[2], charge_mid[2];
  bit     held;                // top and mid switches closed
  int     mismatch_state, noise_state;

  assign top_p = top[P];
  assign top_n = top[N];
  assign mid_p = mid[P];
  assign mid_n = mid[N];

  // Gaussian draws, Box-Muller, from the mismatch or the noise sequence
  localparam bit MISMATCH = 1'b0, NOISE = 1'b1;

  function automatic real gauss(bit stream);
    real u1, u2;
    if (stream == MISMATCH) begin
      u1 = ($unsigned($random(mismatch_state)) + 0.5) / 4294967296.0;
      u2 = ($unsigned($random(mismatch_state)) + 0.5) / 4294967296.0;
    end else begin
      u1 = ($unsigned($random(noise_state)) + 0.5) / 4294967296.0;
      u2 = ($unsigned($random(noise_state)) + 0.5) / 4294967296.0;
    end
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  function automatic real tau_at(real level);
    real position;
    int  index;
    position = (level - 0.2) / 0.1;
    if (position <= 0.0) return tau[0];
    if (position >= TAU_POINTS - 1) return tau[TAU_POINTS - 1];
    index = int'($floor(position));
    return tau[index] + (position - index) * (tau[index + 1] - tau[index]);
  endfunction

  // Parameters file
  // Every name must be given exactly once, so that a file from an older bench can't leave a value
  // at zero.
  localparam int PARAMETERS = 34;

  function automatic int slot(string name);
    if (name == "vrefp") return 0;
    if (name == "vrefn") return 1;
    if (name == "vcm_top") return 2;
    if (name == "vcm_mid") return 3;
    if (name == "c_unit_ff") return 4;
    if (name == "unit_error_0") return 5;
    if (name == "unit_error_1") return 6;
    if (name == "unit_error_2") return 7;
    if (name == "unit_error_3") return 8;
    if (name == "unit_error_4") return 9;
    if (name == "unit_error_5") return 10;
    if (name == "unit_error_6") return 11;
    if (name == "unit_error_7") return 12;
    if (name == "unit_error_term") return 13;
    if (name == "unit_error_bridge") return 14;
    if (name == "c_top_ff") return 15;
    if (name == "c_mid_ff") return 16;
    if (name == "c_comp_ff") return 17;
    if (name == "unit_sigma") return 18;
    if (name == "mismatch") return 19;
    if (name == "tau_0p2") return 20;
    if (name == "tau_0p3") return 21;
    if (name == "tau_0p4") return 22;
    if (name == "tau_0p5") return 23;
    if (name == "tau_0p6") return 24;
    if (name == "tau_0p7") return 25;
    if (name == "tau_0p8") return 26;
    if (name == "tau_0p9") return 27;
    if (name == "tau_1p0") return 28;
    if (name == "offset_mv") return 29;
    if (name == "noise_mv") return 30;
    if (name == "decision_ns") return 31;
    if (name == "temp_c") return 32;
    if (name == "ktc") return 33;
    return -1;
  endfunction

  initial begin
    string path, line, name;
    int    file, count, index;
    real   value;
    real   given[PARAMETERS];
    bit    seen[PARAMETERS];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    for (index = 0; index < PARAMETERS; index++) seen[index] = 1'b0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "unreadable line in %s: %s", path, line);
      index = slot(name);
      if (index < 0) $fatal(1, "unknown parameter %s in %s", name, path);
      if (seen[index]) $fatal(1, "parameter %s given twice in %s", name, path);
      seen[index] = 1'b1;
      given[index] = value;
    end
    $fclose(file);
    for (index = 0; index < PARAMETERS; index++)
      if (!seen[index]) $fatal(1, "%s lacks parameter number %0d of the model's list", path, index);

    vrefp = given[0];
    vrefn = given[1];
    vcm_top = given[2];
    vcm_mid = given[3];
    c_unit = given[4];
    for (int group = 0; group < 8; group++) unit_error[group] = given[5 + group];
    unit_error[TERM] = given[13];
    unit_error[BRIDGE] = given[14];
    c_top = given[15];
    c_mid = given[16];
    c_comp = given[17];
    unit_sigma = given[18];
    mismatch = (given[19] != 0.0);
    for (int point = 0; point < TAU_POINTS; point++) begin
      tau[point] = given[20 + point] * 1e-3;
      if (tau[point] <= 0.0) $fatal(1, "time constants must be positive");
    end
    offset = given[29] * 1e-3;
    noise = given[30] * 1e-3;
    decision = given[31];
    temp_c = given[32];
    ktc = (given[33] != 0.0);

    // units, each drawn on its own
    mismatch_state = seed;
    noise_state = seed * 7919 + 17;
    for (int side = P; side <= N; side++)
      for (int group = 0; group < GROUPS; group++) begin
        cap[side][group] = 0.0;
        for (int unit = 0; unit < units(group); unit++)
          cap[side][group] += c_unit * (1.0 + unit_error[group])
              * (1.0 + (mismatch ? unit_sigma * gauss(MISMATCH) : 0.0));
      end

    for (int side = P; side <= N; side++) begin
      top[side] = vcm_top;
      mid[side] = vcm_mid;
      for (int group = 0; group < 9; group++) begin
        bottom[side][group] = vrefn;
        mode[side][group] = FLOATING;
        float_charge[side][group] = 0.0;
      end
    end
    held = 1'b1;
    comp = 1'b0;
    shorted_drivers = 0;
    driven_while_tracking = 0;

    #0.001 apply_gates();
  end

  // Group g < 8 is bit g. Bits 7 to 4 and the termination sit on the top node, bits 3 to 0 on the
  // mid node.
  function automatic bit on_top(int group);
    return group >= 4;
  endfunction

  function automatic int units(int group);
    return (group < 8) ? 1 << (group % 4) : 1;
  endfunction

  // Charge redistribution on one side
  // The node charges are fixed while the switches are open. A floating group keeps its own charge,
  // so its bottom plate moves with its node and its capacitance drops out of the solve.
  function automatic void redistribute(int side);
    real coupling, total_top, total_mid, known_top, known_mid, determinant;
    coupling = cap[side][BRIDGE] + c_comp;
    total_top = coupling + c_top;
    total_mid = coupling + c_mid;
    known_top = charge_top[side];
    known_mid = charge_mid[side];
    for (int group = 0; group < 9; group++) begin
      if (mode[side][group] == FLOATING) begin
        if (on_top(group)) known_top -= float_charge[side][group];
        else               known_mid -= float_charge[side][group];
      end else if (on_top(group)) begin
        total_top += cap[side][group];
        known_top += cap[side][group] * bottom[side][group];
      end else begin
        total_mid += cap[side][group];
        known_mid += cap[side][group] * bottom[side][group];
      end
    end
    determinant = total_top * total_mid - coupling * coupling;
    top[side] = (known_top * total_mid + coupling * known_mid) / determinant;
    mid[side] = (total_top * known_mid + coupling * known_top) / determinant;
    for (int group = 0; group < 9; group++)
      if (mode[side][group] == FLOATING)
        bottom[side][group] = (on_top(group) ? top[side] : mid[side])
            - float_charge[side][group] / cap[side][group];
  endfunction

  // Node charges from the present voltages, taken when the switches open
  function automatic void freeze(int side);
    real coupling;
    coupling = cap[side][BRIDGE] + c_comp;
    charge_top[side] = c_top * top[side] + coupling * (top[side] - mid[side]);
    charge_mid[side] = c_mid * mid[side] + coupling * (mid[side] - top[side]);
    for (int group = 0; group < 9; group++) begin
      if (on_top(group)) charge_top[side] += cap[side][group] * (top[side] - bottom[side][group]);
      else               charge_mid[side] += cap[side][group] * (mid[side] - bottom[side][group]);
    end
  endfunction

  function automatic void settle(int side);
    if (held) begin
      top[side] = vcm_top;
      mid[side] = vcm_mid;
      for (int group = 0; group < 9; group++)
        if (mode[side][group] == FLOATING)
          bottom[side][group] = (on_top(group) ? top[side] : mid[side])
              - float_charge[side][group] / cap[side][group];
    end else begin
      redistribute(side);
    end
  endfunction

  // Gate decode
  function automatic drive_t decode(logic pmos_off, logic nmos_on, bit tg_on);
    drive_t driven;
    case ({pmos_off, nmos_on})
      2'b00:   driven = HIGH;
      2'b11:   driven = LOW;
      2'b10:   driven = FLOATING;
      default: driven = SHORTED;
    endcase
    if (tg_on) return (driven == FLOATING) ? TRACKING : SHORTED;
    return driven;
  endfunction

  function automatic bit tg_conducts();
    return track === 1'b1 || track_n === 1'b0;
  endfunction

  function automatic void apply_gates();
    drive_t next;
    bit     tg_on, was_held;
    tg_on = tg_conducts();
    was_held = held;
    held = (top_reset_n !== 1'b1);

    // sampling instant: kT/C charge on each node as the switches open
    if (was_held && !held)
      for (int side = P; side <= N; side++) begin
        if (ktc) begin
          top[side] += $sqrt(BOLTZMANN * (temp_c + 273.15) / (total_cap(side, 1) * 1e-15))
              * gauss(NOISE);
          mid[side] += $sqrt(BOLTZMANN * (temp_c + 273.15) / (total_cap(side, 0) * 1e-15))
              * gauss(NOISE);
        end
        freeze(side);
      end

    for (int side = P; side <= N; side++)
      for (int group = 0; group < 9; group++) begin
        if (group == TERM)
          next = (side == P) ? decode(term_p_on_n_p, term_n_on_p, tg_on)
                             : decode(term_p_on_n_n, term_n_on_n, tg_on);
        else
          next = (side == P) ? decode(p_on_n_p[group], n_on_p[group], on_top(group) && tg_on)
                             : decode(p_on_n_n[group], n_on_n[group], on_top(group) && tg_on);
        if (next == SHORTED && mode[side][group] != SHORTED) begin
          if (on_top(group) && tg_on) driven_while_tracking++;
          else                        shorted_drivers++;
        end
        if (next == FLOATING && mode[side][group] != FLOATING)
          float_charge[side][group] = cap[side][group]
              * ((on_top(group) ? top[side] : mid[side]) - bottom[side][group]);
        mode[side][group] = next;
        case (next)
          HIGH:    bottom[side][group] = vrefp;
          LOW:     bottom[side][group] = vrefn;
          SHORTED: bottom[side][group] = (vrefp + vrefn) / 2.0;
          default: ;
        endcase
      end

    for (int side = P; side <= N; side++) settle(side);
  endfunction

  // Capacitance at the top (1) or mid (0) node with every group driven
  function automatic real total_cap(int side, bit at_top);
    real total;
    total = cap[side][BRIDGE] + c_comp + (at_top ? c_top : c_mid);
    for (int group = 0; group < 9; group++)
      if (on_top(group) == at_top) total += cap[side][group];
    return total;
  endfunction

  // Gates are taken 1 ps after they move, once every gate of one edge has moved. Without the wait,
  // a TG that the simulator closes before the drivers release would start tracking from a short.
  localparam real GATE_SETTLE = 0.001;  // ns

  always @(p_on_n_p or n_on_p or p_on_n_n or n_on_n or term_p_on_n_p or term_n_on_p
           or term_p_on_n_n or term_n_on_n or track or track_n or top_reset_n)
    if ($time > 0) begin
      #(GATE_SETTLE);
      apply_gates();
    end

  // Tracking
  // Each step is exact for an input that is linear over it, with tau taken at the plate's level.
  function automatic real input_at(int side, real time_ns);
    return (side == P) ? vinp + vinp_slope * (time_ns - input_time)
                       : vinn + vinn_slope * (time_ns - input_time);
  endfunction

  always begin
    wait (track === 1'b1 || track_n === 1'b0);
    while (tg_conducts()) begin
      real start, slope, level, time_constant, decay, lag;
      start = $realtime;
      #(TRACK_STEP);
      for (int side = P; side <= N; side++) begin
        slope = (side == P) ? vinp_slope : vinn_slope;
        for (int group = 4; group < 9; group++)
          if (mode[side][group] == TRACKING) begin
            level = bottom[side][group];
            time_constant = tau_at(level);
            decay = $exp(-TRACK_STEP / time_constant);
            lag = slope * time_constant;
            bottom[side][group] = input_at(side, $realtime) - lag
                + (level - input_at(side, start) + lag) * decay;
          end
        settle(side);
      end
    end
  end

  // Comparator
  // comp = 1 keeps the trial bit: the P top plate sits below the N top plate. With compare_on low
  // the clock gate holds the StrongARM in precharge, and the latch keeps the last decision.
  always @(posedge clk) begin
    real difference;
    if (compare_on === 1'b1) begin
      difference = (top[N] - top[P]) - offset + noise * gauss(NOISE);
      #(decision) comp = (difference > 0.0);
    end
  end

endmodule
