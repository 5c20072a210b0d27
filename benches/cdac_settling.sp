acabridge CDAC settling after each driver edge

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
vreset reset_logic 0 pwl(0 0 20n 0 20.1n {vdd})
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
* P code 136 while the plates reset, code 0 at 25 ns, then each bit from 7 down is set and
* cleared again, 12 ns apart. The N side drives the complement.
vpg_p7 pg_logic_p7 0 pwl(0 0 25n 0 25.1n {vdd} 37n {vdd} 37.1n 0 49n 0 49.1n {vdd})
rpg_p7 pg_logic_p7 pg_in_p7 50
vng_p7 ng_logic_p7 0 pwl(0 0 25n 0 25.1n {vdd} 37n {vdd} 37.1n 0 49n 0 49.1n {vdd})
rng_p7 ng_logic_p7 ng_in_p7 50

vpg_p6 pg_logic_p6 0 pwl(0 {vdd} 61n {vdd} 61.1n 0 73n 0 73.1n {vdd})
rpg_p6 pg_logic_p6 pg_in_p6 50
vng_p6 ng_logic_p6 0 pwl(0 {vdd} 61n {vdd} 61.1n 0 73n 0 73.1n {vdd})
rng_p6 ng_logic_p6 ng_in_p6 50

vpg_p5 pg_logic_p5 0 pwl(0 {vdd} 85n {vdd} 85.1n 0 97n 0 97.1n {vdd})
rpg_p5 pg_logic_p5 pg_in_p5 50
vng_p5 ng_logic_p5 0 pwl(0 {vdd} 85n {vdd} 85.1n 0 97n 0 97.1n {vdd})
rng_p5 ng_logic_p5 ng_in_p5 50

vpg_p4 pg_logic_p4 0 pwl(0 {vdd} 109n {vdd} 109.1n 0 121n 0 121.1n {vdd})
rpg_p4 pg_logic_p4 pg_in_p4 50
vng_p4 ng_logic_p4 0 pwl(0 {vdd} 109n {vdd} 109.1n 0 121n 0 121.1n {vdd})
rng_p4 ng_logic_p4 ng_in_p4 50

vpg_p3 pg_logic_p3 0 pwl(0 0 25n 0 25.1n {vdd} 133n {vdd} 133.1n 0 145n 0 145.1n {vdd})
rpg_p3 pg_logic_p3 pg_in_p3 50
vng_p3 ng_logic_p3 0 pwl(0 0 25n 0 25.1n {vdd} 133n {vdd} 133.1n 0 145n 0 145.1n {vdd})
rng_p3 ng_logic_p3 ng_in_p3 50

vpg_p2 pg_logic_p2 0 pwl(0 {vdd} 157n {vdd} 157.1n 0 169n 0 169.1n {vdd})
rpg_p2 pg_logic_p2 pg_in_p2 50
vng_p2 ng_logic_p2 0 pwl(0 {vdd} 157n {vdd} 157.1n 0 169n 0 169.1n {vdd})
rng_p2 ng_logic_p2 ng_in_p2 50

vpg_p1 pg_logic_p1 0 pwl(0 {vdd} 181n {vdd} 181.1n 0 193n 0 193.1n {vdd})
rpg_p1 pg_logic_p1 pg_in_p1 50
vng_p1 ng_logic_p1 0 pwl(0 {vdd} 181n {vdd} 181.1n 0 193n 0 193.1n {vdd})
rng_p1 ng_logic_p1 ng_in_p1 50

vpg_p0 pg_logic_p0 0 pwl(0 {vdd} 205n {vdd} 205.1n 0 217n 0 217.1n {vdd})
rpg_p0 pg_logic_p0 pg_in_p0 50
vng_p0 ng_logic_p0 0 pwl(0 {vdd} 205n {vdd} 205.1n 0 217n 0 217.1n {vdd})
rng_p0 ng_logic_p0 ng_in_p0 50

vpg_pt pg_logic_pt 0 dc {vdd}
rpg_pt pg_logic_pt pg_in_pt 50
vng_pt ng_logic_pt 0 dc {vdd}
rng_pt ng_logic_pt ng_in_pt 50

vpg_n7 pg_logic_n7 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 37n 0 37.1n {vdd} 49n {vdd} 49.1n 0)
rpg_n7 pg_logic_n7 pg_in_n7 50
vng_n7 ng_logic_n7 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 37n 0 37.1n {vdd} 49n {vdd} 49.1n 0)
rng_n7 ng_logic_n7 ng_in_n7 50

