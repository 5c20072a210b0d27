* PMOS reset switch for a top plate or a mid node
.subckt top_switch a b on_n vdd vss w=15u l=0.26u
* A top plate sits up to 0.35 V above vcm_top on the MSB trial. At L 0.13 um, DIBL lets the off switch
* drain 0.02 LSB in 40 ns at ff, 1.32 V, 105 C, so the top switches use L 0.26 um (143 uS/um at
* VSG 0.85 V, ss, -40 C, for 470 ohm at 15 um). The mid switches keep L 0.13 um, because their leakage
* reaches the top plate divided by 16.
xp a on_n b vdd sg13_lv_pmos w={w} l={l} ng={max(1, floor(w/2.5u + 0.5))}
.ends top_switch
