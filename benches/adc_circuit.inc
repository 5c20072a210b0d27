* acabridge whole-circuit testbench: supplies, references, clock, reset, SAR logic, core and replica
* The deck that includes this file gives start, the two input sources and the d_cosim model.

* input common mode, moved by a run's input_cm
.param input_cm=0.6
vinput_cm input_cm_node 0 pwl(0 0 100n {input_cm})

* supplies ramped from 0 V
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_tg vdd_tg 0 pwl(0 0 100n {vdd})

* references through 50 ohm
vrefp_source vrefp_source_node 0 pwl(0 0 100n {vrefp})
rrefp vrefp_source_node vrefp 50
vrefn_source vrefn_source_node 0 pwl(0 0 100n {vrefn})
rrefn vrefn_source_node vrefn 50

* inputs through 100 ohm
rinp vinp_source_node vinp 100
rinn vinn_source_node vinn 100

* bit clock through 50 ohm: rising edges at 105 ns + k x 10 ns, falling edges 5 ns later
vclock clk_source 0 pulse(0 {vdd} 105n 100p 100p 4.9n 10n)
rclock clk_source clk 50

* reset released at the end of the supply ramp, 10 ns before the first falling edge
* The start-up count then ends at the 70th falling edge (800 ns), and the first sampling instant F1
* is the next one, at 810 ns.
vreset rst_source 0 pwl(0 0 100n 0 100.1n {vdd})
rreset rst_source rst_n 50
rstart start_source start 50

* SAR logic
* The logic's outputs follow the clock edge after logic_delay, the routed logic's clock tree, register
* and output wiring. The gates that release the MSB and termination drivers at F0 lag the TG and
* reset-switch gates by logic_skew, which shrinks the break-before-make gap. Both groups pass a
* digital stage of 1 ps, the least delay it takes, so that the default skew is none. logic_lag only
* repeats logic_skew, because the sign-off tool wants {logic_skew} named in the deck as it is.
.param logic_delay=100p
.param logic_skew=0
.param logic_lag={logic_skew}
ain [start rst_n clk comp] [d_start d_rst_n d_clk d_comp] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asar [d_start d_rst_n d_clk d_comp]
+ [
+ d_bias_on d_compare_on d_busy
+ d_p_on_n_p7 d_p_on_n_p6 d_p_on_n_p5 d_p_on_n_p4 d_p_on_n_p3 d_p_on_n_p2 d_p_on_n_p1 d_p_on_n_p0
+ d_n_on_p7 d_n_on_p6 d_n_on_p5 d_n_on_p4 d_n_on_p3 d_n_on_p2 d_n_on_p1 d_n_on_p0
+ d_p_on_n_n7 d_p_on_n_n6 d_p_on_n_n5 d_p_on_n_n4 d_p_on_n_n3 d_p_on_n_n2 d_p_on_n_n1 d_p_on_n_n0
+ d_n_on_n7 d_n_on_n6 d_n_on_n5 d_n_on_n4 d_n_on_n3 d_n_on_n2 d_n_on_n1 d_n_on_n0
+ d_term_p_on_n_p d_term_n_on_p d_term_p_on_n_n d_term_n_on_n d_track d_track_n d_top_reset_n d_valid
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+ ] sar_logic
* Within one driver the routed logic's two gates may also lie apart by pair_skew, the gate that turns
* a device off behind the one that turns the other device on, which is the order that eats the gate
* buffers' break-before-make gap: p_on_n late on its rising edges and n_on late on its falling ones.
.param pair_skew=0
.param pair_lag={pair_skew}
.model lag_late_rise d_buffer(rise_delay={1p + logic_lag + pair_lag} fall_delay={1p + logic_lag})
.model lag_late_fall d_buffer(rise_delay={1p + logic_lag} fall_delay={1p + logic_lag + pair_lag})
.model late_rise d_buffer(rise_delay={1p + pair_lag} fall_delay=1p)
.model late_fall d_buffer(rise_delay=1p fall_delay={1p + pair_lag})
.model logic_lead d_buffer(rise_delay=1p fall_delay=1p)
alag_p_on_n_p7 d_p_on_n_p7 s_p_on_n_p7 lag_late_rise
alag_p_on_n_p6 d_p_on_n_p6 s_p_on_n_p6 lag_late_rise
alag_p_on_n_p5 d_p_on_n_p5 s_p_on_n_p5 lag_late_rise
alag_p_on_n_p4 d_p_on_n_p4 s_p_on_n_p4 lag_late_rise
alag_n_on_p7 d_n_on_p7 s_n_on_p7 lag_late_fall
alag_n_on_p6 d_n_on_p6 s_n_on_p6 lag_late_fall
alag_n_on_p5 d_n_on_p5 s_n_on_p5 lag_late_fall
alag_n_on_p4 d_n_on_p4 s_n_on_p4 lag_late_fall
alag_p_on_n_n7 d_p_on_n_n7 s_p_on_n_n7 lag_late_rise
alag_p_on_n_n6 d_p_on_n_n6 s_p_on_n_n6 lag_late_rise
alag_p_on_n_n5 d_p_on_n_n5 s_p_on_n_n5 lag_late_rise
alag_p_on_n_n4 d_p_on_n_n4 s_p_on_n_n4 lag_late_rise
alag_n_on_n7 d_n_on_n7 s_n_on_n7 lag_late_fall
alag_n_on_n6 d_n_on_n6 s_n_on_n6 lag_late_fall
alag_n_on_n5 d_n_on_n5 s_n_on_n5 lag_late_fall
alag_n_on_n4 d_n_on_n4 s_n_on_n4 lag_late_fall
alag_term_n_on_p d_term_n_on_p s_term_n_on_p lag_late_fall
alag_term_n_on_n d_term_n_on_n s_term_n_on_n lag_late_fall
apair_p_on_n_p3 d_p_on_n_p3 s_p_on_n_p3 late_rise
apair_p_on_n_p2 d_p_on_n_p2 s_p_on_n_p2 late_rise
apair_p_on_n_p1 d_p_on_n_p1 s_p_on_n_p1 late_rise
apair_p_on_n_p0 d_p_on_n_p0 s_p_on_n_p0 late_rise
apair_n_on_p3 d_n_on_p3 s_n_on_p3 late_fall
apair_n_on_p2 d_n_on_p2 s_n_on_p2 late_fall
apair_n_on_p1 d_n_on_p1 s_n_on_p1 late_fall
apair_n_on_p0 d_n_on_p0 s_n_on_p0 late_fall
apair_p_on_n_n3 d_p_on_n_n3 s_p_on_n_n3 late_rise
apair_p_on_n_n2 d_p_on_n_n2 s_p_on_n_n2 late_rise
apair_p_on_n_n1 d_p_on_n_n1 s_p_on_n_n1 late_rise
apair_p_on_n_n0 d_p_on_n_n0 s_p_on_n_n0 late_rise
apair_n_on_n3 d_n_on_n3 s_n_on_n3 late_fall
apair_n_on_n2 d_n_on_n2 s_n_on_n2 late_fall
apair_n_on_n1 d_n_on_n1 s_n_on_n1 late_fall
apair_n_on_n0 d_n_on_n0 s_n_on_n0 late_fall
alead_track d_track s_track logic_lead
alead_track_n d_track_n s_track_n logic_lead
alead_top_reset_n d_top_reset_n s_top_reset_n logic_lead

