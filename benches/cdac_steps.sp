acabridge CDAC bridge-boundary steps

.include $ROOT/cells/comparator.spice

* supplies and references
vdd vdd 0 {vdd}
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 50
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 50
xvcm vrefp vrefn vcm_top vcm_mid 0 vcm_divider

* array
xdac top_p top_n mid_p mid_n
+ bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0
+ term_p term_n 0 cdac

* the comparator as the top-plate load, held in precharge
xcomparator top_n top_p 0 comparator_out comparator_out_n vdd 0 comparator

* top and mid reset
* The reset and TG gates pass two buffers and the driver gates one, so the drivers release first at F0.
vreset reset_logic 0 pwl(0 0 15n 0 15.1n {vdd})
rreset reset_logic reset_in 50
xreset_first reset_in reset_first vdd 0 buffer wn=0.5u wp=1u
xreset_buffer reset_first top_reset_n vdd 0 buffer wn=0.6u wp=3u
xswitch_top_p top_p vcm_top top_reset_n vdd 0 top_switch w=15u l=0.26u
xswitch_top_n top_n vcm_top top_reset_n vdd 0 top_switch w=15u l=0.26u
xswitch_mid_p mid_p vcm_mid top_reset_n vdd 0 top_switch w=4u l=0.13u
xswitch_mid_n mid_n vcm_mid top_reset_n vdd 0 top_switch w=4u l=0.13u

* inputs at mid-scale, TGs open
vin_p in_p_source 0 dc 0.6
rin_p in_p_source in_p 100
vin_n in_n_source 0 dc 0.6
rin_n in_n_source in_n 100

* sampling switches
vtrack track_logic 0 dc 0
rtrack track_logic track_in 50
xtrack_first track_in track_first vdd 0 buffer wn=1u wp=2u
vtrack_n track_n_logic 0 dc {vdd}
rtrack_n track_n_logic track_n_in 50
xtrack_n_first track_n_in track_n_first vdd 0 buffer wn=1u wp=2u

xon_p7 track_first on_p7 vdd 0 buffer wn=3.2u wp=6.4u
xon_b_p7 track_n_first on_b_p7 vdd 0 buffer wn=3.2u wp=6.4u
xtg_p7 in_p bot_p7 on_p7 on_b_p7 vdd 0 tg_switch units=8

xon_p6 track_first on_p6 vdd 0 buffer wn=1.6u wp=3.2u
xon_b_p6 track_n_first on_b_p6 vdd 0 buffer wn=1.6u wp=3.2u
xtg_p6 in_p bot_p6 on_p6 on_b_p6 vdd 0 tg_switch units=4

xon_p5 track_first on_p5 vdd 0 buffer wn=0.8u wp=1.6u
xon_b_p5 track_n_first on_b_p5 vdd 0 buffer wn=0.8u wp=1.6u
xtg_p5 in_p bot_p5 on_p5 on_b_p5 vdd 0 tg_switch units=2

xon_p4 track_first on_p4 vdd 0 buffer wn=0.4u wp=0.8u
xon_b_p4 track_n_first on_b_p4 vdd 0 buffer wn=0.4u wp=0.8u
xtg_p4 in_p bot_p4 on_p4 on_b_p4 vdd 0 tg_switch units=1

xon_pt track_first on_pt vdd 0 buffer wn=0.4u wp=0.8u
xon_b_pt track_n_first on_b_pt vdd 0 buffer wn=0.4u wp=0.8u
xtg_pt in_p term_p on_pt on_b_pt vdd 0 tg_switch units=1

xon_n7 track_first on_n7 vdd 0 buffer wn=3.2u wp=6.4u
xon_b_n7 track_n_first on_b_n7 vdd 0 buffer wn=3.2u wp=6.4u
xtg_n7 in_n bot_n7 on_n7 on_b_n7 vdd 0 tg_switch units=8

xon_n6 track_first on_n6 vdd 0 buffer wn=1.6u wp=3.2u
xon_b_n6 track_n_first on_b_n6 vdd 0 buffer wn=1.6u wp=3.2u
xtg_n6 in_n bot_n6 on_n6 on_b_n6 vdd 0 tg_switch units=4

xon_n5 track_first on_n5 vdd 0 buffer wn=0.8u wp=1.6u
xon_b_n5 track_n_first on_b_n5 vdd 0 buffer wn=0.8u wp=1.6u
xtg_n5 in_n bot_n5 on_n5 on_b_n5 vdd 0 tg_switch units=2

xon_n4 track_first on_n4 vdd 0 buffer wn=0.4u wp=0.8u
xon_b_n4 track_n_first on_b_n4 vdd 0 buffer wn=0.4u wp=0.8u
xtg_n4 in_n bot_n4 on_n4 on_b_n4 vdd 0 tg_switch units=1

xon_nt track_first on_nt vdd 0 buffer wn=0.4u wp=0.8u
xon_b_nt track_n_first on_b_nt vdd 0 buffer wn=0.4u wp=0.8u
xtg_nt in_n term_n on_nt on_b_nt vdd 0 tg_switch units=1


