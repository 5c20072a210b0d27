* preamp: resistively loaded NMOS pair with a mirrored tail
.subckt preamp inp inn outp outn vdd vss

* bias
* 79 kohm at wcs gives the diode 7.2 uA at ss
xrbias vdd bias vss rppd w=0.5u l=140u
* 7.6 uA/um at VGS 0.48 V, ss, L 1 um (gmid_nmos)
xndiode bias bias vss vss sg13_lv_nmos w=1u l=1u

* tail
* 1:8 from the diode, 56 uA at ss and 78 uA at tt. Its mismatch is common mode, so one draw under m is fine.
xntail tail bias vss vss sg13_lv_nmos w=1u l=1u m=8

* input pair, outn falls when inp is higher
* 1.75 uA/um at VGS 0.41 V, gm/ID 25, ss, L 0.26 um (gmid_nmos). A large residue drives the on device
* into triode, and its gate then couples the top plate to the slow load node, so the gate area is
* kept to 4 um2. That holds the DAC settling error near 0.05 LSB, at about 3.9 mV of offset sigma.
xninp outn inp tail vss sg13_lv_nmos w=16u l=0.26u ng=2
xninn outp inn tail vss sg13_lv_nmos w=16u l=0.26u ng=2

* loads
* 9.7 kohm at wcs, gain 4.8 at ss and 4.1 at ff, for a faster load node than the 40 um first cut
xrloadp vdd outp vss rppd w=1u l=34u
xrloadn vdd outn vss rppd w=1u l=34u
.ends preamp