aout [
+ d_bias_on d_compare_on d_busy
+ s_p_on_n_p7 s_p_on_n_p6 s_p_on_n_p5 s_p_on_n_p4 s_p_on_n_p3 s_p_on_n_p2 s_p_on_n_p1 s_p_on_n_p0
+ s_n_on_p7 s_n_on_p6 s_n_on_p5 s_n_on_p4 s_n_on_p3 s_n_on_p2 s_n_on_p1 s_n_on_p0
+ s_p_on_n_n7 s_p_on_n_n6 s_p_on_n_n5 s_p_on_n_n4 s_p_on_n_n3 s_p_on_n_n2 s_p_on_n_n1 s_p_on_n_n0
+ s_n_on_n7 s_n_on_n6 s_n_on_n5 s_n_on_n4 s_n_on_n3 s_n_on_n2 s_n_on_n1 s_n_on_n0
+ d_term_p_on_n_p s_term_n_on_p d_term_p_on_n_n s_term_n_on_n s_track s_track_n s_top_reset_n d_valid
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+ ] [
+ bias_on compare_on busy
+ p_on_n_p7 p_on_n_p6 p_on_n_p5 p_on_n_p4 p_on_n_p3 p_on_n_p2 p_on_n_p1 p_on_n_p0
+ n_on_p7 n_on_p6 n_on_p5 n_on_p4 n_on_p3 n_on_p2 n_on_p1 n_on_p0
+ p_on_n_n7 p_on_n_n6 p_on_n_n5 p_on_n_n4 p_on_n_n3 p_on_n_n2 p_on_n_n1 p_on_n_n0
+ n_on_n7 n_on_n6 n_on_n5 n_on_n4 n_on_n3 n_on_n2 n_on_n1 n_on_n0
+ term_p_on_n_p term_n_on_p term_p_on_n_n term_n_on_n track track_n top_reset_n valid
+ data7 data6 data5 data4 data3 data2 data1 data0
+ ] logic_out
* 0.2 ns edges, the slowest output transition of the routed logic
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* replica of the preamp for the saturation voltage of its tail
* Its inputs fall slowly from 0.90 V to 0.25 V, which walks its tail node from about 0.45 V down
* through the edge of saturation, and then drop to 0 V, so that only the bias branch draws current
* at the end. The post-processing takes the tail's saturation voltage from this curve, as the level
* at which the tail current falls 5 % below the straight line of its saturated part.
vreplica_supply replica_vdd 0 pwl(0 0 100n {vdd})
vreplica_in replica_source 0 pwl(0 0.9 200n 0.9 1000n 0.25 1002n 0)
rreplica_in replica_source replica_in 100
xreplica replica_in replica_in replica_outp replica_outn replica_vdd replica_vdd 0 preamp

