acabridge sampling time constant of one MSB bit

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
vreset reset_logic 0 dc 0
rreset reset_logic reset_in 50

* inputs: a 10 mV step at each level from 0.2 V to 1.0 V, 50 mV apart, N mirrored about 0.6 V
vin_p in_p_source 0 pwl(0 0.1950 12n 0.1950 12.1n 0.2050 18n 0.2050 18.1n 0.2450 30n 0.2450
+ 30.1n 0.2550 36n 0.2550 36.1n 0.2950 48n 0.2950 48.1n 0.3050 54n 0.3050
+ 54.1n 0.3450 66n 0.3450 66.1n 0.3550 72n 0.3550 72.1n 0.3950 84n 0.3950
+ 84.1n 0.4050 90n 0.4050 90.1n 0.4450 102n 0.4450 102.1n 0.4550 108n 0.4550
+ 108.1n 0.4950 120n 0.4950 120.1n 0.5050 126n 0.5050 126.1n 0.5450 138n 0.5450
+ 138.1n 0.5550 144n 0.5550 144.1n 0.5950 156n 0.5950 156.1n 0.6050 162n 0.6050
+ 162.1n 0.6450 174n 0.6450 174.1n 0.6550 180n 0.6550 180.1n 0.6950 192n 0.6950
+ 192.1n 0.7050 198n 0.7050 198.1n 0.7450 210n 0.7450 210.1n 0.7550 216n 0.7550
+ 216.1n 0.7950 228n 0.7950 228.1n 0.8050 234n 0.8050 234.1n 0.8450 246n 0.8450
+ 246.1n 0.8550 252n 0.8550 252.1n 0.8950 264n 0.8950 264.1n 0.9050 270n 0.9050
+ 270.1n 0.9450 282n 0.9450 282.1n 0.9550 288n 0.9550 288.1n 0.9950 300n 0.9950
+ 300.1n 1.0050)
rin_p in_p_source in_p 100
vin_n in_n_source 0 pwl(0 1.0050 12n 1.0050 12.1n 0.9950 18n 0.9950 18.1n 0.9550 30n 0.9550
+ 30.1n 0.9450 36n 0.9450 36.1n 0.9050 48n 0.9050 48.1n 0.8950 54n 0.8950
+ 54.1n 0.8550 66n 0.8550 66.1n 0.8450 72n 0.8450 72.1n 0.8050 84n 0.8050
+ 84.1n 0.7950 90n 0.7950 90.1n 0.7550 102n 0.7550 102.1n 0.7450 108n 0.7450
+ 108.1n 0.7050 120n 0.7050 120.1n 0.6950 126n 0.6950 126.1n 0.6550 138n 0.6550
+ 138.1n 0.6450 144n 0.6450 144.1n 0.6050 156n 0.6050 156.1n 0.5950 162n 0.5950
+ 162.1n 0.5550 174n 0.5550 174.1n 0.5450 180n 0.5450 180.1n 0.5050 192n 0.5050
+ 192.1n 0.4950 198n 0.4950 198.1n 0.4550 210n 0.4550 210.1n 0.4450 216n 0.4450
+ 216.1n 0.4050 228n 0.4050 228.1n 0.3950 234n 0.3950 234.1n 0.3550 246n 0.3550
+ 246.1n 0.3450 252n 0.3450 252.1n 0.3050 264n 0.3050 264.1n 0.2950 270n 0.2950
+ 270.1n 0.2550 282n 0.2550 282.1n 0.2450 288n 0.2450 288.1n 0.2050 300n 0.2050
+ 300.1n 0.1950)
rin_n in_n_source in_n 100

* sampling switch gates
vtrack track_logic 0 dc {vdd}
rtrack track_logic track_in 50
vtrack_n track_n_logic 0 dc 0
rtrack_n track_n_logic track_n_in 50

* driver gates
* tracking: MSB and termination drivers released, LSB preset
vpg_p7 pg_logic_p7 0 dc {vdd}
rpg_p7 pg_logic_p7 pg_in_p7 50
vng_p7 ng_logic_p7 0 dc 0
rng_p7 ng_logic_p7 ng_in_p7 50

