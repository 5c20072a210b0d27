* CDAC with its sampling switches, reset switches, drivers and gate buffers
.subckt dac_core vinp vinn vrefp vrefn top_p top_n mid_p mid_n
+ p_on_n_p7 p_on_n_p6 p_on_n_p5 p_on_n_p4 p_on_n_p3 p_on_n_p2 p_on_n_p1 p_on_n_p0
+ n_on_p7 n_on_p6 n_on_p5 n_on_p4 n_on_p3 n_on_p2 n_on_p1 n_on_p0
+ p_on_n_n7 p_on_n_n6 p_on_n_n5 p_on_n_n4 p_on_n_n3 p_on_n_n2 p_on_n_n1 p_on_n_n0
+ n_on_n7 n_on_n6 n_on_n5 n_on_n4 n_on_n3 n_on_n2 n_on_n1 n_on_n0
+ term_p_on_n_p term_n_on_p term_p_on_n_n term_n_on_n track track_n top_reset_n
+ vdd vdd_tg vss

* common-mode taps
xvcm vrefp vrefn vcm_top vcm_mid vss vcm_divider

* sampling switches on the MSB and termination bottom plates
* Two buffer stages from the logic, one more than the driver gates get, so the drivers release
* before the TGs close at F0. The TG gate buffers have a supply pin of their own, so their power
* can be read apart.
* The first stage drives about 60 times its own input, which delays the TGs enough that the routed
* logic's driver gates may lag its switch gates by 40 ps and still leave 0.31 ns of gap at the fast
* corner. The second stages are 0.55 um and 1.1 um a unit, for TGs of 16 um and 24 um a unit.
xbuf_track track tg_on vdd_tg vss buffer wn=0.3u wp=0.6u
xbuf_track_n track_n tg_on_b vdd_tg vss buffer wn=0.3u wp=0.6u
* 8 units
xbuf_tg_p7 tg_on tg_gate_p7 vdd_tg vss buffer wn=4.4u wp=8.8u
xbuf_tgb_p7 tg_on_b tg_gate_b_p7 vdd_tg vss buffer wn=4.4u wp=8.8u
xtg_p7 vinp bot_p7 tg_gate_p7 tg_gate_b_p7 vdd vss tg_switch units=8
* 4 units
xbuf_tg_p6 tg_on tg_gate_p6 vdd_tg vss buffer wn=2.2u wp=4.4u
xbuf_tgb_p6 tg_on_b tg_gate_b_p6 vdd_tg vss buffer wn=2.2u wp=4.4u
xtg_p6 vinp bot_p6 tg_gate_p6 tg_gate_b_p6 vdd vss tg_switch units=4
* 2 units
xbuf_tg_p5 tg_on tg_gate_p5 vdd_tg vss buffer wn=1.1u wp=2.2u
xbuf_tgb_p5 tg_on_b tg_gate_b_p5 vdd_tg vss buffer wn=1.1u wp=2.2u
xtg_p5 vinp bot_p5 tg_gate_p5 tg_gate_b_p5 vdd vss tg_switch units=2
* 1 unit
xbuf_tg_p4 tg_on tg_gate_p4 vdd_tg vss buffer wn=0.55u wp=1.1u
xbuf_tgb_p4 tg_on_b tg_gate_b_p4 vdd_tg vss buffer wn=0.55u wp=1.1u
xtg_p4 vinp bot_p4 tg_gate_p4 tg_gate_b_p4 vdd vss tg_switch units=1
* 1 unit
xbuf_tg_pt tg_on tg_gate_pt vdd_tg vss buffer wn=0.55u wp=1.1u
xbuf_tgb_pt tg_on_b tg_gate_b_pt vdd_tg vss buffer wn=0.55u wp=1.1u
xtg_pt vinp term_p tg_gate_pt tg_gate_b_pt vdd vss tg_switch units=1
* 8 units
xbuf_tg_n7 tg_on tg_gate_n7 vdd_tg vss buffer wn=4.4u wp=8.8u
xbuf_tgb_n7 tg_on_b tg_gate_b_n7 vdd_tg vss buffer wn=4.4u wp=8.8u
xtg_n7 vinn bot_n7 tg_gate_n7 tg_gate_b_n7 vdd vss tg_switch units=8
* 4 units
xbuf_tg_n6 tg_on tg_gate_n6 vdd_tg vss buffer wn=2.2u wp=4.4u
xbuf_tgb_n6 tg_on_b tg_gate_b_n6 vdd_tg vss buffer wn=2.2u wp=4.4u
xtg_n6 vinn bot_n6 tg_gate_n6 tg_gate_b_n6 vdd vss tg_switch units=4
* 2 units
xbuf_tg_n5 tg_on tg_gate_n5 vdd_tg vss buffer wn=1.1u wp=2.2u
xbuf_tgb_n5 tg_on_b tg_gate_b_n5 vdd_tg vss buffer wn=1.1u wp=2.2u
xtg_n5 vinn bot_n5 tg_gate_n5 tg_gate_b_n5 vdd vss tg_switch units=2
* 1 unit
xbuf_tg_n4 tg_on tg_gate_n4 vdd_tg vss buffer wn=0.55u wp=1.1u
xbuf_tgb_n4 tg_on_b tg_gate_b_n4 vdd_tg vss buffer wn=0.55u wp=1.1u
xtg_n4 vinn bot_n4 tg_gate_n4 tg_gate_b_n4 vdd vss tg_switch units=1
* 1 unit
xbuf_tg_nt tg_on tg_gate_nt vdd_tg vss buffer wn=0.55u wp=1.1u
xbuf_tgb_nt tg_on_b tg_gate_b_nt vdd_tg vss buffer wn=0.55u wp=1.1u
xtg_nt vinn term_n tg_gate_nt tg_gate_b_nt vdd vss tg_switch units=1

