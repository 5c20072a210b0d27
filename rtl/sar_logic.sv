// SAR logic of acabridge. The DAC's driver flops hold the trial code, so the phase of a conversion
// is read from them: phases 0 and 1 track (top_reset_n tells them apart), and from F2 on the lowest
// set bit of the code is the bit on trial. A small control register runs the start-up count,
// standby and the wake-up wait. Every register is clocked only at the edges at which it may
// change, through gates that add no more than one NOR to the switch gates' clock path.
//
// The two gates of an MSB driver come from two flops, and the two outputs of one flop serve a
// cross-side pair (p_on_n_p[i] with n_on_n[i], n_on_p[i] with p_on_n_n[i]), which are complements in
// every state. One flop serves the four gates of an LSB bit. Every driver gate leaves a flop
// directly. track and track_n are each one gate of falling-edge flops and a latch open while the
// clock is high, whose changes lie half a period apart, and top_reset_n leaves its flop through two
// inverters.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    output logic [7:0] p_on_n_p,
    output logic [7:0] n_on_p,
    output logic [7:0] p_on_n_n,
    output logic [7:0] n_on_n,
    output logic       term_p_on_n_p,
    output logic       term_n_on_p,
    output logic       term_p_on_n_n,
    output logic       term_n_on_n,
    output logic       track,
    output logic       track_n,
    output logic       top_reset_n,
    output logic [7:0] data,
    output logic       valid,
    output logic       busy,
    output logic       bias_on,
    output logic       compare_on
);

  localparam logic [3:0] LSB_PRESET = 4'b1000;

  // Falling edges of the start-up count, which covers the common-mode taps' slowest time constant
  // 7.3 times at 1.08 V, slow, -40 C (95.7 ns) and 6.9 times at 1.32 V, slow, -40 C (about
  // 102 ns). The sampling instant comes at the falling edge after the count.
  localparam logic [6:0] STARTUP_PERIODS = 7'd70;

  // The wake-up wait counts on from WAKE_FIRST to the top of the counter, so that the sampling
  // instant is the fourth falling edge after a start registered in standby.
  localparam logic [6:0] WAKE_LAST = 7'd127;
  localparam logic [6:0] WAKE_FIRST = WAKE_LAST - 7'd2;

  // N-side gates while tracking: MSB drivers released, LSB drivers on the preset. The P side
  // takes the complements from the same flops.
  localparam logic [7:0] TRACK_P_ON_N_N = {4'b1111, LSB_PRESET};
  localparam logic [7:0] TRACK_N_ON_N   = {4'b0000, LSB_PRESET};

  // Falling-edge groups: MSB drivers, LSB drivers, and the other switch gates with the registers
  // behind the clock gates
  localparam int MSB = 0, LSB = 1, SWITCHES = 2, GROUPS = 3;

  logic [GROUPS-1:0] clk_fall, active;
  logic       clk_msb_b, clk_registers, clk_control, clk_result;
  logic       start_q, lsb_idle, tracking, tracking_gate, holding, deciding;
  logic       standby;
  logic [6:0] count;
  logic [7:0] code, trial, code_next, result;
  logic       phase_1, finishing;
  logic       deciding_next, top_reset_n_next, compare_on_next, standby_next, changes_mode;
  logic [6:0] count_next;
  logic [7:0] n_on_n_next, p_on_n_n_next;
  logic       term_n_on_next;

  // Phase from the gate flops
  // The logic reads the code through inverters of its own, and the termination and reset-switch
  // state from the inverted outputs of their flops, so that no switch gate carries more than its
  // port. Inverters rather than buffers, because the flow removes the netlist's buffers.
  //
  // An MSB flop's inverted output rises 20 to 35 ps before its true output at the fast Liberty
  // corner, and each MSB driver takes one gate from each, so the taps sit on the inverted outputs,
  // where their load brings the two gates of a driver closer. The logic reads an MSB bit from its
  // P-side PMOS gate, which gives the code bit in every state, and the result register reads it
  // from its N-side PMOS gate, which gives it from F2 to F0.
`ifdef SYNTHESIS
  logic [3:0] code_n;
  logic [7:4] result_n;

  for (genvar i = 0; i < 8; i++) begin : taps
    if (i >= 4) begin : msb
      sg13g2_inv_1 code_tap (.A(p_on_n_p[i]), .Y(code[i]));
      sg13g2_inv_1 result_tap (.A(p_on_n_n[i]), .Y(result_n[i]));
    end else begin : lsb
      sg13g2_inv_1 code_tap (.A(n_on_n[i]), .Y(code_n[i]));
      assign code[i] = !code_n[i];
    end
  end

  assign result = {~result_n, code[3:1], comp};
`else
  assign code = n_on_n;
  assign result = {code[7:1], comp};
`endif

  assign deciding  = !tracking;
  assign phase_1   = tracking && !holding;
  assign finishing = deciding && code[0];

  // Mode: start-up count, standby, wake-up wait or conversion
  always_comb begin
    compare_on_next = compare_on;
    standby_next = standby;
    count_next = count;

    if (compare_on) begin
      if (finishing && !start_q) begin
        compare_on_next = 1'b0;
        standby_next = 1'b1;
      end
    end else if (standby) begin
      if (start_q) begin
        standby_next = 1'b0;
        count_next = WAKE_FIRST;
      end
    end else if (count == WAKE_LAST) begin
      compare_on_next = 1'b1;
    end else if (count == STARTUP_PERIODS) begin
      compare_on_next = start_q;
      standby_next = !start_q;
    end else begin
      count_next = count + 7'd1;
    end
  end

  assign changes_mode = {compare_on_next, standby_next, count_next} != {compare_on, standby, count};

  // Trial code: the bit on trial takes the decision and the next bit down goes on trial
  assign trial = code & (~code + 8'd1);
  assign code_next = phase_1 ? 8'b1000_0000 : (code & ~trial) | (trial & {8{comp}}) | (trial >> 1);

  assign deciding_next = deciding ? !code[0] : phase_1;
  assign top_reset_n_next = holding ? (tracking && compare_on_next) : !finishing;

  assign n_on_n_next    = deciding_next ? code_next : TRACK_N_ON_N;
  assign p_on_n_n_next  = deciding_next ? code_next : TRACK_P_ON_N_N;
  assign term_n_on_next = deciding_next;

  // Clocks
  // A group is clocked at a falling edge only if it may change there: the MSB drivers from F2 to F6
  // and at F0, the LSB drivers at F2 and from F6 to F0, the other switch gates and the clock-gated
  // registers when any of them changes. Standby stops everything but the start flop and the clock
  // root, from the F1 after a conversion that ends in standby, so that valid falls at that edge.
  assign active[MSB] = phase_1 || finishing || (deciding && |trial[7:4]);
  assign active[LSB] = phase_1 || (deciding && |trial[4:0]);

  assign active[SWITCHES] = (deciding_next != deciding) || (top_reset_n_next == holding) || finishing
                            || valid || changes_mode;

  sar_clock_root root (
      .clk     (clk),
      .rst_n   (rst_n),
      .asleep  (standby && !start_q && !valid),
      .active  (active),
      .clk_fall(clk_fall),
      .clk_msb_b(clk_msb_b),
      .clk_registers(clk_registers),
      .lsb_idle(lsb_idle)
  );

  sar_clock_gate control_gate (
      .clk   (clk_registers),
      .enable(changes_mode),
      .gated (clk_control)
  );

  sar_clock_gate result_gate (
      .clk   (clk_registers),
      .enable(finishing),
      .gated (clk_result)
  );

  // Switch gates
  // The kit's flops reset to 0 only, so a gate that resets to 1 comes from the inverted output of a
  // flop that holds its complement. The flops are placed here rather than in a submodule, so that
  // synthesis puts no buffer between a flop and its port.
`ifdef SYNTHESIS
  // An MSB driver's two gates differ only when it is released, so each has a flop of its own. The
  // two outputs of one flop serve a cross-side pair instead. The group's latch drives two NORs, one
  // for bits 7 and 6 and one for bits 5 and 4, so that the two flops of a driver share a clock net
  // and the releasing flops see a clock as early as the switch gates' flops.
  for (genvar i = 4; i < 8; i++) begin : msb_drivers
    logic clk_bit;

    assign clk_bit = i >= 6 ? clk_fall[MSB] : clk_msb_b;

    sg13g2_dfrbp_1 n_side (.CLK(clk_bit), .RESET_B(rst_n), .D(n_on_n_next[i]), .Q(n_on_n[i]),
                           .Q_N(p_on_n_p[i]));
    sg13g2_dfrbp_1 p_side (.CLK(clk_bit), .RESET_B(rst_n), .D(!p_on_n_n_next[i]), .Q(n_on_p[i]),
                           .Q_N(p_on_n_n[i]));
  end

  // An LSB driver's two gates are equal in every state, and the P side is the complement of the N
  // side, so one flop serves the four gates of a bit. Each output drives its side's two ports on
  // one net, which keeps the two gates of a driver together.
  for (genvar i = 0; i < 4; i++) begin : lsb_drivers
    logic n_gates, p_gates;

    if (LSB_PRESET[i]) begin : preset_high
      sg13g2_dfrbp_1 flop (.CLK(clk_fall[LSB]), .RESET_B(rst_n), .D(!n_on_n_next[i]), .Q(p_gates),
                           .Q_N(n_gates));
    end else begin : preset_low
      sg13g2_dfrbp_1 flop (.CLK(clk_fall[LSB]), .RESET_B(rst_n), .D(n_on_n_next[i]), .Q(n_gates),
                           .Q_N(p_gates));
    end

    assign p_on_n_n[i] = n_gates;
    assign n_on_n[i]   = n_gates;
    assign p_on_n_p[i] = p_gates;
    assign n_on_p[i]   = p_gates;
  end

  // One flop serves both termination gates on one net, and its inverted output gives the tracking
  // state to the TG gates and to the logic.
  sg13g2_dfrbp_1 termination (.CLK(clk_fall[SWITCHES]), .RESET_B(rst_n), .D(term_n_on_next),
                              .Q(term_n_on_p), .Q_N(tracking));

  assign term_n_on_n   = term_n_on_p;
  assign tracking_gate = tracking;

  // top_reset_n leaves through two inverters, which put its edge at F0 behind the drivers' release
  // at every corner.
  logic reset_switches_q, reset_switches_n;

  sg13g2_dfrbp_1 reset_switches (.CLK(clk_fall[SWITCHES]), .RESET_B(rst_n), .D(top_reset_n_next),
                                 .Q(reset_switches_q), .Q_N(holding));
  sg13g2_inv_1 reset_switches_delay (.A(reset_switches_q), .Y(reset_switches_n));
  sg13g2_inv_1 reset_switches_gate (.A(reset_switches_n), .Y(top_reset_n));
`else
  logic [7:4] msb_n_on_n, msb_p_on_n_n;
  logic [3:0] lsb_gates;

  always_ff @(posedge clk_fall[MSB] or negedge rst_n) begin
    if (!rst_n) begin
      msb_n_on_n   <= TRACK_N_ON_N[7:4];
      msb_p_on_n_n <= TRACK_P_ON_N_N[7:4];
    end else begin
      msb_n_on_n   <= n_on_n_next[7:4];
      msb_p_on_n_n <= p_on_n_n_next[7:4];
    end
  end

  always_ff @(posedge clk_fall[LSB] or negedge rst_n) begin
    if (!rst_n) lsb_gates <= LSB_PRESET;
    else lsb_gates <= n_on_n_next[3:0];
  end

  assign n_on_n   = {msb_n_on_n, lsb_gates};
  assign p_on_n_n = {msb_p_on_n_n, lsb_gates};

  always_ff @(posedge clk_fall[SWITCHES] or negedge rst_n) begin
    if (!rst_n) begin
      term_n_on_p <= 1'b0;
      term_n_on_n <= 1'b0;
      top_reset_n <= 1'b0;
    end else begin
      term_n_on_p <= term_n_on_next;
      term_n_on_n <= term_n_on_next;
      top_reset_n <= top_reset_n_next;
    end
  end

  assign p_on_n_p = ~n_on_n;
  assign n_on_p   = ~p_on_n_n;
  assign tracking      = !term_n_on_n;
  assign tracking_gate = !term_n_on_p;
  assign holding       = !top_reset_n;
`endif

  always_ff @(posedge clk_registers or negedge rst_n) begin
    if (!rst_n) valid <= 1'b0;
    else valid <= finishing;
  end

  // Mode register, clocked when it changes
  always_ff @(posedge clk_control or negedge rst_n) begin
    if (!rst_n) begin
      compare_on <= 1'b0;
      standby    <= 1'b0;
      count      <= 7'd0;
    end else begin
      compare_on <= compare_on_next;
      standby    <= standby_next;
      count      <= count_next;
    end
  end

  // Result, clocked at F0 only
  always_ff @(posedge clk_result or negedge rst_n) begin
    if (!rst_n) data <= 8'd0;
    else data <= result;
  end

  // start, registered at every rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_q <= 1'b0;
    else start_q <= start;
  end

  // The TGs open at R2, half a period before F2, when the LSB drivers' group latch takes phase 1's
  // activity. The latch holds them open through F2, and the termination flop from then on. In phase 0
  // the reset-switch state holds them closed whatever the latch holds. Their gates take the tracking
  // state from a flop output of their own.
`ifdef SYNTHESIS
  logic held_or_idle;

  sg13g2_or2_2 track_hold (.A(holding), .B(lsb_idle), .X(held_or_idle));
  sg13g2_and2_2 track_gate (.A(tracking_gate), .B(held_or_idle), .X(track));
  sg13g2_nand2_2 track_n_gate (.A(tracking_gate), .B(held_or_idle), .Y(track_n));
`else
  assign track   = tracking_gate && (holding || lsb_idle);
  assign track_n = !tracking_gate || (!holding && !lsb_idle);
`endif

  // The termination PMOS is never on, because the unit is released while tracking and sits on
  // vrefn from F2.
  assign term_p_on_n_p = 1'b1;
  assign term_p_on_n_n = 1'b1;

  // Only one input of each OR moves at an edge (start_q at a rising one, standby at a falling one,
  // which leaves standby only with start_q high), so neither output can glitch.
  assign busy    = start_q || !standby;
  assign bias_on = start_q || !standby;

endmodule

// Clock root. While awake, the group latches are open while clk is high, and each falling-edge group
// is a NOR of clk and its latch, which passes an edge only when the group is active. A latch moves
// only while clk is high, so no NOR can cut a pulse. Asleep, the sleep latch holds clk_rise high,
// which stops every latch behind it, and the groups' latches, open, hold each NOR's output low. Each
// NOR drives its group's clock pins directly, so the branches need no tree. The MSB group has a
// second NOR, four flops on each, and the switch group has a second NOR for valid and the clock
// gates, which keeps the load off the switch gates' clock.
module sar_clock_root (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       asleep,
    input  logic [2:0] active,
    output logic [2:0] clk_fall,
    output logic       clk_msb_b,
    output logic       clk_registers,
    output logic       lsb_idle
);

  logic       sleep, clk_rise;
  logic [2:0] idle;

`ifdef SYNTHESIS
  sg13g2_dlhrq_1 sleep_latch (.GATE(clk), .RESET_B(rst_n), .D(asleep), .Q(sleep));
  sg13g2_or2_2 rise (.A(clk), .B(sleep), .X(clk_rise));
  for (genvar i = 0; i < 3; i++) begin : groups
    sg13g2_dlhrq_1 latch (.GATE(clk_rise), .RESET_B(rst_n), .D(!active[i]), .Q(idle[i]));
    sg13g2_nor2_2 gate (.A(clk), .B(idle[i]), .Y(clk_fall[i]));
  end
  sg13g2_nor2_2 msb_b (.A(clk), .B(idle[0]), .Y(clk_msb_b));
  sg13g2_nor2_2 registers (.A(clk), .B(idle[2]), .Y(clk_registers));
`else
  always_latch begin
    if (!rst_n) sleep = 1'b0;
    else if (clk) sleep = asleep;
  end

  assign clk_rise = clk || sleep;

  always_latch begin
    if (!rst_n) idle = 3'b000;
    else if (clk_rise) idle = ~active;
  end

  assign clk_fall = ~({3{clk}} | idle);
  assign clk_msb_b = clk_fall[0];
  assign clk_registers = clk_fall[2];
`endif

  assign lsb_idle = idle[1];

endmodule

// Latch-based clock gate: enable is taken while clk is low and passes whole pulses only
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic enable_q;

  always_latch if (!clk) enable_q = enable;

  assign gated = clk && enable_q;
`endif

endmodule
