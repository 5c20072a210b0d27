* common-mode taps for the top plates and the mid nodes
.subckt vcm_divider vrefp vrefn vcm_top vcm_mid vss
* Sixteen equal rppd segments of about 4 kohm, 10 uW at typical. vcm_top is the 9/16 tap (0.65 V) and
* vcm_mid the 8/16 tap (0.60 V), so seven segments lie above vcm_top, one between the taps and eight
* below vcm_mid. Both levels come from the references and are the same at every corner.
xr1 vrefp n1 vss rppd w=1u l=15u
xr2 n1 n2 vss rppd w=1u l=15u
xr3 n2 n3 vss rppd w=1u l=15u
xr4 n3 n4 vss rppd w=1u l=15u
xr5 n4 n5 vss rppd w=1u l=15u
xr6 n5 n6 vss rppd w=1u l=15u
xr7 n6 vcm_top vss rppd w=1u l=15u
xr8 vcm_top vcm_mid vss rppd w=1u l=15u
xr9 vcm_mid n9 vss rppd w=1u l=15u
xr10 n9 n10 vss rppd w=1u l=15u
xr11 n10 n11 vss rppd w=1u l=15u
xr12 n11 n12 vss rppd w=1u l=15u
xr13 n12 n13 vss rppd w=1u l=15u
xr14 n13 n14 vss rppd w=1u l=15u
xr15 n14 n15 vss rppd w=1u l=15u
xr16 n15 vrefn vss rppd w=1u l=15u

* decoupling, 1 pF per tap
* The taps see about 16 kohm, so the caps carry the reset charge. vcm_top still sits about 25 mV low at
* the sampling instant, which both plates share.
xc_top vcm_top vss cap_cmim w=26u l=26u
xc_mid vcm_mid vss cap_cmim w=26u l=26u
.ends vcm_divider
