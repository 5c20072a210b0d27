* preamp: resistively loaded NMOS pair with a mirrored tail
.subckt preamp inp inn outp outn bias_on vdd vss

* bias switch
* In standby the PMOS opens the resistor's supply end and the NMOS pulls the bias node to vss, so the
* tail carries only its leakage (4 nA at typical, 0.39 uA at 1.32 V, fast, 105 C).
* The inverter drives about 4 fF of switch gates, so minimum devices serve.
xpenable bias_off bias_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnenable bias_off bias_on vss vss sg13_lv_nmos w=0.3u l=0.13u
* About 1.2 kohm on at every corner (10 to 12 mV at the diode current), which the resistor gives back
* by being 2 um shorter. Off, it leaks 15 nA into the pull-down at 1.32 V, fast, 105 C, and a wider
* switch would leak more for a drop that the resistor already absorbs.
xpswitch bias_top bias_off vdd vdd sg13_lv_pmos w=2u l=0.13u
* Holds the bias node within 40 uV of vss against that leakage, and itself leaks 0.5 nA, under 0.01 %
* of the diode current, while the bias is on.
xnpull bias bias_off vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias
* 78 kohm at wcs, 79 kohm with the switch, gives the diode 8.4 uA at ss. When bias_on rises, the node
* charges through the resistor into about 100 fF of gates until the diode conducts, and then settles
* on the diode's 1/gm, so the tail is within 1 % of its final current 4.6 ns later at 1.08 V, slow,
* -40 C, well inside the 35 ns from a registered start to the sampling instant.
xrbias bias_top bias vss rppd w=0.5u l=138u
* 2.1 uA/um, gm/ID about 21 at ss, L 0.5 um (gmid_nmos), for a tail that saturates near 0.1 V.
* A longer tail has less output conductance, but its gate loads the bias node so much that the node
* recovers in about 7 ns from the kick of each decision, and the top plate drifts with it.
xndiode bias bias vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* tail
* 1:5.5 from the diode, 38 uA at ss and 61 uA at tt, in 2 um fingers like the diode. More current
* pushes the on device of the pair deeper into triode on a large residue at 1.08 V, fast, 105 C, and
* the top plate settles and drifts with the load node. Shared drains keep the tail node light.
xntail tail bias vss vss sg13_lv_nmos w=22u l=0.5u ng=11

* input pair, outn falls when inp is higher
* 1.2 uA/um at VGS 0.40 V, gm/ID 27, ss, L 0.26 um (gmid_nmos). A large residue drives the on device
* into triode, and its gate then couples the top plate to the slow load node, so the gate area is
* kept to 4 um2. That holds the DAC settling error near 0.05 LSB, at about 4 mV of offset sigma.
xninp outn inp tail vss sg13_lv_nmos w=16u l=0.26u ng=2
xninn outp inn tail vss sg13_lv_nmos w=16u l=0.26u ng=2

* loads
* 9.7 kohm at wcs, gain 4.4 at ss (780 MHz) and 4.2 at ff with the StrongARM as the load
xrloadp vdd outp vss rppd w=1u l=34u
xrloadn vdd outn vss rppd w=1u l=34u
.ends preamp
