* common-mode taps for the top plates and the mid nodes
.subckt vcm_divider vrefp vrefn vcm_top vcm_mid vss
* Sixteen equal rppd segments of about 4 kohm, 10 uW at typical. Three lie above vcm_top (0.85 V), two
* between the taps and eleven below vcm_mid (0.75 V). With vcm_mid at 0.75 V a mid node peaks at 1.17 V
* on the MSB trial at ss, 1.08 V, -40 C, and its PMOS switch still has 0.75 V of gate drive.
xr1 vrefp n1 vss rppd w=1u l=15u
xr2 n1 n2 vss rppd w=1u l=15u
xr3 n2 vcm_top vss rppd w=1u l=15u
xr4 vcm_top n4 vss rppd w=1u l=15u
xr5 n4 vcm_mid vss rppd w=1u l=15u
xr6 vcm_mid n6 vss rppd w=1u l=15u
xr7 n6 n7 vss rppd w=1u l=15u
xr8 n7 n8 vss rppd w=1u l=15u
xr9 n8 n9 vss rppd w=1u l=15u
xr10 n9 n10 vss rppd w=1u l=15u
xr11 n10 n11 vss rppd w=1u l=15u
xr12 n11 n12 vss rppd w=1u l=15u
xr13 n12 n13 vss rppd w=1u l=15u
xr14 n13 n14 vss rppd w=1u l=15u
xr15 n14 n15 vss rppd w=1u l=15u
xr16 n15 vrefn vss rppd w=1u l=15u

* decoupling, 1 pF per tap
* The taps see about 10 kohm, so the caps carry the reset charge. vcm_top moves by about 40 mV when both top
* plates reset from opposite ends of the range, and is back within 3 mV at the sampling instant.
xc_top vcm_top vss cap_cmim w=26u l=26u
xc_mid vcm_mid vss cap_cmim w=26u l=26u
.ends vcm_divider
