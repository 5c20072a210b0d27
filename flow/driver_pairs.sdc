# Skew between the two gates of one driver
# Where both gates of a driver move at one edge (a driver going between vrefp and vrefn), the gate
# buffers keep a break-before-make gap of 83 to 152 ps over the converter's corners (83 ps at
# 1.08 V, fast, -40 C), measured with both buffer inputs switching together. The two gates must
# therefore arrive within 40 ps of each other, at rising and at falling edges and in either order,
# at both Liberty corners. The termination drivers are left out, because their PMOS gates never
# move.
#
# The flow's report reads this file after the design's constraints, so the check has a figure of
# its own and stays out of the hold slack.
set pair_skew 0.04
foreach side {p n} {
  for {set bit 0} {$bit < 8} {incr bit} {
    set p_gate [get_ports "p_on_n_${side}\[$bit\]"]
    set n_gate [get_ports "n_on_${side}\[$bit\]"]
    foreach {from to} [list $p_gate $n_gate $n_gate $p_gate] {
      foreach edge {rise fall} {
        set_data_check -${edge}_from $from -${edge}_to $to -hold [expr {-$pair_skew}]
      }
    }
  }
}

# As for the break-before-make check, this moves the hold side onto the same falling edge.
set_multicycle_path -hold -1 -through [get_ports {p_on_n_p[*] n_on_p[*] p_on_n_n[*] n_on_n[*]}] \
  -fall_to [get_clocks clk]
