acabridge CDAC top-plate drift on the MSB trial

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
vreset reset_logic 0 pwl(0 0 10n 0 10.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd})
rreset reset_logic reset_in 50

* +800 mV for the first conversion, -800 mV for the second
vin_p in_p_source 0 pwl(0 1.0 75n 1.0 75.1n 0.2)
rin_p in_p_source in_p 100
vin_n in_n_source 0 pwl(0 0.2 75n 0.2 75.1n 1.0)
rin_n in_n_source in_n 100

* sampling switch gates
vtrack track_logic 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 75n 0 75.1n {vdd} 90n {vdd} 90.1n 0)
rtrack track_logic track_in 50
vtrack_n track_n_logic 0 pwl(0 0 15n 0 15.1n {vdd} 75n {vdd} 75.1n 0 90n 0 90.1n {vdd})
rtrack_n track_n_logic track_n_in 50

* driver gates
* MSB trial (code 128) from F2 for 45 ns, then one bit-6 step for the LSB, in both conversions
vpg_p7 pg_logic_p7 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 75n 0 75.1n {vdd} 95n {vdd}
+ 95.1n 0 140n 0 140.1n {vdd})
rpg_p7 pg_logic_p7 pg_in_p7 50
vng_p7 ng_logic_p7 0 pwl(0 0 140n 0 140.1n {vdd})
rng_p7 ng_logic_p7 ng_in_p7 50

vpg_p6 pg_logic_p6 0 pwl(0 {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 140n {vdd} 140.1n 0)
rpg_p6 pg_logic_p6 pg_in_p6 50
vng_p6 ng_logic_p6 0 pwl(0 0 20n 0 20.1n {vdd} 65n {vdd} 65.1n 0 95n 0
+ 95.1n {vdd} 140n {vdd} 140.1n 0)
rng_p6 ng_logic_p6 ng_in_p6 50

vpg_p5 pg_logic_p5 0 dc {vdd}
rpg_p5 pg_logic_p5 pg_in_p5 50
vng_p5 ng_logic_p5 0 pwl(0 0 20n 0 20.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd})
rng_p5 ng_logic_p5 ng_in_p5 50

vpg_p4 pg_logic_p4 0 dc {vdd}
rpg_p4 pg_logic_p4 pg_in_p4 50
vng_p4 ng_logic_p4 0 pwl(0 0 20n 0 20.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd})
rng_p4 ng_logic_p4 ng_in_p4 50

vpg_p3 pg_logic_p3 0 pwl(0 0 20n 0 20.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd})
rpg_p3 pg_logic_p3 pg_in_p3 50
vng_p3 ng_logic_p3 0 pwl(0 0 20n 0 20.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd})
rng_p3 ng_logic_p3 ng_in_p3 50

vpg_p2 pg_logic_p2 0 dc {vdd}
rpg_p2 pg_logic_p2 pg_in_p2 50
vng_p2 ng_logic_p2 0 dc {vdd}
rng_p2 ng_logic_p2 ng_in_p2 50

vpg_p1 pg_logic_p1 0 dc {vdd}
rpg_p1 pg_logic_p1 pg_in_p1 50
vng_p1 ng_logic_p1 0 dc {vdd}
rng_p1 ng_logic_p1 ng_in_p1 50

vpg_p0 pg_logic_p0 0 dc {vdd}
rpg_p0 pg_logic_p0 pg_in_p0 50
vng_p0 ng_logic_p0 0 dc {vdd}
rng_p0 ng_logic_p0 ng_in_p0 50

vpg_pt pg_logic_pt 0 dc {vdd}
rpg_pt pg_logic_pt pg_in_pt 50
vng_pt ng_logic_pt 0 pwl(0 0 20n 0 20.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd})
rng_pt ng_logic_pt ng_in_pt 50

vpg_n7 pg_logic_n7 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)
rpg_n7 pg_logic_n7 pg_in_n7 50
vng_n7 ng_logic_n7 0 pwl(0 0 20n 0 20.1n {vdd} 75n {vdd} 75.1n 0 95n 0
+ 95.1n {vdd} 140n {vdd} 140.1n 0)
rng_n7 ng_logic_n7 ng_in_n7 50

vpg_n6 pg_logic_n6 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 65n 0 65.1n {vdd} 95n {vdd}
+ 95.1n 0 140n 0 140.1n {vdd})
rpg_n6 pg_logic_n6 pg_in_n6 50
vng_n6 ng_logic_n6 0 pwl(0 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 140n 0 140.1n {vdd})
rng_n6 ng_logic_n6 ng_in_n6 50

vpg_n5 pg_logic_n5 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0)
rpg_n5 pg_logic_n5 pg_in_n5 50
vng_n5 ng_logic_n5 0 dc 0
rng_n5 ng_logic_n5 ng_in_n5 50

vpg_n4 pg_logic_n4 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0)
rpg_n4 pg_logic_n4 pg_in_n4 50
vng_n4 ng_logic_n4 0 dc 0
rng_n4 ng_logic_n4 ng_in_n4 50

vpg_n3 pg_logic_n3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0)
rpg_n3 pg_logic_n3 pg_in_n3 50
vng_n3 ng_logic_n3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0)
rng_n3 ng_logic_n3 ng_in_n3 50

vpg_n2 pg_logic_n2 0 dc 0
rpg_n2 pg_logic_n2 pg_in_n2 50
vng_n2 ng_logic_n2 0 dc 0
rng_n2 ng_logic_n2 ng_in_n2 50

vpg_n1 pg_logic_n1 0 dc 0
rpg_n1 pg_logic_n1 pg_in_n1 50
vng_n1 ng_logic_n1 0 dc 0
rng_n1 ng_logic_n1 ng_in_n1 50

vpg_n0 pg_logic_n0 0 dc 0
rpg_n0 pg_logic_n0 pg_in_n0 50
vng_n0 ng_logic_n0 0 dc 0
rng_n0 ng_logic_n0 ng_in_n0 50

vpg_nt pg_logic_nt 0 dc {vdd}
rpg_nt pg_logic_nt pg_in_nt 50
vng_nt ng_logic_nt 0 pwl(0 0 20n 0 20.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd})
rng_nt ng_logic_nt ng_in_nt 50

.control
save top_p top_n mid_p mid_n vdd
tran 0.1n 150n
let top_diff = v(top_p) - v(top_n)

* +800 mV
meas tran start_high avg top_diff from=24.5n to=25n
meas tran end_high avg top_diff from=64.5n to=65n
meas tran next_high avg top_diff from=74n to=74.8n

* -800 mV
meas tran start_low avg top_diff from=99.5n to=100n
meas tran end_low avg top_diff from=139.5n to=140n
meas tran next_low avg top_diff from=149n to=149.8n

let lsb = ((next_high - end_high) + (end_low - next_low)) / 128
let drift_lsb = max(abs(end_high - start_high), abs(end_low - start_low)) / lsb
let mid_peak = max(v(mid_p), v(mid_n))
meas tran mid_highest max mid_peak from=1n to=150n
meas tran vdd_level find v(vdd) at=1n
let mid_over_vdd_v = mid_highest - vdd_level
echo "drift_lsb = $&drift_lsb"
echo "mid_over_vdd_v = $&mid_over_vdd_v"
.endc
.end
