# Skew between the two gates of one driver
# Where both gates of a driver move at one edge (a driver going between vrefp and vrefn), the gate
# buffers keep a break-before-make gap between them: at least 94 ps with slow devices at 1.08 V,
# -40 C, 67 ps at 1.32 V, fast, 105 C, and 50 ps at the crossing of 1.08 V, fast, -40 C, each for
# the single-unit drivers, whose light gates give the narrowest gap (both buffer inputs switching
# together). Only one order eats that gap: at a rising edge the NMOS gate (n_on) ahead of the PMOS
# gate (p_on_n), and at a falling edge the PMOS gate ahead of the NMOS gate. Each driver is checked
# in that order, the leading gate at most 60 ps ahead at the slow Liberty corner and 40 ps at the
# fast one. The check holds the slow corner's budget, and a goal holds the fast corner's figure to
# its own. The other order opens the gap further and is left free, which matters because one gate of
# an MSB driver comes from a flop's true output and the other from an inverted one, 60 ps apart at
# the slow corner. The derate alone reads about 50 ps at the slow corner for two ports on one net.
# The whole converter is run with each budget in the harmful order. The termination drivers are
# left out, because their PMOS gates never move.
#
# The flow's report reads this file after the design's constraints, so the check has a figure of
# its own and stays out of the hold slack.
set pair_skew 0.06
foreach side {p n} {
  for {set bit 0} {$bit < 8} {incr bit} {
    set p_gate [get_ports "p_on_n_${side}\[$bit\]"]
    set n_gate [get_ports "n_on_${side}\[$bit\]"]
    set_data_check -rise_from $p_gate -rise_to $n_gate -hold [expr {-$pair_skew}]
    set_data_check -fall_from $n_gate -fall_to $p_gate -hold [expr {-$pair_skew}]
  }
}

# As for the break-before-make check, this moves the hold side onto the same falling edge.
set_multicycle_path -hold -1 -through [get_ports {p_on_n_p[*] n_on_p[*] p_on_n_n[*] n_on_n[*]}] \
  -fall_to [get_clocks clk]
