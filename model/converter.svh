// SAR logic and model wired together, with the bit clock. The including bench gives PERIOD and
// COMMON_MODE.
logic       clk = 1'b0, rst_n, start = 1'b1;
logic       comp;
logic [7:0] p_on_n_p, n_on_p, p_on_n_n, n_on_n, data;
logic       term_p_on_n_p, term_n_on_p, term_p_on_n_n, term_n_on_n;
logic       track, track_n, top_reset_n, valid, busy, bias_on, compare_on;
real        vinp = COMMON_MODE, vinn = COMMON_MODE, vinp_slope = 0.0, vinn_slope = 0.0;
real        input_time = 0.0;
real        top_p, top_n, mid_p, mid_n;
int         shorted_drivers, driven_while_tracking;

sar_logic logic_core (.*);
acabridge_model analog (.*);

always #(PERIOD / 2) clk = ~clk;
