acabridge CDAC bit weights and node steps, for the behavioural model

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

* inputs at mid-scale, TGs open
vin_p in_p_source 0 dc 0.6
rin_p in_p_source in_p 100
vin_n in_n_source 0 dc 0.6
rin_n in_n_source in_n 100

vtrack track_logic 0 dc 0
rtrack track_logic track_in 50
vtrack_n track_n_logic 0 dc {vdd}
rtrack_n track_n_logic track_n_in 50

* top and mid reset
* Codes below are those of the P side. The N side takes the complement, and the termination units
* sit at vrefn unless named.
*
* Node steps, 0 to 90 ns: the plates reset at code 128 with the N termination unit raised until
* 15 ns, then hold that (state 0) and take in turn, for 10 ns each from 30 ns, bit 4 raised, the
* termination units swapped, and bits 3, 2, 1 and 0 raised. Every step is differential, because
* the comparator input is smaller to a common-mode step, and small, so the nonlinear capacitance
* of the comparator input and the reset switches barely moves.
*
* Carries, from 90 ns: nine 20 ns cycles, each of which resets the plates at a code, opens the reset
* switches at 6 ns, and moves to a second code at 10 ns: 128 to 127, 64 to 63 and so on down to 1 to
* 0, then 128 with the P termination unit raised to 144 with the N one raised. Each move is a
* few LSB with the plates near their reset level, where the converter makes its decisions.
vreset reset_logic 0 pwl(0 0
+ 15n 0 15.1n {vdd}
+ 90n {vdd} 90.1n 0 96n 0 96.1n {vdd}
+ 110n {vdd} 110.1n 0 116n 0 116.1n {vdd}
+ 130n {vdd} 130.1n 0 136n 0 136.1n {vdd}
+ 150n {vdd} 150.1n 0 156n 0 156.1n {vdd}
+ 170n {vdd} 170.1n 0 176n 0 176.1n {vdd}
+ 190n {vdd} 190.1n 0 196n 0 196.1n {vdd}
+ 210n {vdd} 210.1n 0 216n 0 216.1n {vdd}
+ 230n {vdd} 230.1n 0 236n 0 236.1n {vdd}
+ 250n {vdd} 250.1n 0 256n 0 256.1n {vdd})
rreset reset_logic reset_in 50

* driver gates
* Both gates of a driver share one source, so a bit line is always driven: 0 V puts it on vrefp
* and vdd on vrefn.
vdrive_p7 drive_p7 0 pwl(0 0 100n 0 100.1n {vdd} 250n {vdd} 250.1n 0)
rpg_p7 drive_p7 pg_in_p7 50
rng_p7 drive_p7 ng_in_p7 50

vdrive_p6 drive_p6 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd})
rpg_p6 drive_p6 pg_in_p6 50
rng_p6 drive_p6 ng_in_p6 50

vdrive_p5 drive_p5 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd})
rpg_p5 drive_p5 pg_in_p5 50
rng_p5 drive_p5 ng_in_p5 50

vdrive_p4 drive_p4 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd}
+ 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 260n {vdd}
+ 260.1n 0)
rpg_p4 drive_p4 pg_in_p4 50
rng_p4 drive_p4 ng_in_p4 50

vdrive_p3 drive_p3 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd}
+ 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd}
+ 160.1n 0 180n 0 180.1n {vdd})
rpg_p3 drive_p3 pg_in_p3 50
rng_p3 drive_p3 ng_in_p3 50

vdrive_p2 drive_p2 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd}
+ 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd}
+ 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0 200n 0 200.1n {vdd})
rpg_p2 drive_p2 pg_in_p2 50
rng_p2 drive_p2 ng_in_p2 50

vdrive_p1 drive_p1 0 pwl(0 {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd}
+ 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd}
+ 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0
+ 220n 0 220.1n {vdd})
rpg_p1 drive_p1 pg_in_p1 50
rng_p1 drive_p1 ng_in_p1 50

vdrive_p0 drive_p0 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd}
+ 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd}
+ 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0
+ 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n {vdd})
rpg_p0 drive_p0 pg_in_p0 50
rng_p0 drive_p0 ng_in_p0 50

vdrive_pt drive_pt 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd})
rpg_pt drive_pt pg_in_pt 50
rng_pt drive_pt ng_in_pt 50

