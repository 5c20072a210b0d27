// SAR logic of acabridge. A falling-edge counter steps through the ten
// bit-clock periods of a conversion (phase p lasts from Fp to Fp+1), and the
// trial code is decided one bit per period from F3 to the next F0. After reset
// a start-up count holds the plates with the bias on, then a start registered
// high converts, back to back while it stays high; with start low the logic
// stands by in the tracking state of phase 0 with the bias and comparator off.
// Every switch gate is a flop of its own, so no gate can glitch between two
// registered states. The exception is track and track_n, each one gate of a
// falling-edge and a rising-edge flop whose changes lie half a period apart.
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

  localparam logic [3:0] LAST_PHASE = 4'd9;
  localparam logic [3:0] LSB_PRESET = 4'b1000;

  // Falling edges of the start-up count, which covers seven time constants of the common-mode taps
  // at the slowest corner, and of the wait from a registered start to the sampling instant
  localparam logic [5:0] STARTUP_PERIODS = 6'd50;
  localparam logic [5:0] WAKE_PERIODS = 6'd3;

  // Gates while tracking: MSB drivers released, LSB drivers on the preset
  localparam logic [7:0] TRACK_P_ON_N_P = {4'b1111, ~LSB_PRESET};
  localparam logic [7:0] TRACK_N_ON_P   = {4'b0000, ~LSB_PRESET};
  localparam logic [7:0] TRACK_P_ON_N_N = {4'b1111, LSB_PRESET};
  localparam logic [7:0] TRACK_N_ON_N   = {4'b0000, LSB_PRESET};

  typedef enum logic [1:0] {STARTUP, STANDBY, WAKE, CONVERT} mode_t;

  mode_t      mode, mode_next;
  logic [5:0] wait_count, wait_next;
  logic [3:0] phase, phase_next;
  logic [7:0] code, code_next;
  logic       tracking, tracking_next;
  logic       sampled;
  logic       start_q;
  logic       finished;

  // Next mode and phase
  // Phase 0 holds the tracking state while the logic starts up, stands by or wakes. The sampling
  // instant F1 comes at the falling edge after the last count.
  always_comb begin
    mode_next = mode;
    wait_next = wait_count;
    phase_next = phase;
    finished = 1'b0;

    case (mode)
      STARTUP, WAKE:
        if (wait_count != 6'd0) begin
          wait_next = wait_count - 6'd1;
        end else if (mode == WAKE || start_q) begin
          mode_next = CONVERT;
          phase_next = 4'd1;
        end else begin
          mode_next = STANDBY;
        end
      STANDBY:
        if (start_q) begin
          mode_next = WAKE;
          wait_next = WAKE_PERIODS - 6'd1;
        end
      CONVERT:
        if (phase >= LAST_PHASE) begin
          finished = 1'b1;
          phase_next = 4'd0;
          if (!start_q) mode_next = STANDBY;
        end else begin
          phase_next = phase + 4'd1;
        end
    endcase
  end

  // Next code
  always_comb begin
    code_next = code;
    if (phase == 4'd1) code_next = 8'b1000_0000;

    // keep or clear bit i, try bit i - 1
    for (int i = 0; i < 8; i++) begin
      if (phase == 4'(9 - i)) code_next[i] = comp;
      if (phase == 4'(8 - i) && i < 7) code_next[i] = 1'b1;
    end

    tracking_next = (phase_next == 4'd0) || (phase_next == 4'd1);
  end

  // Falling-edge state and gates
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode          <= STARTUP;
      wait_count    <= STARTUP_PERIODS;
      phase         <= 4'd0;
      code          <= 8'd0;
      tracking      <= 1'b1;
      p_on_n_p      <= TRACK_P_ON_N_P;
      n_on_p        <= TRACK_N_ON_P;
      p_on_n_n      <= TRACK_P_ON_N_N;
      n_on_n        <= TRACK_N_ON_N;
      term_n_on_p   <= 1'b0;
      term_n_on_n   <= 1'b0;
      top_reset_n   <= 1'b0;
      data          <= 8'd0;
      valid         <= 1'b0;
      compare_on    <= 1'b0;
    end else begin
      mode       <= mode_next;
      wait_count <= wait_next;
      phase      <= phase_next;
      code       <= code_next;
      tracking   <= tracking_next;

      if (tracking_next) begin
        p_on_n_p <= TRACK_P_ON_N_P;
        n_on_p   <= TRACK_N_ON_P;
        p_on_n_n <= TRACK_P_ON_N_N;
        n_on_n   <= TRACK_N_ON_N;
      end else begin
        p_on_n_p <= ~code_next;
        n_on_p   <= ~code_next;
        p_on_n_n <= code_next;
        n_on_n   <= code_next;
      end
      term_n_on_p <= !tracking_next;
      term_n_on_n <= !tracking_next;

      top_reset_n <= (phase_next != 4'd0);
      compare_on  <= (mode_next == CONVERT);

      valid <= finished;
      if (finished) data <= code_next;
    end
  end

  // Rising-edge start and the end of tracking
  // R2 ends tracking half a period before F2.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sampled <= 1'b0;
      start_q <= 1'b0;
    end else begin
      sampled <= (phase == 4'd1);
      start_q <= start;
    end
  end

  assign track   = tracking & ~sampled;
  assign track_n = ~tracking | sampled;

  // Only one input of each OR changes at an edge (start_q at a rising one, mode at a falling one,
  // which leaves standby only with start_q high), so neither output can glitch.
  assign busy    = start_q | (mode != STANDBY);
  assign bias_on = start_q | (mode != STANDBY);

  // The termination PMOS is never on, because the unit is released while
  // tracking and sits on vrefn from F2.
  assign term_p_on_n_p = 1'b1;
  assign term_p_on_n_n = 1'b1;

endmodule
