// SAR logic of acabridge. A falling-edge counter steps through the ten
// bit-clock periods of a conversion (phase p lasts from Fp to Fp+1), and the
// trial code is decided one bit per period from F3 to the next F0. Every switch
// gate is a flop of its own, so no gate can glitch between two registered
// states. The exception is track and track_n, each one gate of a falling-edge
// and a rising-edge flop whose changes lie half a period apart.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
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
    output logic       valid
);

  localparam logic [3:0] LAST_PHASE = 4'd9;
  localparam logic [3:0] LSB_PRESET = 4'b1000;

  // Gates while tracking: MSB drivers released, LSB drivers on the preset
  localparam logic [7:0] TRACK_P_ON_N_P = {4'b1111, ~LSB_PRESET};
  localparam logic [7:0] TRACK_N_ON_P   = {4'b0000, ~LSB_PRESET};
  localparam logic [7:0] TRACK_P_ON_N_N = {4'b1111, LSB_PRESET};
  localparam logic [7:0] TRACK_N_ON_N   = {4'b0000, LSB_PRESET};

  logic [3:0] phase, phase_next;
  logic [7:0] code, code_next;
  logic       tracking, tracking_next;
  logic       sampled;

  // Next phase and code
  always_comb begin
    phase_next = (phase >= LAST_PHASE) ? 4'd0 : phase + 4'd1;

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
    end else begin
      phase    <= phase_next;
      code     <= code_next;
      tracking <= tracking_next;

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

      valid <= (phase_next == 4'd0);
      if (phase_next == 4'd0) data <= code_next;
    end
  end

  // Rising edge R2 ends tracking half a period before F2
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sampled <= 1'b0;
    else        sampled <= (phase == 4'd1);
  end

  assign track   = tracking & ~sampled;
  assign track_n = ~tracking | sampled;

  // The termination PMOS is never on, because the unit is released while
  // tracking and sits on vrefn from F2.
  assign term_p_on_n_p = 1'b1;
  assign term_p_on_n_n = 1'b1;

endmodule