* top and mid reset switches, one buffer delay after the drivers
* One buffer drives all four gates, so both top plates open on the same edge.
* small first stage for delay, as for the TGs
xbuf_reset1 top_reset_n reset_mid vdd vss buffer wn=0.15u wp=0.3u
xbuf_reset2 reset_mid switch_on_n vdd vss buffer wn=0.6u wp=3u
xsw_topp top_p vcm_top switch_on_n vdd vss top_switch
xsw_topn top_n vcm_top switch_on_n vdd vss top_switch
* The drawn array's compensation comb is trimmed with this 4 um mid switch in place (2.25 fF of
* drain capacitance at 0.60 V, 1.08 V, ss, -40 C).
xsw_midp mid_p vcm_mid switch_on_n vdd vss top_switch w=4u l=0.13u
xsw_midn mid_n vcm_mid switch_on_n vdd vss top_switch w=4u l=0.13u

* bottom-plate drivers and their gate buffers
* The p_on_n buffers rise fast and fall slow and the n_on buffers do the opposite, so a driver
* never has both devices on while it moves between the references.
xbuf_pg_p7 p_on_n_p7 pg_p7 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_p7 n_on_p7 ng_p7 vdd vss buffer wn=0.6u wp=0.3u
xdrv_p7 pg_p7 ng_p7 bot_p7 vrefp vrefn vdd vss driver units=8 wiring=115f
xbuf_pg_p6 p_on_n_p6 pg_p6 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_p6 n_on_p6 ng_p6 vdd vss buffer wn=0.6u wp=0.3u
xdrv_p6 pg_p6 ng_p6 bot_p6 vrefp vrefn vdd vss driver units=4 wiring=104f
xbuf_pg_p5 p_on_n_p5 pg_p5 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_p5 n_on_p5 ng_p5 vdd vss buffer wn=0.6u wp=0.3u
xdrv_p5 pg_p5 ng_p5 bot_p5 vrefp vrefn vdd vss driver units=2 wiring=93f
xbuf_pg_p4 p_on_n_p4 pg_p4 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_p4 n_on_p4 ng_p4 vdd vss buffer wn=0.6u wp=0.3u
xdrv_p4 pg_p4 ng_p4 bot_p4 vrefp vrefn vdd vss driver units=1 wiring=50f
xbuf_pg_p3 p_on_n_p3 pg_p3 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_p3 n_on_p3 ng_p3 vdd vss buffer wn=0.6u wp=0.3u
xdrv_p3 pg_p3 ng_p3 bot_p3 vrefp vrefn vdd vss driver units=8 wiring=119f
xbuf_pg_p2 p_on_n_p2 pg_p2 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_p2 n_on_p2 ng_p2 vdd vss buffer wn=0.6u wp=0.3u
xdrv_p2 pg_p2 ng_p2 bot_p2 vrefp vrefn vdd vss driver units=4 wiring=111f
xbuf_pg_p1 p_on_n_p1 pg_p1 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_p1 n_on_p1 ng_p1 vdd vss buffer wn=0.6u wp=0.3u
xdrv_p1 pg_p1 ng_p1 bot_p1 vrefp vrefn vdd vss driver units=2 wiring=92f
xbuf_pg_p0 p_on_n_p0 pg_p0 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_p0 n_on_p0 ng_p0 vdd vss buffer wn=0.6u wp=0.3u
xdrv_p0 pg_p0 ng_p0 bot_p0 vrefp vrefn vdd vss driver units=1 wiring=51f
xbuf_pg_pt term_p_on_n_p pg_pt vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_pt term_n_on_p ng_pt vdd vss buffer wn=0.6u wp=0.3u
xdrv_pt pg_pt ng_pt term_p vrefp vrefn vdd vss driver units=1 wiring=50f
xbuf_pg_n7 p_on_n_n7 pg_n7 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_n7 n_on_n7 ng_n7 vdd vss buffer wn=0.6u wp=0.3u
xdrv_n7 pg_n7 ng_n7 bot_n7 vrefp vrefn vdd vss driver units=8 wiring=115f
xbuf_pg_n6 p_on_n_n6 pg_n6 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_n6 n_on_n6 ng_n6 vdd vss buffer wn=0.6u wp=0.3u
xdrv_n6 pg_n6 ng_n6 bot_n6 vrefp vrefn vdd vss driver units=4 wiring=104f
xbuf_pg_n5 p_on_n_n5 pg_n5 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_n5 n_on_n5 ng_n5 vdd vss buffer wn=0.6u wp=0.3u
xdrv_n5 pg_n5 ng_n5 bot_n5 vrefp vrefn vdd vss driver units=2 wiring=93f
xbuf_pg_n4 p_on_n_n4 pg_n4 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_n4 n_on_n4 ng_n4 vdd vss buffer wn=0.6u wp=0.3u
xdrv_n4 pg_n4 ng_n4 bot_n4 vrefp vrefn vdd vss driver units=1 wiring=50f
xbuf_pg_n3 p_on_n_n3 pg_n3 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_n3 n_on_n3 ng_n3 vdd vss buffer wn=0.6u wp=0.3u
xdrv_n3 pg_n3 ng_n3 bot_n3 vrefp vrefn vdd vss driver units=8 wiring=119f
xbuf_pg_n2 p_on_n_n2 pg_n2 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_n2 n_on_n2 ng_n2 vdd vss buffer wn=0.6u wp=0.3u
xdrv_n2 pg_n2 ng_n2 bot_n2 vrefp vrefn vdd vss driver units=4 wiring=111f
xbuf_pg_n1 p_on_n_n1 pg_n1 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_n1 n_on_n1 ng_n1 vdd vss buffer wn=0.6u wp=0.3u
xdrv_n1 pg_n1 ng_n1 bot_n1 vrefp vrefn vdd vss driver units=2 wiring=92f
xbuf_pg_n0 p_on_n_n0 pg_n0 vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_n0 n_on_n0 ng_n0 vdd vss buffer wn=0.6u wp=0.3u
xdrv_n0 pg_n0 ng_n0 bot_n0 vrefp vrefn vdd vss driver units=1 wiring=51f
xbuf_pg_nt term_p_on_n_n pg_nt vdd vss buffer wn=0.3u wp=1.2u
xbuf_ng_nt term_n_on_n ng_nt vdd vss buffer wn=0.6u wp=0.3u
xdrv_nt pg_nt ng_nt term_n vrefp vrefn vdd vss driver units=1 wiring=50f

* capacitor array
xdac top_p top_n mid_p mid_n
+ bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0
+ term_p term_n vss cdac

* estimated wire loads
cwire_tg_on tg_on vss 10f
cwire_tg_on_b tg_on_b vss 10f
cwire_switch switch_on_n vss 10f
.ends dac_core
