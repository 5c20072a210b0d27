# SAR logic of acabridge on the 100 MHz bit clock

current_design sar_logic

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# The comparator, the DAC and the microcontroller see the bit clock at the pin, through clock
# buffers of their own, so every port is timed against an ideal copy of it, while the logic's
# registers see their own tree.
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

set releasing [get_ports {p_on_n_p[7] p_on_n_p[6] p_on_n_p[5] p_on_n_p[4] n_on_p[7] n_on_p[6] n_on_p[5] n_on_p[4]
                          p_on_n_n[7] p_on_n_n[6] p_on_n_n[5] p_on_n_n[4] n_on_n[7] n_on_n[6] n_on_n[5] n_on_n[4]
                          term_n_on_p term_n_on_n}]
set closing [get_ports {track track_n top_reset_n}]
set switch_gates [get_ports {p_on_n_p[*] n_on_p[*] p_on_n_n[*] n_on_n[*] term_* track track_n top_reset_n}]
set results [get_ports {data[*] valid busy}]
set enables [get_ports {bias_on compare_on}]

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

# start
# The microcontroller moves start within the half period after a rising edge, and the logic
# registers it at the next rising edge.
set_input_delay -clock bit_clock -max 5.0 [get_ports start]
set_input_delay -clock bit_clock -min 0.5 [get_ports start]

# DAC settling
# The DAC must settle within the low half that follows the falling edge at which a switch gate moves,
# before the next rising edge, at which the comparator decides. Its budget is 4 ns, counted from the
# edge at the logic's output, so it holds the gate buffer (0.29 ns at most, slow edge at 1.08 V,
# slow, -40 C) as the settling row measures it. That leaves 1 ns from the clock pin to a switch gate.
set dac_settling 4.0
set_output_delay -clock bit_clock -max $dac_settling $switch_gates
set_output_delay -clock bit_clock -min 0.0 $switch_gates

# microcontroller
# data, valid and busy are read by the microcontroller at the rising edge after they move, and it
# needs 2 ns of that for its pads and setup. They come from clock-gated registers, whose gate costs
# about 0.22 ns at the slow corner, so they get this budget rather than the switch gates' one.
set_output_delay -clock bit_clock -max 2.0 $results
set_output_delay -clock bit_clock -min 0.0 $results

# analog enables
# bias_on and compare_on each drive an analog enable through a buffer. compare_on feeds the
# comparator's clock gate, so it must settle while the bit clock is low, before the rising edge
# that the gate passes; 1 ns is held back for the buffer and the gate's input.
set_output_delay -clock bit_clock -max 1.0 $enables
set_output_delay -clock bit_clock -min 0.0 $enables

# break-before-make at F0
# The MSB and termination drivers must release before the TGs and the reset switches close, by at
# least 0.1 ns. A driver gate may lag a switch gate by 0.04 ns at most, with which the converter keeps
# a gap of 0.24 ns at 1.32 V, fast, 105 C, where its gate buffers are quickest. One window of output
# delays can't hold a skew at both corners, so each switch gate is checked against each driver gate
# at the same corner instead: a hold data check takes the early switch against the late driver, and
# the flow's hold repair delays a switch gate that comes early.
set driver_skew 0.04
foreach driver $releasing {
  foreach switch $closing {
    set_data_check -from $driver -to $switch -hold [expr {-$driver_skew}]
  }
}

# A data check's hold side compares a switch edge with the driver edge one period before. This moves
# it onto the same falling edge. The moves of track and track_n at R2, half a period after a falling
# edge, are then checked against the drivers' previous falling edge, which they follow by 5 ns.
set_multicycle_path -hold -1 -through $closing -fall_to [get_clocks clk]

# TGs open before the MSB drivers enable
# The TGs open at R2 and the MSB and termination drivers enable at F2, half a period later. A setup
# data check keeps at least 1 ns between the opening TG gate and each driver gate. A data check's
# setup side pairs a switch edge with the driver edge before it, so the multicycle moves the rising
# edges' moves onto the next falling edge. track and track_n can only open at a rising edge: at F2,
# where tracking ends, the LSB group's latch already holds them open, so the falling edges' moves are
# no part of the check.
set tg_lead 1.0
foreach driver $releasing {
  set_data_check -from $driver -fall_to [get_ports track] -setup $tg_lead
  set_data_check -from $driver -rise_to [get_ports track_n] -setup $tg_lead
}
set_multicycle_path -setup 1 -rise_from [get_clocks clk] -through [get_ports {track track_n}] -fall_to [get_clocks clk]
set_false_path -setup -fall_from [get_clocks clk] -through [get_ports {track track_n}] -fall_to [get_clocks clk]
