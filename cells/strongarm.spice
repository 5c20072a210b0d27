* strongarm: NMOS-input StrongARM latch, precharged high while clk is low
.subckt strongarm inp inn clk outp outn vdd vss

* clocked tail
* half the pair width, 0.75 ns decisions at ss with 3.1 mV at the preamp input
xntail tail clk vss vss sg13_lv_nmos w=4u l=0.13u

* input pair, outn falls first when inp is higher
* 1 um2 each holds its share of the offset sigma near 2 mV at the preamp input
xninp diffn inp tail vss sg13_lv_nmos w=8u l=0.13u
xninn diffp inn tail vss sg13_lv_nmos w=8u l=0.13u

* cross-coupled pair
* sized for regeneration, all four add about 1.2 mV of offset sigma at the preamp input
xnlatn outn outp diffn vss sg13_lv_nmos w=2u l=0.13u
xnlatp outp outn diffp vss sg13_lv_nmos w=2u l=0.13u
xplatn outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u
xplatp outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u

* precharge
* restores each node in well under the 5 ns low half
xpreon outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpreop outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpredn diffn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpredp diffp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends strongarm