vdrive_n7 drive_n7 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 250n 0 250.1n {vdd})
rpg_n7 drive_n7 pg_in_n7 50
rng_n7 drive_n7 ng_in_n7 50

vdrive_n6 drive_n6 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
rpg_n6 drive_n6 pg_in_n6 50
rng_n6 drive_n6 ng_in_n6 50

vdrive_n5 drive_n5 0 pwl(0 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0)
rpg_n5 drive_n5 pg_in_n5 50
rng_n5 drive_n5 ng_in_n5 50

vdrive_n4 drive_n4 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0
+ 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 260n 0 260.1n {vdd})
rpg_n4 drive_n4 pg_in_n4 50
rng_n4 drive_n4 ng_in_n4 50

vdrive_n3 drive_n3 0 pwl(0 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0
+ 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd}
+ 180n {vdd} 180.1n 0)
rpg_n3 drive_n3 pg_in_n3 50
rng_n3 drive_n3 ng_in_n3 50

vdrive_n2 drive_n2 0 pwl(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0
+ 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd}
+ 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0)
rpg_n2 drive_n2 pg_in_n2 50
rng_n2 drive_n2 ng_in_n2 50

vdrive_n1 drive_n1 0 pwl(0 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0
+ 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd}
+ 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 220n {vdd}
+ 220.1n 0)
rpg_n1 drive_n1 pg_in_n1 50
rng_n1 drive_n1 ng_in_n1 50

vdrive_n0 drive_n0 0 pwl(0 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0
+ 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd}
+ 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd}
+ 210.1n 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0)
rpg_n0 drive_n0 pg_in_n0 50
rng_n0 drive_n0 ng_in_n0 50

vdrive_nt drive_nt 0 pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 260n {vdd} 260.1n 0)
rpg_nt drive_nt pg_in_nt 50
rng_nt drive_nt ng_in_nt 50

* one unit capacitor of the array's size, on a 1 mV/ns ramp
xunit unit_plus 0 cap_cmim w={unit_w} l={unit_l}
vunit unit_plus 0 pwl(0 0 10n 0 270n 0.26)

.control
save top_p top_n mid_p mid_n xarray.bot_p4 xarray.bot_n4 xarray.vcm_top xarray.vcm_mid i(vunit)
tran 0.1n 270n

* node steps, settled in the last 1 ns of each state
foreach state 0 1 2 3 4 5 6
  let start = 28.9e-9 + $state*10e-9
  let stop = start + 0.8e-9
  meas tran top_p_$state avg v(top_p) from=$&start to=$&stop
  meas tran top_n_$state avg v(top_n) from=$&start to=$&stop
  meas tran mid_p_$state avg v(mid_p) from=$&start to=$&stop
  meas tran mid_n_$state avg v(mid_n) from=$&start to=$&stop
  print top_p_$state top_n_$state mid_p_$state mid_n_$state
end
meas tran bottom_p_0 avg v(xarray.bot_p4) from=28.9n to=29.7n
meas tran bottom_p_1 avg v(xarray.bot_p4) from=38.9n to=39.7n
meas tran bottom_n_0 avg v(xarray.bot_n4) from=28.9n to=29.7n
meas tran bottom_n_1 avg v(xarray.bot_n4) from=38.9n to=39.7n
print bottom_p_0 bottom_p_1 bottom_n_0 bottom_n_1

* carries, differential, before and after the move
let top_diff = v(top_p) - v(top_n)
foreach cycle 0 1 2 3 4 5 6 7 8
  let start = 98.9e-9 + $cycle*20e-9
  let stop = start + 0.8e-9
  meas tran carry_before_$cycle avg top_diff from=$&start to=$&stop
  let start = start + 10e-9
  let stop = stop + 10e-9
  meas tran carry_after_$cycle avg top_diff from=$&start to=$&stop
  print carry_before_$cycle carry_after_$cycle
end

* common-mode taps while the plates reset
meas tran vcm_top avg v(xarray.vcm_top) from=10n to=14.8n
meas tran vcm_mid avg v(xarray.vcm_mid) from=10n to=14.8n
print vcm_top vcm_mid

* unit capacitance from its charging current
meas tran unit_current avg i(vunit) from=20n to=260n
let c_unit_ff = abs(unit_current)/1e6*1e15
print c_unit_ff
.endc
.end