* drivers
* P code 136 while the plates reset, then 0, 255, 111, 112, 127, 128, 143 and 144,
* 10 ns each. The N side drives the complement and both termination units sit at vrefn.
vpg_p7 pg_logic_p7 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0
+ 40.1n {vdd} 70n {vdd} 70.1n 0)
rpg_p7 pg_logic_p7 pg_in_p7 50
xpg_p7 pg_in_p7 p_on_n_p7 vdd 0 buffer wn=0.3u wp=1.2u
vng_p7 ng_logic_p7 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0
+ 40.1n {vdd} 70n {vdd} 70.1n 0)
rng_p7 ng_logic_p7 ng_in_p7 50
xng_p7 ng_in_p7 n_on_p7 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_p7 p_on_n_p7 n_on_p7 bot_p7 vrefp vrefn vdd 0 driver units=8

vpg_p6 pg_logic_p6 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd})
rpg_p6 pg_logic_p6 pg_in_p6 50
xpg_p6 pg_in_p6 p_on_n_p6 vdd 0 buffer wn=0.3u wp=1.2u
vng_p6 ng_logic_p6 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd})
rng_p6 ng_logic_p6 ng_in_p6 50
xng_p6 ng_in_p6 n_on_p6 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_p6 p_on_n_p6 n_on_p6 bot_p6 vrefp vrefn vdd 0 driver units=4

vpg_p5 pg_logic_p5 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd})
rpg_p5 pg_logic_p5 pg_in_p5 50
xpg_p5 pg_in_p5 p_on_n_p5 vdd 0 buffer wn=0.3u wp=1.2u
vng_p5 ng_logic_p5 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd})
rng_p5 ng_logic_p5 ng_in_p5 50
xng_p5 ng_in_p5 n_on_p5 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_p5 p_on_n_p5 n_on_p5 bot_p5 vrefp vrefn vdd 0 driver units=2

vpg_p4 pg_logic_p4 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd}
+ 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
rpg_p4 pg_logic_p4 pg_in_p4 50
xpg_p4 pg_in_p4 p_on_n_p4 vdd 0 buffer wn=0.3u wp=1.2u
vng_p4 ng_logic_p4 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd}
+ 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
rng_p4 ng_logic_p4 ng_in_p4 50
xng_p4 ng_in_p4 n_on_p4 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_p4 p_on_n_p4 n_on_p4 bot_p4 vrefp vrefn vdd 0 driver units=1

vpg_p3 pg_logic_p3 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 50n 0
+ 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd}
+ 80.1n 0 90n 0 90.1n {vdd})
rpg_p3 pg_logic_p3 pg_in_p3 50
xpg_p3 pg_in_p3 p_on_n_p3 vdd 0 buffer wn=0.3u wp=1.2u
vng_p3 ng_logic_p3 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 50n 0
+ 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd}
+ 80.1n 0 90n 0 90.1n {vdd})
rng_p3 ng_logic_p3 ng_in_p3 50
xng_p3 ng_in_p3 n_on_p3 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_p3 p_on_n_p3 n_on_p3 bot_p3 vrefp vrefn vdd 0 driver units=8

vpg_p2 pg_logic_p2 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rpg_p2 pg_logic_p2 pg_in_p2 50
xpg_p2 pg_in_p2 p_on_n_p2 vdd 0 buffer wn=0.3u wp=1.2u
vng_p2 ng_logic_p2 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rng_p2 ng_logic_p2 ng_in_p2 50
xng_p2 ng_in_p2 n_on_p2 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_p2 p_on_n_p2 n_on_p2 bot_p2 vrefp vrefn vdd 0 driver units=4

vpg_p1 pg_logic_p1 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rpg_p1 pg_logic_p1 pg_in_p1 50
xpg_p1 pg_in_p1 p_on_n_p1 vdd 0 buffer wn=0.3u wp=1.2u
vng_p1 ng_logic_p1 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rng_p1 ng_logic_p1 ng_in_p1 50
xng_p1 ng_in_p1 n_on_p1 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_p1 p_on_n_p1 n_on_p1 bot_p1 vrefp vrefn vdd 0 driver units=2

vpg_p0 pg_logic_p0 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rpg_p0 pg_logic_p0 pg_in_p0 50
xpg_p0 pg_in_p0 p_on_n_p0 vdd 0 buffer wn=0.3u wp=1.2u
vng_p0 ng_logic_p0 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0
+ 90.1n {vdd})
rng_p0 ng_logic_p0 ng_in_p0 50
xng_p0 ng_in_p0 n_on_p0 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_p0 p_on_n_p0 n_on_p0 bot_p0 vrefp vrefn vdd 0 driver units=1

vpg_pt pg_logic_pt 0 dc {vdd}
rpg_pt pg_logic_pt pg_in_pt 50
xpg_pt pg_in_pt p_on_n_pt vdd 0 buffer wn=0.3u wp=1.2u
vng_pt ng_logic_pt 0 dc {vdd}
rng_pt ng_logic_pt ng_in_pt 50
xng_pt ng_in_pt n_on_pt vdd 0 buffer wn=0.6u wp=0.3u
xdriver_pt p_on_n_pt n_on_pt term_p vrefp vrefn vdd 0 driver units=1

