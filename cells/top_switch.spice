* PMOS reset switch for a top plate or a mid node
.subckt top_switch a b on_n vdd vss w=24u l=0.26u
* At 0.65 V the switch is weakest at ss, 1.32 V, -40 C, where its n-well bias is highest: 27.5 uS/um
* at L 0.26 um, 1.5 kohm at 24 um. The width is a compromise. Below about 22 um a full-scale step is not
* tracked to 0.1 LSB there, and above about 26 um the off switch drains a plate on the MSB trial by more
* than 0.05 LSB at ff, 1.08 V, 105 C, through its leakage and through its larger turn-off step, which
* lifts the plate (28 mV at 24 um). Longer devices lose on both counts. The mid switches keep 4 um at
* L 0.13 um, because their error and their leakage reach the top plate divided by 16.
xp a on_n b vdd sg13_lv_pmos w={w} l={l} ng={max(1, floor(w/2.5u + 0.5))}
.ends top_switch
