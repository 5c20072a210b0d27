* non-inverting buffer for logic outputs and the bit clock
.subckt buffer in out vdd vss wn=1u wp=2u
* Unequal wn and wp skew the buffer. The first stage follows the output stage crosswise (its PMOS from wn,
* its NMOS from wp), and its device on the slow side is lengthened by the skew ratio, up to 4 times,
* because at light loads the output stage alone gives under 40 ps between the fast and the slow edge.
* A balanced buffer (wp = 2 wn) keeps minimum length throughout.
xp1 mid in vdd vdd sg13_lv_pmos w={max(wn, 0.15u)} l={0.13u*min(4, max(1, wp/(2*wn)))}
xn1 mid in vss vss sg13_lv_nmos w={max(wp/4, 0.15u)} l={0.13u*min(4, max(1, 2*wn/wp))}

xp2 out mid vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn2 out mid vss vss sg13_lv_nmos w={wn} l=0.13u
.ends buffer
