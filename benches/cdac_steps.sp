acabridge CDAC bridge-boundary steps

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/dac_core.spice

* supplies and references
vdd vdd 0 {vdd}
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 50
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 50

* switched capacitor array, as in the converter core
xarray in_p in_n vrefp vrefn top_p top_n mid_p mid_n
+ pg_in_p7 pg_in_p6 pg_in_p5 pg_in_p4 pg_in_p3 pg_in_p2 pg_in_p1 pg_in_p0
+ ng_in_p7 ng_in_p6 ng_in_p5 ng_in_p4 ng_in_p3 ng_in_p2 ng_in_p1 ng_in_p0
+ pg_in_n7 pg_in_n6 pg_in_n5 pg_in_n4 pg_in_n3 pg_in_n2 pg_in_n1 pg_in_n0
+ ng_in_n7 ng_in_n6 ng_in_n5 ng_in_n4 ng_in_n3 ng_in_n2 ng_in_n1 ng_in_n0
+ pg_in_pt ng_in_pt pg_in_nt ng_in_nt track_in track_n_in reset_in
+ vdd vdd 0 dac_core

* the comparator as the top-plate load, held in precharge
xcomparator top_n top_p 0 vdd comparator_out comparator_out_n vdd 0 comparator

* top and mid reset gate
* The reset and TG gates pass two buffers and the driver gates one, so the drivers release first at F0.
vreset reset_logic 0 pwl(0 0 15n 0 15.1n {vdd})
rreset reset_logic reset_in 50

* inputs at mid-scale, TGs open
vin_p in_p_source 0 dc 0.6
rin_p in_p_source in_p 100
vin_n in_n_source 0 dc 0.6
rin_n in_n_source in_n 100

* sampling switch gates
vtrack track_logic 0 dc 0
rtrack track_logic track_in 50
vtrack_n track_n_logic 0 dc {vdd}
rtrack_n track_n_logic track_n_in 50

* driver gates
* P code 136 while the plates reset, then 0, 255, 111, 112, 127, 128, 143 and 144,
* 10 ns each. The N side drives the complement and both termination units sit at vrefn.
vpg_p7 pg_logic_p7 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0
+ 40.1n {vdd} 70n {vdd} 70.1n 0)
rpg_p7 pg_logic_p7 pg_in_p7 50
vng_p7 ng_logic_p7 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0
+ 40.1n {vdd} 70n {vdd} 70.1n 0)
rng_p7 ng_logic_p7 ng_in_p7 50

vpg_p6 pg_logic_p6 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd})
rpg_p6 pg_logic_p6 pg_in_p6 50
vng_p6 ng_logic_p6 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd})
rng_p6 ng_logic_p6 ng_in_p6 50

vpg_p5 pg_logic_p5 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd})
rpg_p5 pg_logic_p5 pg_in_p5 50
vng_p5 ng_logic_p5 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd})
rng_p5 ng_logic_p5 ng_in_p5 50

vpg_p4 pg_logic_p4 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd}
+ 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
rpg_p4 pg_logic_p4 pg_in_p4 50
vng_p4 ng_logic_p4 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd}
+ 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
rng_p4 ng_logic_p4 ng_in_p4 50

vpg_p3 pg_logic_p3 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 50n 0
+ 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd}
+ 80.1n 0 90n 0 90.1n {vdd})
rpg_p3 pg_logic_p3 pg_in_p3 50
vng_p3 ng_logic_p3 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 50n 0
+ 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd}
+ 80.1n 0 90n 0 90.1n {vdd})
rng_p3 ng_logic_p3 ng_in_p3 50

vpg_p2 pg_logic_p2 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rpg_p2 pg_logic_p2 pg_in_p2 50
vng_p2 ng_logic_p2 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rng_p2 ng_logic_p2 ng_in_p2 50