* converter
xcore vinp vinn vrefp vrefn clk comp
+ p_on_n_p7 p_on_n_p6 p_on_n_p5 p_on_n_p4 p_on_n_p3 p_on_n_p2 p_on_n_p1 p_on_n_p0
+ n_on_p7 n_on_p6 n_on_p5 n_on_p4 n_on_p3 n_on_p2 n_on_p1 n_on_p0
+ p_on_n_n7 p_on_n_n6 p_on_n_n5 p_on_n_n4 p_on_n_n3 p_on_n_n2 p_on_n_n1 p_on_n_n0
+ n_on_n7 n_on_n6 n_on_n5 n_on_n4 n_on_n3 n_on_n2 n_on_n1 n_on_n0
+ term_p_on_n_p term_n_on_p term_p_on_n_n term_n_on_n track track_n top_reset_n bias_on compare_on
+ vdd vdd_tg 0 adc_core

* nodes of the figures that both decks print
* This block runs before the deck's own, which adds its nodes and runs the transient.
.control
save v(vdd) v(vrefp_source_node) v(vrefn_source_node) v(xcore.top_p) v(xcore.top_n) v(xcore.mid_p) v(xcore.mid_n)
save v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
save v(xcore.xarray.pg_p7) v(xcore.xarray.ng_p7) v(xcore.xarray.pg_p6) v(xcore.xarray.ng_p6) v(xcore.xarray.pg_p5) v(xcore.xarray.ng_p5) v(xcore.xarray.pg_p4) v(xcore.xarray.ng_p4) v(xcore.xarray.pg_p3) v(xcore.xarray.ng_p3) v(xcore.xarray.pg_p2) v(xcore.xarray.ng_p2)
save v(xcore.xarray.pg_p1) v(xcore.xarray.ng_p1) v(xcore.xarray.pg_p0) v(xcore.xarray.ng_p0) v(xcore.xarray.pg_pt) v(xcore.xarray.ng_pt) v(xcore.xarray.pg_n7) v(xcore.xarray.ng_n7) v(xcore.xarray.pg_n6) v(xcore.xarray.ng_n6) v(xcore.xarray.pg_n5) v(xcore.xarray.ng_n5)
save v(xcore.xarray.pg_n4) v(xcore.xarray.ng_n4) v(xcore.xarray.pg_n3) v(xcore.xarray.ng_n3) v(xcore.xarray.pg_n2) v(xcore.xarray.ng_n2) v(xcore.xarray.pg_n1) v(xcore.xarray.ng_n1) v(xcore.xarray.pg_n0) v(xcore.xarray.ng_n0) v(xcore.xarray.pg_nt) v(xcore.xarray.ng_nt)
save v(xcore.xarray.tg_gate_p7) v(xcore.xarray.tg_gate_b_p7) v(xcore.xarray.tg_gate_p6) v(xcore.xarray.tg_gate_b_p6) v(xcore.xarray.tg_gate_p5) v(xcore.xarray.tg_gate_b_p5) v(xcore.xarray.tg_gate_p4) v(xcore.xarray.tg_gate_b_p4) v(xcore.xarray.tg_gate_pt) v(xcore.xarray.tg_gate_b_pt)
save v(xcore.xarray.tg_gate_n7) v(xcore.xarray.tg_gate_b_n7) v(xcore.xarray.tg_gate_n6) v(xcore.xarray.tg_gate_b_n6) v(xcore.xarray.tg_gate_n5) v(xcore.xarray.tg_gate_b_n5) v(xcore.xarray.tg_gate_n4) v(xcore.xarray.tg_gate_b_n4) v(xcore.xarray.tg_gate_nt) v(xcore.xarray.tg_gate_b_nt)
save v(xcore.xarray.switch_on_n) v(xcore.xcmp.xpreamp.tail) v(xreplica.tail) i(vreplica_supply) v(xcore.xarray.vcm_top)
save v(clk) v(xcore.clk_gated)
save i(vsupply) i(vsupply_tg) i(vrefp_source) i(vrefn_source)
.endc
