* PMOS reset switch for a top plate or a mid node
.subckt top_switch a b on_n vdd vss w=32u l=0.26u
* At 0.65 V the switch is weakest at ss, 1.32 V, -40 C, where its n-well bias is highest: 27.5 uS/um
* at L 0.26 um, 1.1 kohm at 32 um. The width is a compromise between tracking there and drift on the
* MSB trial at ff, 1.08 V, 105 C, where the off switch leaks and its turn-off step lifts the plate.
* With the extracted array (about 100 fF more on each top node than the schematic estimate) 24 um
* left 0.15 LSB of tracking error, 30 um 0.021 LSB and 32 um 0.005 LSB, while the drift grew only
* from 0.020 to 0.026 LSB. Longer devices lose on both counts. The mid switches keep 4 um at
* L 0.13 um, because their error and their leakage reach the top plate divided by 16.
xp a on_n b vdd sg13_lv_pmos w={w} l={l} ng={max(1, floor(w/2.5u + 0.5))}
.ends top_switch