vpg_p1 pg_logic_p1 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rpg_p1 pg_logic_p1 pg_in_p1 50
vng_p1 ng_logic_p1 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rng_p1 ng_logic_p1 ng_in_p1 50

vpg_p0 pg_logic_p0 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rpg_p0 pg_logic_p0 pg_in_p0 50
vng_p0 ng_logic_p0 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rng_p0 ng_logic_p0 ng_in_p0 50

vpg_pt pg_logic_pt 0 dc {vdd}
rpg_pt pg_logic_pt pg_in_pt 50
vng_pt ng_logic_pt 0 dc {vdd}
rng_pt ng_logic_pt ng_in_pt 50

vpg_n7 pg_logic_n7 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd}
+ 40.1n 0 70n 0 70.1n {vdd})
rpg_n7 pg_logic_n7 pg_in_n7 50
vng_n7 ng_logic_n7 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd}
+ 40.1n 0 70n 0 70.1n {vdd})
rng_n7 ng_logic_n7 ng_in_n7 50

vpg_n6 pg_logic_n6 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
rpg_n6 pg_logic_n6 pg_in_n6 50
vng_n6 ng_logic_n6 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
rng_n6 ng_logic_n6 ng_in_n6 50

vpg_n5 pg_logic_n5 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
rpg_n5 pg_logic_n5 pg_in_n5 50
vng_n5 ng_logic_n5 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
rng_n5 ng_logic_n5 ng_in_n5 50

vpg_n4 pg_logic_n4 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0
+ 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
rpg_n4 pg_logic_n4 pg_in_n4 50
vng_n4 ng_logic_n4 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0
+ 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
rng_n4 ng_logic_n4 ng_in_n4 50

vpg_n3 pg_logic_n3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 50n {vdd}
+ 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0
+ 80.1n {vdd} 90n {vdd} 90.1n 0)
rpg_n3 pg_logic_n3 pg_in_n3 50
vng_n3 ng_logic_n3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 50n {vdd}
+ 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0
+ 80.1n {vdd} 90n {vdd} 90.1n 0)
rng_n3 ng_logic_n3 ng_in_n3 50

vpg_n2 pg_logic_n2 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rpg_n2 pg_logic_n2 pg_in_n2 50
vng_n2 ng_logic_n2 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rng_n2 ng_logic_n2 ng_in_n2 50

vpg_n1 pg_logic_n1 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rpg_n1 pg_logic_n1 pg_in_n1 50
vng_n1 ng_logic_n1 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rng_n1 ng_logic_n1 ng_in_n1 50

vpg_n0 pg_logic_n0 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rpg_n0 pg_logic_n0 pg_in_n0 50
vng_n0 ng_logic_n0 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rng_n0 ng_logic_n0 ng_in_n0 50

vpg_nt pg_logic_nt 0 dc {vdd}
rpg_nt pg_logic_nt pg_in_nt 50
vng_nt ng_logic_nt 0 dc {vdd}
rng_nt ng_logic_nt ng_in_nt 50

.control
save top_p top_n
tran 0.1n 100n
let top_diff = v(top_p) - v(top_n)
meas tran v_code0 avg top_diff from=29n to=29.8n
meas tran v_code255 avg top_diff from=39n to=39.8n
meas tran v_code111 avg top_diff from=49n to=49.8n
meas tran v_code112 avg top_diff from=59n to=59.8n
meas tran v_code127 avg top_diff from=69n to=69.8n
meas tran v_code128 avg top_diff from=79n to=79.8n
meas tran v_code143 avg top_diff from=89n to=89.8n
meas tran v_code144 avg top_diff from=99n to=99.8n
echo "v_code0 = $&v_code0"
echo "v_code255 = $&v_code255"
echo "v_code111 = $&v_code111"
echo "v_code112 = $&v_code112"
echo "v_code127 = $&v_code127"
echo "v_code128 = $&v_code128"
echo "v_code143 = $&v_code143"
echo "v_code144 = $&v_code144"
.endc
.end