vpg_p6 pg_logic_p6 0 dc {vdd}
rpg_p6 pg_logic_p6 pg_in_p6 50
vng_p6 ng_logic_p6 0 dc 0
rng_p6 ng_logic_p6 ng_in_p6 50

vpg_p5 pg_logic_p5 0 dc {vdd}
rpg_p5 pg_logic_p5 pg_in_p5 50
vng_p5 ng_logic_p5 0 dc 0
rng_p5 ng_logic_p5 ng_in_p5 50

vpg_p4 pg_logic_p4 0 dc {vdd}
rpg_p4 pg_logic_p4 pg_in_p4 50
vng_p4 ng_logic_p4 0 dc 0
rng_p4 ng_logic_p4 ng_in_p4 50

vpg_p3 pg_logic_p3 0 dc 0
rpg_p3 pg_logic_p3 pg_in_p3 50
vng_p3 ng_logic_p3 0 dc 0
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
vng_pt ng_logic_pt 0 dc 0
rng_pt ng_logic_pt ng_in_pt 50

vpg_n7 pg_logic_n7 0 dc {vdd}
rpg_n7 pg_logic_n7 pg_in_n7 50
vng_n7 ng_logic_n7 0 dc 0
rng_n7 ng_logic_n7 ng_in_n7 50

vpg_n6 pg_logic_n6 0 dc {vdd}
rpg_n6 pg_logic_n6 pg_in_n6 50
vng_n6 ng_logic_n6 0 dc 0
rng_n6 ng_logic_n6 ng_in_n6 50

vpg_n5 pg_logic_n5 0 dc {vdd}
rpg_n5 pg_logic_n5 pg_in_n5 50
vng_n5 ng_logic_n5 0 dc 0
rng_n5 ng_logic_n5 ng_in_n5 50

vpg_n4 pg_logic_n4 0 dc {vdd}
rpg_n4 pg_logic_n4 pg_in_n4 50
vng_n4 ng_logic_n4 0 dc 0
rng_n4 ng_logic_n4 ng_in_n4 50

vpg_n3 pg_logic_n3 0 dc {vdd}
rpg_n3 pg_logic_n3 pg_in_n3 50
vng_n3 ng_logic_n3 0 dc {vdd}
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
vng_nt ng_logic_nt 0 dc 0
rng_nt ng_logic_nt ng_in_nt 50

