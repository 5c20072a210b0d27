* bottom-plate sampling switch, sized per unit capacitor driven
.subckt tg_switch a b on on_b vdd vss units=1
* At ss, 1.08 V, -40 C both devices are near threshold at mid-scale. The NMOS is long on purpose, because
* reverse short-channel effect lowers its threshold: 9.2 uA/um at VGS 0.5 V for L 0.26 um against
* 1.7 uA/um for L 0.13 um, ss (gmid_nmos). The widths hold the spread of the sampling time constant to
* 109 ps there, the worse side over the tracking window. Wider devices gain little, because their
* junctions load the input and the bottom plates: 20 um and 30 um a unit gave 107 ps. Fingers of 8 um
* and 12 um beat 4 um and 6 um (118 ps) and whole-unit fingers (134 ps).
xn a on b vss sg13_lv_nmos w={units*16u} l=0.36u ng={units*2}
* 0.72 uA/um at VGS 0.5 V for L 0.26 um against 0.35 uA/um for L 0.13 um, ss (gmid_pmos). L 0.18 um
* gives the most conductance at the worst level per unit of gate charge.
xp a on_b b vdd sg13_lv_pmos w={units*24u} l=0.18u ng={units*2}
.ends tg_switch
