* clock_gate: the bit clock passed to the comparator while enable is high
.subckt clock_gate clk enable out vdd vss

* enable moves only while clk is low, so the output carries whole pulses
xpa out_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb out_n enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna out_n clk stack vss sg13_lv_nmos w=0.8u l=0.13u
xnb stack enable vss vss sg13_lv_nmos w=0.8u l=0.13u

* inverter, sized to drive the comparator's clock buffer
xpout out out_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnout out out_n vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends clock_gate