.control
save xarray.bot_p7 top_p
tran 50p 306n
* The time constant is the first moment of the step response of the bit-7 capacitor voltage,
* from the middle of the source edge, so it holds for the two-pole network of TG and top switch.
let cap_v = v(xarray.bot_p7) - v(top_p)
meas tran before_0 find cap_v at=12n
meas tran after_0 find cap_v at=17.8n
meas tran area_0 integ cap_v from=12n to=17.8n
let tau_ps_0 = ((after_0 * 5.8e-9 - area_0) / (after_0 - before_0) - 50e-12) * 1e12
meas tran before_1 find cap_v at=30n
meas tran after_1 find cap_v at=35.8n
meas tran area_1 integ cap_v from=30n to=35.8n
let tau_ps_1 = ((after_1 * 5.8e-9 - area_1) / (after_1 - before_1) - 50e-12) * 1e12
meas tran before_2 find cap_v at=48n
meas tran after_2 find cap_v at=53.8n
meas tran area_2 integ cap_v from=48n to=53.8n
let tau_ps_2 = ((after_2 * 5.8e-9 - area_2) / (after_2 - before_2) - 50e-12) * 1e12
meas tran before_3 find cap_v at=66n
meas tran after_3 find cap_v at=71.8n
meas tran area_3 integ cap_v from=66n to=71.8n
let tau_ps_3 = ((after_3 * 5.8e-9 - area_3) / (after_3 - before_3) - 50e-12) * 1e12
meas tran before_4 find cap_v at=84n
meas tran after_4 find cap_v at=89.8n
meas tran area_4 integ cap_v from=84n to=89.8n
let tau_ps_4 = ((after_4 * 5.8e-9 - area_4) / (after_4 - before_4) - 50e-12) * 1e12
meas tran before_5 find cap_v at=102n
meas tran after_5 find cap_v at=107.8n
meas tran area_5 integ cap_v from=102n to=107.8n
let tau_ps_5 = ((after_5 * 5.8e-9 - area_5) / (after_5 - before_5) - 50e-12) * 1e12
meas tran before_6 find cap_v at=120n
meas tran after_6 find cap_v at=125.8n
meas tran area_6 integ cap_v from=120n to=125.8n
let tau_ps_6 = ((after_6 * 5.8e-9 - area_6) / (after_6 - before_6) - 50e-12) * 1e12
meas tran before_7 find cap_v at=138n
meas tran after_7 find cap_v at=143.8n
meas tran area_7 integ cap_v from=138n to=143.8n
let tau_ps_7 = ((after_7 * 5.8e-9 - area_7) / (after_7 - before_7) - 50e-12) * 1e12
meas tran before_8 find cap_v at=156n
meas tran after_8 find cap_v at=161.8n
meas tran area_8 integ cap_v from=156n to=161.8n
let tau_ps_8 = ((after_8 * 5.8e-9 - area_8) / (after_8 - before_8) - 50e-12) * 1e12
meas tran before_9 find cap_v at=174n
meas tran after_9 find cap_v at=179.8n
meas tran area_9 integ cap_v from=174n to=179.8n
let tau_ps_9 = ((after_9 * 5.8e-9 - area_9) / (after_9 - before_9) - 50e-12) * 1e12
meas tran before_10 find cap_v at=192n
meas tran after_10 find cap_v at=197.8n
meas tran area_10 integ cap_v from=192n to=197.8n
let tau_ps_10 = ((after_10 * 5.8e-9 - area_10) / (after_10 - before_10) - 50e-12) * 1e12
meas tran before_11 find cap_v at=210n
meas tran after_11 find cap_v at=215.8n
meas tran area_11 integ cap_v from=210n to=215.8n
let tau_ps_11 = ((after_11 * 5.8e-9 - area_11) / (after_11 - before_11) - 50e-12) * 1e12
meas tran before_12 find cap_v at=228n
meas tran after_12 find cap_v at=233.8n
meas tran area_12 integ cap_v from=228n to=233.8n
let tau_ps_12 = ((after_12 * 5.8e-9 - area_12) / (after_12 - before_12) - 50e-12) * 1e12
meas tran before_13 find cap_v at=246n
meas tran after_13 find cap_v at=251.8n
meas tran area_13 integ cap_v from=246n to=251.8n
let tau_ps_13 = ((after_13 * 5.8e-9 - area_13) / (after_13 - before_13) - 50e-12) * 1e12
meas tran before_14 find cap_v at=264n
meas tran after_14 find cap_v at=269.8n
meas tran area_14 integ cap_v from=264n to=269.8n
let tau_ps_14 = ((after_14 * 5.8e-9 - area_14) / (after_14 - before_14) - 50e-12) * 1e12
meas tran before_15 find cap_v at=282n
meas tran after_15 find cap_v at=287.8n
meas tran area_15 integ cap_v from=282n to=287.8n
let tau_ps_15 = ((after_15 * 5.8e-9 - area_15) / (after_15 - before_15) - 50e-12) * 1e12
meas tran before_16 find cap_v at=300n
meas tran after_16 find cap_v at=305.8n
meas tran area_16 integ cap_v from=300n to=305.8n
let tau_ps_16 = ((after_16 * 5.8e-9 - area_16) / (after_16 - before_16) - 50e-12) * 1e12
echo "tau_ps_0 = $&tau_ps_0"
echo "tau_ps_1 = $&tau_ps_1"
echo "tau_ps_2 = $&tau_ps_2"
echo "tau_ps_3 = $&tau_ps_3"
echo "tau_ps_4 = $&tau_ps_4"
echo "tau_ps_5 = $&tau_ps_5"
echo "tau_ps_6 = $&tau_ps_6"
echo "tau_ps_7 = $&tau_ps_7"
echo "tau_ps_8 = $&tau_ps_8"
echo "tau_ps_9 = $&tau_ps_9"
echo "tau_ps_10 = $&tau_ps_10"
echo "tau_ps_11 = $&tau_ps_11"
echo "tau_ps_12 = $&tau_ps_12"
echo "tau_ps_13 = $&tau_ps_13"
echo "tau_ps_14 = $&tau_ps_14"
echo "tau_ps_15 = $&tau_ps_15"
echo "tau_ps_16 = $&tau_ps_16"
.endc
.end