vpg_n6 pg_logic_n6 0 pwl(0 0 61n 0 61.1n {vdd} 73n {vdd} 73.1n 0)
rpg_n6 pg_logic_n6 pg_in_n6 50
vng_n6 ng_logic_n6 0 pwl(0 0 61n 0 61.1n {vdd} 73n {vdd} 73.1n 0)
rng_n6 ng_logic_n6 ng_in_n6 50

vpg_n5 pg_logic_n5 0 pwl(0 0 85n 0 85.1n {vdd} 97n {vdd} 97.1n 0)
rpg_n5 pg_logic_n5 pg_in_n5 50
vng_n5 ng_logic_n5 0 pwl(0 0 85n 0 85.1n {vdd} 97n {vdd} 97.1n 0)
rng_n5 ng_logic_n5 ng_in_n5 50

vpg_n4 pg_logic_n4 0 pwl(0 0 109n 0 109.1n {vdd} 121n {vdd} 121.1n 0)
rpg_n4 pg_logic_n4 pg_in_n4 50
vng_n4 ng_logic_n4 0 pwl(0 0 109n 0 109.1n {vdd} 121n {vdd} 121.1n 0)
rng_n4 ng_logic_n4 ng_in_n4 50

vpg_n3 pg_logic_n3 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 133n 0 133.1n {vdd} 145n {vdd} 145.1n 0)
rpg_n3 pg_logic_n3 pg_in_n3 50
vng_n3 ng_logic_n3 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 133n 0 133.1n {vdd} 145n {vdd} 145.1n 0)
rng_n3 ng_logic_n3 ng_in_n3 50

vpg_n2 pg_logic_n2 0 pwl(0 0 157n 0 157.1n {vdd} 169n {vdd} 169.1n 0)
rpg_n2 pg_logic_n2 pg_in_n2 50
vng_n2 ng_logic_n2 0 pwl(0 0 157n 0 157.1n {vdd} 169n {vdd} 169.1n 0)
rng_n2 ng_logic_n2 ng_in_n2 50

vpg_n1 pg_logic_n1 0 pwl(0 0 181n 0 181.1n {vdd} 193n {vdd} 193.1n 0)
rpg_n1 pg_logic_n1 pg_in_n1 50
vng_n1 ng_logic_n1 0 pwl(0 0 181n 0 181.1n {vdd} 193n {vdd} 193.1n 0)
rng_n1 ng_logic_n1 ng_in_n1 50

vpg_n0 pg_logic_n0 0 pwl(0 0 205n 0 205.1n {vdd} 217n {vdd} 217.1n 0)
rpg_n0 pg_logic_n0 pg_in_n0 50
vng_n0 ng_logic_n0 0 pwl(0 0 205n 0 205.1n {vdd} 217n {vdd} 217.1n 0)
rng_n0 ng_logic_n0 ng_in_n0 50

vpg_nt pg_logic_nt 0 dc {vdd}
rpg_nt pg_logic_nt pg_in_nt 50
vng_nt ng_logic_nt 0 dc {vdd}
rng_nt ng_logic_nt ng_in_nt 50

.control
save top_p top_n vdd
save xarray.pg_p7 xarray.ng_p7 xarray.pg_p6 xarray.ng_p6 xarray.pg_p5 xarray.ng_p5 xarray.pg_p4 xarray.ng_p4 xarray.pg_p3 xarray.ng_p3 xarray.pg_p2 xarray.ng_p2 xarray.pg_p1 xarray.ng_p1 xarray.pg_p0 xarray.ng_p0 xarray.pg_pt xarray.ng_pt
save xarray.pg_n7 xarray.ng_n7 xarray.pg_n6 xarray.ng_n6 xarray.pg_n5 xarray.ng_n5 xarray.pg_n4 xarray.ng_n4 xarray.pg_n3 xarray.ng_n3 xarray.pg_n2 xarray.ng_n2 xarray.pg_n1 xarray.ng_n1 xarray.pg_n0 xarray.ng_n0 xarray.pg_nt xarray.ng_nt
tran 50p 229n
let top_diff = v(top_p) - v(top_n)