vpg_n7 pg_logic_n7 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd}
+ 40.1n 0 70n 0 70.1n {vdd})
rpg_n7 pg_logic_n7 pg_in_n7 50
xpg_n7 pg_in_n7 p_on_n_n7 vdd 0 buffer wn=0.3u wp=1.2u
vng_n7 ng_logic_n7 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd}
+ 40.1n 0 70n 0 70.1n {vdd})
rng_n7 ng_logic_n7 ng_in_n7 50
xng_n7 ng_in_n7 n_on_n7 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_n7 p_on_n_n7 n_on_n7 bot_n7 vrefp vrefn vdd 0 driver units=8

vpg_n6 pg_logic_n6 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
rpg_n6 pg_logic_n6 pg_in_n6 50
xpg_n6 pg_in_n6 p_on_n_n6 vdd 0 buffer wn=0.3u wp=1.2u
vng_n6 ng_logic_n6 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
rng_n6 ng_logic_n6 ng_in_n6 50
xng_n6 ng_in_n6 n_on_n6 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_n6 p_on_n_n6 n_on_n6 bot_n6 vrefp vrefn vdd 0 driver units=4

vpg_n5 pg_logic_n5 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
rpg_n5 pg_logic_n5 pg_in_n5 50
xpg_n5 pg_in_n5 p_on_n_n5 vdd 0 buffer wn=0.3u wp=1.2u
vng_n5 ng_logic_n5 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
rng_n5 ng_logic_n5 ng_in_n5 50
xng_n5 ng_in_n5 n_on_n5 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_n5 p_on_n_n5 n_on_n5 bot_n5 vrefp vrefn vdd 0 driver units=2

vpg_n4 pg_logic_n4 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0
+ 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
rpg_n4 pg_logic_n4 pg_in_n4 50
xpg_n4 pg_in_n4 p_on_n_n4 vdd 0 buffer wn=0.3u wp=1.2u
vng_n4 ng_logic_n4 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0
+ 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
rng_n4 ng_logic_n4 ng_in_n4 50
xng_n4 ng_in_n4 n_on_n4 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_n4 p_on_n_n4 n_on_n4 bot_n4 vrefp vrefn vdd 0 driver units=1

vpg_n3 pg_logic_n3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 50n {vdd}
+ 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0
+ 80.1n {vdd} 90n {vdd} 90.1n 0)
rpg_n3 pg_logic_n3 pg_in_n3 50
xpg_n3 pg_in_n3 p_on_n_n3 vdd 0 buffer wn=0.3u wp=1.2u
vng_n3 ng_logic_n3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 50n {vdd}
+ 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0
+ 80.1n {vdd} 90n {vdd} 90.1n 0)
rng_n3 ng_logic_n3 ng_in_n3 50
xng_n3 ng_in_n3 n_on_n3 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_n3 p_on_n_n3 n_on_n3 bot_n3 vrefp vrefn vdd 0 driver units=8

vpg_n2 pg_logic_n2 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rpg_n2 pg_logic_n2 pg_in_n2 50
xpg_n2 pg_in_n2 p_on_n_n2 vdd 0 buffer wn=0.3u wp=1.2u
vng_n2 ng_logic_n2 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rng_n2 ng_logic_n2 ng_in_n2 50
xng_n2 ng_in_n2 n_on_n2 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_n2 p_on_n_n2 n_on_n2 bot_n2 vrefp vrefn vdd 0 driver units=4

vpg_n1 pg_logic_n1 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rpg_n1 pg_logic_n1 pg_in_n1 50
xpg_n1 pg_in_n1 p_on_n_n1 vdd 0 buffer wn=0.3u wp=1.2u
vng_n1 ng_logic_n1 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rng_n1 ng_logic_n1 ng_in_n1 50
xng_n1 ng_in_n1 n_on_n1 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_n1 p_on_n_n1 n_on_n1 bot_n1 vrefp vrefn vdd 0 driver units=2

vpg_n0 pg_logic_n0 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rpg_n0 pg_logic_n0 pg_in_n0 50
xpg_n0 pg_in_n0 p_on_n_n0 vdd 0 buffer wn=0.3u wp=1.2u
vng_n0 ng_logic_n0 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd}
+ 90.1n 0)
rng_n0 ng_logic_n0 ng_in_n0 50
xng_n0 ng_in_n0 n_on_n0 vdd 0 buffer wn=0.6u wp=0.3u
xdriver_n0 p_on_n_n0 n_on_n0 bot_n0 vrefp vrefn vdd 0 driver units=1

vpg_nt pg_logic_nt 0 dc {vdd}
rpg_nt pg_logic_nt pg_in_nt 50
xpg_nt pg_in_nt p_on_n_nt vdd 0 buffer wn=0.3u wp=1.2u
vng_nt ng_logic_nt 0 dc {vdd}
rng_nt ng_logic_nt ng_in_nt 50
xng_nt ng_in_nt n_on_nt vdd 0 buffer wn=0.6u wp=0.3u
xdriver_nt p_on_n_nt n_on_nt term_n vrefp vrefn vdd 0 driver units=1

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
