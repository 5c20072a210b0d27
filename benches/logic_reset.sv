// Reset test of the SAR logic: no output may be unknown once the reset is asserted
`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD = 10.0;
  localparam int RESET_PERIODS = 5;
  localparam int STARTUP_PERIODS = 70;
  localparam int CONVERSIONS = 5;
  localparam int OUTPUTS = 51;

  // comparator decisions after the release, one for each rising edge, used in turn
  localparam logic [15:0] DECISIONS = 16'b1011_0010_0100_1101;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic comp;

  logic [7:0] p_on_n_p, n_on_p, p_on_n_n, n_on_n, data;
  logic term_p_on_n_p, term_n_on_p, term_p_on_n_n, term_n_on_n;
  logic track, track_n, top_reset_n, valid, busy, bias_on, compare_on;

  sar_logic dut (.*);

  logic [OUTPUTS-1:0] outputs;
  assign outputs = {bias_on, compare_on, busy, p_on_n_p, n_on_p, p_on_n_n, n_on_n,
                    term_p_on_n_p, term_n_on_p, term_p_on_n_n, term_n_on_n,
                    track, track_n, top_reset_n, valid, data};

  function automatic string output_name(int index);
    string groups[4] = '{"p_on_n_p", "n_on_p", "p_on_n_n", "n_on_n"};
    string singles[8] = '{"term_p_on_n_p", "term_n_on_p", "term_p_on_n_n", "term_n_on_n",
                          "track", "track_n", "top_reset_n", "valid"};
    string modes[3] = '{"bias_on", "compare_on", "busy"};
    int from_top = OUTPUTS - 1 - index;
    if (from_top < 3) return modes[from_top];
    if (from_top < 35) return $sformatf("%s[%0d]", groups[(from_top - 3) / 8], 7 - (from_top - 3) % 8);
    if (from_top < 43) return singles[from_top - 35];
    return $sformatf("data[%0d]", index);
  endfunction

  always #(PERIOD / 2) clk = ~clk;

  // Outputs are sampled 1 ns before every clock edge, from the first falling edge under reset on.
  logic [OUTPUTS-1:0] ever_unknown = '0;
  int samples = 0;
  bit checking = 1'b0;

  task automatic sample();
    samples++;
    for (int index = 0; index < OUTPUTS; index++) begin
      if ($isunknown(outputs[index]) && !ever_unknown[index]) begin
        ever_unknown[index] = 1'b1;
        $display("unknown at %0.1f ns: %s", $realtime, output_name(index));
      end
    end
  endtask

  always @(clk) begin
    if (checking) begin
      #(PERIOD / 2 - 1.0);
      sample();
    end
  end

  int conversions = 0;
  always @(posedge clk) if (rst_n === 1'b1 && valid === 1'b1) conversions++;

  // The comparator decides after each rising edge, and comp holds until the next one.
  int decision = 0;
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      #0.72;
      comp = DECISIONS[decision % 16];
      decision++;
    end
  end

  initial begin
    rst_n = 1'b0;
    start = 1'b1;
    comp = 1'bx;

    @(negedge clk);
    checking = 1'b1;
    repeat (RESET_PERIODS) @(posedge clk);

    // released between a rising and a falling edge, as in the converter's testbench, then the
    // start-up count and conversions with start held high
    #2.1;
    rst_n = 1'b1;
    repeat (STARTUP_PERIODS + 10 * CONVERSIONS + 1) @(posedge clk);
    #1;

    // A short run gives no figure, so that it fails as a run that could not check
    $display("samples = %0d", samples);
    $display("conversions = %0d", conversions);
    if (conversions < CONVERSIONS) $fatal(1, "only %0d conversions after the release", conversions);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    if (ever_unknown != '0) $fatal(1, "%0d outputs were unknown", $countones(ever_unknown));
    $finish;
  end

endmodule