* error 4 ns after the middle of the logic edge, against the settled value before the next edge
meas tran early_set7 find top_diff at=41.05n
meas tran final_set7 avg top_diff from=48n to=48.8n
meas tran early_clear7 find top_diff at=53.05n
meas tran final_clear7 avg top_diff from=60n to=60.8n
meas tran early_set6 find top_diff at=65.05n
meas tran final_set6 avg top_diff from=72n to=72.8n
meas tran early_clear6 find top_diff at=77.05n
meas tran final_clear6 avg top_diff from=84n to=84.8n
meas tran early_set5 find top_diff at=89.05n
meas tran final_set5 avg top_diff from=96n to=96.8n
meas tran early_clear5 find top_diff at=101.05n
meas tran final_clear5 avg top_diff from=108n to=108.8n
meas tran early_set4 find top_diff at=113.05n
meas tran final_set4 avg top_diff from=120n to=120.8n
meas tran early_clear4 find top_diff at=125.05n
meas tran final_clear4 avg top_diff from=132n to=132.8n
meas tran early_set3 find top_diff at=137.05n
meas tran final_set3 avg top_diff from=144n to=144.8n
meas tran early_clear3 find top_diff at=149.05n
meas tran final_clear3 avg top_diff from=156n to=156.8n
meas tran early_set2 find top_diff at=161.05n
meas tran final_set2 avg top_diff from=168n to=168.8n
meas tran early_clear2 find top_diff at=173.05n
meas tran final_clear2 avg top_diff from=180n to=180.8n
meas tran early_set1 find top_diff at=185.05n
meas tran final_set1 avg top_diff from=192n to=192.8n
meas tran early_clear1 find top_diff at=197.05n
meas tran final_clear1 avg top_diff from=204n to=204.8n
meas tran early_set0 find top_diff at=209.05n
meas tran final_set0 avg top_diff from=216n to=216.8n
meas tran early_clear0 find top_diff at=221.05n
meas tran final_clear0 avg top_diff from=228n to=228.8n
meas tran base find top_diff at=36.8n
let lsb = (final_set7 - base) / 128
let settling_bit7_lsb = max(abs(early_set7 - final_set7), abs(early_clear7 - final_clear7)) / lsb
let settling_bit6_lsb = max(abs(early_set6 - final_set6), abs(early_clear6 - final_clear6)) / lsb
let settling_bit5_lsb = max(abs(early_set5 - final_set5), abs(early_clear5 - final_clear5)) / lsb
let settling_bit4_lsb = max(abs(early_set4 - final_set4), abs(early_clear4 - final_clear4)) / lsb
let settling_bit3_lsb = max(abs(early_set3 - final_set3), abs(early_clear3 - final_clear3)) / lsb
let settling_bit2_lsb = max(abs(early_set2 - final_set2), abs(early_clear2 - final_clear2)) / lsb
let settling_bit1_lsb = max(abs(early_set1 - final_set1), abs(early_clear1 - final_clear1)) / lsb
let settling_bit0_lsb = max(abs(early_set0 - final_set0), abs(early_clear0 - final_clear0)) / lsb
let settling_error_lsb = settling_bit7_lsb
let settling_error_lsb = max(settling_error_lsb, settling_bit6_lsb)
let settling_error_lsb = max(settling_error_lsb, settling_bit5_lsb)
let settling_error_lsb = max(settling_error_lsb, settling_bit4_lsb)
let settling_error_lsb = max(settling_error_lsb, settling_bit3_lsb)
let settling_error_lsb = max(settling_error_lsb, settling_bit2_lsb)
let settling_error_lsb = max(settling_error_lsb, settling_bit1_lsb)
let settling_error_lsb = max(settling_error_lsb, settling_bit0_lsb)

