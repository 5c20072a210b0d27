acabridge CDAC tracking of a full-scale input step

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
vreset reset_logic 0 pwl(0 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd})
rreset reset_logic reset_in 50

* input steps from -800 mV to +800 mV at F0
vin_p in_p_source 0 pwl(0 0.2 25n 0.2 25.1n 1.0)
rin_p in_p_source in_p 100
vin_n in_n_source 0 pwl(0 1.0 25n 1.0 25.1n 0.2)
rin_n in_n_source in_n 100

* sampling switch gates
vtrack track_logic 0 pwl(0 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0)
rtrack track_logic track_in 50
vtrack_n track_n_logic 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 40n 0 40.1n {vdd})
rtrack_n track_n_logic track_n_in 50

* driver gates
* code 0 from 12 ns. At F0 (25 ns) the MSB and termination drivers release and the LSB drivers
* take the preset. Codes 128 at F2 and 255 at F3 give the LSB.
vpg_p7 pg_logic_p7 0 pwl(0 0 12n 0 12.1n {vdd} 45n {vdd} 45.1n 0)
rpg_p7 pg_logic_p7 pg_in_p7 50
vng_p7 ng_logic_p7 0 pwl(0 0 12n 0 12.1n {vdd} 25n {vdd} 25.1n 0)
rng_p7 ng_logic_p7 ng_in_p7 50

vpg_p6 pg_logic_p6 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rpg_p6 pg_logic_p6 pg_in_p6 50
vng_p6 ng_logic_p6 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
rng_p6 ng_logic_p6 ng_in_p6 50

vpg_p5 pg_logic_p5 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rpg_p5 pg_logic_p5 pg_in_p5 50
vng_p5 ng_logic_p5 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
rng_p5 ng_logic_p5 ng_in_p5 50

vpg_p4 pg_logic_p4 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rpg_p4 pg_logic_p4 pg_in_p4 50
vng_p4 ng_logic_p4 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
rng_p4 ng_logic_p4 ng_in_p4 50

vpg_p3 pg_logic_p3 0 pwl(0 0 12n 0 12.1n {vdd} 25n {vdd} 25.1n 0 45n 0
+ 45.1n {vdd} 55n {vdd} 55.1n 0)
rpg_p3 pg_logic_p3 pg_in_p3 50
vng_p3 ng_logic_p3 0 pwl(0 0 12n 0 12.1n {vdd} 25n {vdd} 25.1n 0 45n 0
+ 45.1n {vdd} 55n {vdd} 55.1n 0)
rng_p3 ng_logic_p3 ng_in_p3 50

vpg_p2 pg_logic_p2 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rpg_p2 pg_logic_p2 pg_in_p2 50
vng_p2 ng_logic_p2 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rng_p2 ng_logic_p2 ng_in_p2 50

vpg_p1 pg_logic_p1 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rpg_p1 pg_logic_p1 pg_in_p1 50
vng_p1 ng_logic_p1 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rng_p1 ng_logic_p1 ng_in_p1 50

vpg_p0 pg_logic_p0 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rpg_p0 pg_logic_p0 pg_in_p0 50
vng_p0 ng_logic_p0 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rng_p0 ng_logic_p0 ng_in_p0 50

vpg_pt pg_logic_pt 0 dc {vdd}
rpg_pt pg_logic_pt pg_in_pt 50
vng_pt ng_logic_pt 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd})
rng_pt ng_logic_pt ng_in_pt 50

vpg_n7 pg_logic_n7 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 25n 0 25.1n {vdd})
rpg_n7 pg_logic_n7 pg_in_n7 50
vng_n7 ng_logic_n7 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 45n 0 45.1n {vdd})
rng_n7 ng_logic_n7 ng_in_n7 50

vpg_n6 pg_logic_n6 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
rpg_n6 pg_logic_n6 pg_in_n6 50
vng_n6 ng_logic_n6 0 pwl(0 0 55n 0 55.1n {vdd})
rng_n6 ng_logic_n6 ng_in_n6 50

vpg_n5 pg_logic_n5 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
rpg_n5 pg_logic_n5 pg_in_n5 50
vng_n5 ng_logic_n5 0 pwl(0 0 55n 0 55.1n {vdd})
rng_n5 ng_logic_n5 ng_in_n5 50

vpg_n4 pg_logic_n4 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
rpg_n4 pg_logic_n4 pg_in_n4 50
vng_n4 ng_logic_n4 0 pwl(0 0 55n 0 55.1n {vdd})
rng_n4 ng_logic_n4 ng_in_n4 50

vpg_n3 pg_logic_n3 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 25n 0 25.1n {vdd} 45n {vdd}
+ 45.1n 0 55n 0 55.1n {vdd})
rpg_n3 pg_logic_n3 pg_in_n3 50
vng_n3 ng_logic_n3 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 25n 0 25.1n {vdd} 45n {vdd}
+ 45.1n 0 55n 0 55.1n {vdd})
rng_n3 ng_logic_n3 ng_in_n3 50

vpg_n2 pg_logic_n2 0 pwl(0 0 55n 0 55.1n {vdd})
rpg_n2 pg_logic_n2 pg_in_n2 50
vng_n2 ng_logic_n2 0 pwl(0 0 55n 0 55.1n {vdd})
rng_n2 ng_logic_n2 ng_in_n2 50

