# SAR logic of acabridge on the 100 MHz bit clock

current_design sar_logic

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# The comparator and the DAC see the bit clock at the pin, through a clock buffer of their own, so
# every port is timed against an ideal copy of it, while the logic's registers see their own tree.
create_clock -name bit_clock -period $period

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]

# drive and load
# The testbench's clock and logic inputs have 100 ps edges. Each output sees the first stage of a
# gate buffer (under 2 fF) and an estimated 10 fF of wire to the array.
set_input_transition 0.1 [all_inputs]
set_load 0.012 [all_outputs]

# comparator decision
# comp moves after the rising edge at which the comparator starts to decide, and the logic takes it
# at the next falling edge. The specification allows the comparator 3 ns from the bit clock edge
# (0.72 ns at 1.08 V, slow, -40 C). The SR latch holds the previous decision until the edge.
set comparator_decision 3.0
set_input_delay -clock bit_clock -max $comparator_decision [get_ports comp]
set_input_delay -clock bit_clock -min 0.0 [get_ports comp]

# reset release
# rst_n is released 1 to 3 ns after a rising edge (2.1 ns in the converter's testbench), well away
# from the falling edge that moves the state.
set_input_delay -clock bit_clock -max 3.0 [get_ports rst_n]
set_input_delay -clock bit_clock -min 1.0 [get_ports rst_n]

# DAC settling
# The DAC must settle within the low half that follows the falling edge at which an output moves,
# before the next rising edge, at which the comparator decides. Its budget is 4 ns, counted from the
# edge at the logic's output, so it holds the gate buffer (0.29 ns at most, slow edge at 1.08 V,
# slow, -40 C) as the settling row measures it. That leaves 1 ns from the clock pin to an output.
set dac_settling 4.0
set_output_delay -clock bit_clock -max $dac_settling [all_outputs]
set_output_delay -clock bit_clock -min 0.0 [all_outputs]

# break-before-make at F0
# The MSB and termination drivers must release before the TGs and the reset switches close, by at
# least 0.1 ns. A driver gate may lag a switch gate by 0.04 ns at most, with which the converter keeps
# a gap of 0.24 ns at 1.32 V, fast, 105 C, where its gate buffers are quickest. One window of output
# delays can't hold a skew at both corners, so each switch gate is checked against each driver gate
# at the same corner instead: a hold data check takes the early switch against the late driver, and
# the flow's hold repair delays a switch gate that comes early.
set driver_skew 0.04
set releasing [get_ports {p_on_n_p[7] p_on_n_p[6] p_on_n_p[5] p_on_n_p[4] n_on_p[7] n_on_p[6] n_on_p[5] n_on_p[4]
                          p_on_n_n[7] p_on_n_n[6] p_on_n_n[5] p_on_n_n[4] n_on_n[7] n_on_n[6] n_on_n[5] n_on_n[4]
                          term_n_on_p term_n_on_n}]
set closing [get_ports {track track_n top_reset_n}]
foreach driver $releasing {
  foreach switch $closing {
    set_data_check -from $driver -to $switch -hold [expr {-$driver_skew}]
  }
}

# A data check's hold side compares a switch edge with the driver edge one period before. This moves
# it onto the same falling edge. The switches' moves at R2 then meet the drivers' next falling edge
# 5 ns later, and hold with that margin.
set_multicycle_path -hold -1 -through $closing -fall_to [get_clocks clk]