* no driver may see p_on_n below vdd/2 while n_on is above it
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2
let conflict = ((v(xarray.pg_p7) lt half) and (v(xarray.ng_p7) gt half))
let conflict = conflict or ((v(xarray.pg_p6) lt half) and (v(xarray.ng_p6) gt half))
let conflict = conflict or ((v(xarray.pg_p5) lt half) and (v(xarray.ng_p5) gt half))
let conflict = conflict or ((v(xarray.pg_p4) lt half) and (v(xarray.ng_p4) gt half))
let conflict = conflict or ((v(xarray.pg_p3) lt half) and (v(xarray.ng_p3) gt half))
let conflict = conflict or ((v(xarray.pg_p2) lt half) and (v(xarray.ng_p2) gt half))
let conflict = conflict or ((v(xarray.pg_p1) lt half) and (v(xarray.ng_p1) gt half))
let conflict = conflict or ((v(xarray.pg_p0) lt half) and (v(xarray.ng_p0) gt half))
let conflict = conflict or ((v(xarray.pg_pt) lt half) and (v(xarray.ng_pt) gt half))
let conflict = conflict or ((v(xarray.pg_n7) lt half) and (v(xarray.ng_n7) gt half))
let conflict = conflict or ((v(xarray.pg_n6) lt half) and (v(xarray.ng_n6) gt half))
let conflict = conflict or ((v(xarray.pg_n5) lt half) and (v(xarray.ng_n5) gt half))
let conflict = conflict or ((v(xarray.pg_n4) lt half) and (v(xarray.ng_n4) gt half))
let conflict = conflict or ((v(xarray.pg_n3) lt half) and (v(xarray.ng_n3) gt half))
let conflict = conflict or ((v(xarray.pg_n2) lt half) and (v(xarray.ng_n2) gt half))
let conflict = conflict or ((v(xarray.pg_n1) lt half) and (v(xarray.ng_n1) gt half))
let conflict = conflict or ((v(xarray.pg_n0) lt half) and (v(xarray.ng_n0) gt half))
let conflict = conflict or ((v(xarray.pg_nt) lt half) and (v(xarray.ng_nt) gt half))
meas tran conflict_time integ conflict from=1n to=229n
let crowbar_ns = conflict_time * 1e9

* gap between the two gates of the largest and a single-unit driver, both sides
meas tran tp_set7_p when v(xarray.pg_p7)=$&half fall=1 td=37n
meas tran tn_set7_p when v(xarray.ng_p7)=$&half fall=1 td=37n
meas tran tp_set7_n when v(xarray.pg_n7)=$&half rise=1 td=37n
meas tran tn_set7_n when v(xarray.ng_n7)=$&half rise=1 td=37n
meas tran tp_clear7_p when v(xarray.pg_p7)=$&half rise=1 td=49n
meas tran tn_clear7_p when v(xarray.ng_p7)=$&half rise=1 td=49n
meas tran tp_clear7_n when v(xarray.pg_n7)=$&half fall=1 td=49n
meas tran tn_clear7_n when v(xarray.ng_n7)=$&half fall=1 td=49n
meas tran tp_set4_p when v(xarray.pg_p4)=$&half fall=1 td=109n
meas tran tn_set4_p when v(xarray.ng_p4)=$&half fall=1 td=109n
meas tran tp_set4_n when v(xarray.pg_n4)=$&half rise=1 td=109n
meas tran tn_set4_n when v(xarray.ng_n4)=$&half rise=1 td=109n
meas tran tp_clear4_p when v(xarray.pg_p4)=$&half rise=1 td=121n
meas tran tn_clear4_p when v(xarray.ng_p4)=$&half rise=1 td=121n
meas tran tp_clear4_n when v(xarray.pg_n4)=$&half fall=1 td=121n
meas tran tn_clear4_n when v(xarray.ng_n4)=$&half fall=1 td=121n
let gate_skew = (tp_set7_p - tn_set7_p)
let gate_skew = min(gate_skew, (tn_set7_n - tp_set7_n))
let gate_skew = min(gate_skew, (tn_clear7_p - tp_clear7_p))
let gate_skew = min(gate_skew, (tp_clear7_n - tn_clear7_n))
let gate_skew = min(gate_skew, (tp_set4_p - tn_set4_p))
let gate_skew = min(gate_skew, (tn_set4_n - tp_set4_n))
let gate_skew = min(gate_skew, (tn_clear4_p - tp_clear4_p))
let gate_skew = min(gate_skew, (tp_clear4_n - tn_clear4_n))
let gate_skew_ps = gate_skew * 1e12
echo "settling_error_lsb = $&settling_error_lsb"
echo "settling_bit7_lsb = $&settling_bit7_lsb"
echo "settling_bit6_lsb = $&settling_bit6_lsb"
echo "settling_bit5_lsb = $&settling_bit5_lsb"
echo "settling_bit4_lsb = $&settling_bit4_lsb"
echo "settling_bit3_lsb = $&settling_bit3_lsb"
echo "settling_bit2_lsb = $&settling_bit2_lsb"
echo "settling_bit1_lsb = $&settling_bit1_lsb"
echo "settling_bit0_lsb = $&settling_bit0_lsb"
echo "crowbar_ns = $&crowbar_ns"
echo "gate_skew_ps = $&gate_skew_ps"
.endc
.end
