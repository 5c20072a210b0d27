* preamp: resistively loaded NMOS pair with a mirrored tail
.subckt preamp inp inn outp outn vdd vss

* bias
* 79 kohm at wcs gives the diode 8.6 uA at ss
xrbias vdd bias vss rppd w=0.5u l=140u
* 2.1 uA/um, gm/ID about 21 at ss, L 0.5 um (gmid_nmos), for a tail that saturates near 0.1 V.
* A longer tail has less output conductance, but its gate loads the bias node so much that the node
* recovers in about 7 ns from the kick of each decision, and the top plate drifts with it.
xndiode bias bias vss vss sg13_lv_nmos w=4u l=0.5u

* tail
* 1:7 from the diode, 49 uA at ss and 78 uA at tt. It sits at a lower drain voltage than the diode,
* so it carries a little under 7 times the diode current. Its mismatch is common mode, so one draw
* under m is fine.
xntail tail bias vss vss sg13_lv_nmos w=4u l=0.5u m=7

* input pair, outn falls when inp is higher
* 1.75 uA/um at VGS 0.41 V, gm/ID 25, ss, L 0.26 um (gmid_nmos). A large residue drives the on device
* into triode, and its gate then couples the top plate to the slow load node, so the gate area is
* kept to 4 um2. That holds the DAC settling error near 0.05 LSB, at about 3.9 mV of offset sigma.
xninp outn inp tail vss sg13_lv_nmos w=16u l=0.26u ng=2
xninn outp inn tail vss sg13_lv_nmos w=16u l=0.26u ng=2

* loads
* 9.7 kohm at wcs, gain 5.0 at ss (810 MHz) and 4.6 at ff with the StrongARM as the load
xrloadp vdd outp vss rppd w=1u l=34u
xrloadn vdd outn vss rppd w=1u l=34u
.ends preamp
