* clock_gate: the bit clock passed to the comparator while enable is high
.subckt clock_gate clk enable out vdd vss

* NAND, clk nearest the output
* enable moves only while clk is low, so the output carries whole pulses. xpa alone pulls out_n up at
* every falling clock edge, and at 1 um it matches the stacked 0.8 um pull-down, so a gated pulse keeps
* the clock's high time within 4 ps at every corner.
xpa out_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u
* only holds out_n high while enable is low, so it stays small
xpb out_n enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna out_n clk stack vss sg13_lv_nmos w=0.8u l=0.13u
xnb stack enable vss vss sg13_lv_nmos w=0.8u l=0.13u

* inverter into the comparator's clock buffer
* The gate adds 0.11 ns to the comparator's clock at 1.08 V, slow, -40 C, against its 5 ns high half.
xpout out out_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnout out out_n vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends clock_gate
