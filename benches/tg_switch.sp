acabridge sampling time constant of bit 7 on both sides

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

* inputs: P at 0.2 V to 1.0 V in 0.1 V levels, N mirrored about 0.6 V
* Each level is reached 20 ns before a 10 mV step, so that the jump from the level before has
* settled even with a time constant of a few ns.
vin_p in_p_source 0 pwl(0 0.1950 20n 0.1950 20.1n 0.2050
+ 30n 0.2050 30.1n 0.2950 50n 0.2950 50.1n 0.3050
+ 60n 0.3050 60.1n 0.3950 80n 0.3950 80.1n 0.4050
+ 90n 0.4050 90.1n 0.4950 110n 0.4950 110.1n 0.5050
+ 120n 0.5050 120.1n 0.5950 140n 0.5950 140.1n 0.6050
+ 150n 0.6050 150.1n 0.6950 170n 0.6950 170.1n 0.7050
+ 180n 0.7050 180.1n 0.7950 200n 0.7950 200.1n 0.8050
+ 210n 0.8050 210.1n 0.8950 230n 0.8950 230.1n 0.9050
+ 240n 0.9050 240.1n 0.9950 260n 0.9950 260.1n 1.0050)
rin_p in_p_source in_p 100
vin_n in_n_source 0 pwl(0 1.0050 20n 1.0050 20.1n 0.9950
+ 30n 0.9950 30.1n 0.9050 50n 0.9050 50.1n 0.8950
+ 60n 0.8950 60.1n 0.8050 80n 0.8050 80.1n 0.7950
+ 90n 0.7950 90.1n 0.7050 110n 0.7050 110.1n 0.6950
+ 120n 0.6950 120.1n 0.6050 140n 0.6050 140.1n 0.5950
+ 150n 0.5950 150.1n 0.5050 170n 0.5050 170.1n 0.4950
+ 180n 0.4950 180.1n 0.4050 200n 0.4050 200.1n 0.3950
+ 210n 0.3950 210.1n 0.3050 230n 0.3050 230.1n 0.2950
+ 240n 0.2950 240.1n 0.2050 260n 0.2050 260.1n 0.1950)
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
save xarray.bot_p7 xarray.bot_n7 top_p top_n
tran 50p 270n

* The time constant is the first moment of the step response of each bit-7 capacitor voltage over
* the tracking window from F0 to F1, from the middle of the source edge, so it holds for the
* two-pole network of TG and top switch. The model's sampling run takes the same steps.
let cap_p = v(xarray.bot_p7) - v(top_p)
let cap_n = v(xarray.bot_n7) - v(top_n)
foreach level 0 1 2 3 4 5 6 7 8
  let edge = 20e-9 + $level*30e-9
  let end = edge + 9.8e-9
  meas tran before_p_$level find cap_p at=$&edge
  meas tran after_p_$level find cap_p at=$&end
  meas tran area_p_$level integ cap_p from=$&edge to=$&end
  meas tran before_n_$level find cap_n at=$&edge
  meas tran after_n_$level find cap_n at=$&end
  meas tran area_n_$level integ cap_n from=$&edge to=$&end
  let tau_p_ps_$level = ((after_p_$level*9.8e-9 - area_p_$level)/(after_p_$level - before_p_$level) - 50e-12)*1e12
  let tau_n_ps_$level = ((after_n_$level*9.8e-9 - area_n_$level)/(after_n_$level - before_n_$level) - 50e-12)*1e12
  print tau_p_ps_$level tau_n_ps_$level
end
.endc
.end