vpg_n1 pg_logic_n1 0 pwl(0 0 55n 0 55.1n {vdd})
rpg_n1 pg_logic_n1 pg_in_n1 50
vng_n1 ng_logic_n1 0 pwl(0 0 55n 0 55.1n {vdd})
rng_n1 ng_logic_n1 ng_in_n1 50

vpg_n0 pg_logic_n0 0 pwl(0 0 55n 0 55.1n {vdd})
rpg_n0 pg_logic_n0 pg_in_n0 50
vng_n0 ng_logic_n0 0 pwl(0 0 55n 0 55.1n {vdd})
rng_n0 ng_logic_n0 ng_in_n0 50

vpg_nt pg_logic_nt 0 dc {vdd}
rpg_nt pg_logic_nt pg_in_nt 50
vng_nt ng_logic_nt 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd})
rng_nt ng_logic_nt ng_in_nt 50

.control
save top_p top_n vdd xarray.switch_on_n
save xarray.pg_p7 xarray.ng_p7 xarray.tg_gate_p7 xarray.tg_gate_b_p7 xarray.pg_p6 xarray.ng_p6 xarray.tg_gate_p6 xarray.tg_gate_b_p6 xarray.pg_p5 xarray.ng_p5 xarray.tg_gate_p5 xarray.tg_gate_b_p5 xarray.pg_p4 xarray.ng_p4 xarray.tg_gate_p4 xarray.tg_gate_b_p4 xarray.pg_pt xarray.ng_pt xarray.tg_gate_pt xarray.tg_gate_b_pt
save xarray.pg_n7 xarray.ng_n7 xarray.tg_gate_n7 xarray.tg_gate_b_n7 xarray.pg_n6 xarray.ng_n6 xarray.tg_gate_n6 xarray.tg_gate_b_n6 xarray.pg_n5 xarray.ng_n5 xarray.tg_gate_n5 xarray.tg_gate_b_n5 xarray.pg_n4 xarray.ng_n4 xarray.tg_gate_n4 xarray.tg_gate_b_n4 xarray.pg_nt xarray.ng_nt xarray.tg_gate_nt xarray.tg_gate_b_nt
tran 50p 65n
let top_diff = v(top_p) - v(top_n)
* The charge frozen at F1 is read just before R2, when the bottom plates have settled on the input and
* an ideal sample leaves the two top plates equal.
meas tran sampled find top_diff at=39.9n
meas tran v_half avg top_diff from=54n to=54.8n
meas tran v_full avg top_diff from=64n to=64.8n
let lsb = (v_full - v_half) / 127
let tracking_error_lsb = abs(sampled) / lsb
echo "tracking_error_lsb = $&tracking_error_lsb"

* break-before-make at F0
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2
let released = (v(xarray.pg_p7) gt half) and (v(xarray.ng_p7) lt half)
let released = released and (v(xarray.pg_p6) gt half) and (v(xarray.ng_p6) lt half)
let released = released and (v(xarray.pg_p5) gt half) and (v(xarray.ng_p5) lt half)
let released = released and (v(xarray.pg_p4) gt half) and (v(xarray.ng_p4) lt half)
let released = released and (v(xarray.pg_pt) gt half) and (v(xarray.ng_pt) lt half)
let released = released and (v(xarray.pg_n7) gt half) and (v(xarray.ng_n7) lt half)
let released = released and (v(xarray.pg_n6) gt half) and (v(xarray.ng_n6) lt half)
let released = released and (v(xarray.pg_n5) gt half) and (v(xarray.ng_n5) lt half)
let released = released and (v(xarray.pg_n4) gt half) and (v(xarray.ng_n4) lt half)
let released = released and (v(xarray.pg_nt) gt half) and (v(xarray.ng_nt) lt half)
let closing = v(xarray.switch_on_n) lt half
let closing = closing or (v(xarray.tg_gate_p7) gt half) or (v(xarray.tg_gate_b_p7) lt half)
let closing = closing or (v(xarray.tg_gate_p6) gt half) or (v(xarray.tg_gate_b_p6) lt half)
let closing = closing or (v(xarray.tg_gate_p5) gt half) or (v(xarray.tg_gate_b_p5) lt half)
let closing = closing or (v(xarray.tg_gate_p4) gt half) or (v(xarray.tg_gate_b_p4) lt half)
let closing = closing or (v(xarray.tg_gate_pt) gt half) or (v(xarray.tg_gate_b_pt) lt half)
let closing = closing or (v(xarray.tg_gate_n7) gt half) or (v(xarray.tg_gate_b_n7) lt half)
let closing = closing or (v(xarray.tg_gate_n6) gt half) or (v(xarray.tg_gate_b_n6) lt half)
let closing = closing or (v(xarray.tg_gate_n5) gt half) or (v(xarray.tg_gate_b_n5) lt half)
let closing = closing or (v(xarray.tg_gate_n4) gt half) or (v(xarray.tg_gate_b_n4) lt half)
let closing = closing or (v(xarray.tg_gate_nt) gt half) or (v(xarray.tg_gate_b_nt) lt half)
meas tran released_at when released=0.5 rise=1 td=25n
meas tran closing_at when closing=0.5 rise=1 td=25n
let release_gap_ps = (closing_at - released_at) * 1e12
echo "release_gap_ps = $&release_gap_ps"
.endc
.end
