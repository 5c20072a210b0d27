acabridge whole converter, supply ramp, reset and the input set, one conversion each

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/dac_core.spice
.include $ROOT/cells/adc_core.spice

* input set, differential, in volts
.param input0=-0.778125
.param input1=-0.103125
.param input2=-0.096875
.param input3=-0.003125
.param input4=0.003125
.param input5=0.096875
.param input6=0.103125
.param input7=0.778125
.param input_cm={(vrefp+vrefn)/2}

* supplies ramped from 0 V
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_tg vdd_tg 0 pwl(0 0 100n {vdd})

* references through 50 ohm
vrefp_source vrefp_source_node 0 pwl(0 0 100n {vrefp})
rrefp vrefp_source_node vrefp 50
vrefn_source vrefn_source_node 0 pwl(0 0 100n {vrefn})
rrefn vrefn_source_node vrefn 50

* inputs through 100 ohm
* Conversion k samples at 205 ns + k x 100 ns, and the next input is applied 20 ns later,
* after its TGs have opened.
vinp_source vinp_source_node 0 pwl(
+ 0 0 100n {input_cm+input0/2} 225n {input_cm+input0/2} 226n {input_cm+input1/2}
+ 325n {input_cm+input1/2} 326n {input_cm+input2/2} 425n {input_cm+input2/2} 426n {input_cm+input3/2}
+ 525n {input_cm+input3/2} 526n {input_cm+input4/2} 625n {input_cm+input4/2} 626n {input_cm+input5/2}
+ 725n {input_cm+input5/2} 726n {input_cm+input6/2} 825n {input_cm+input6/2} 826n {input_cm+input7/2}
+ )
rinp vinp_source_node vinp 100
vinn_source vinn_source_node 0 pwl(
+ 0 0 100n {input_cm-input0/2} 225n {input_cm-input0/2} 226n {input_cm-input1/2}
+ 325n {input_cm-input1/2} 326n {input_cm-input2/2} 425n {input_cm-input2/2} 426n {input_cm-input3/2}
+ 525n {input_cm-input3/2} 526n {input_cm-input4/2} 625n {input_cm-input4/2} 626n {input_cm-input5/2}
+ 725n {input_cm-input5/2} 726n {input_cm-input6/2} 825n {input_cm-input6/2} 826n {input_cm-input7/2}
+ )
rinn vinn_source_node vinn 100

* bit clock through 50 ohm: rising edges at 200 ns + k x 10 ns, falling edges 5 ns later
vclock clk_source 0 pulse(0 {vdd} 200n 100p 100p 4.9n 10n)
rclock clk_source clk 50

* reset released between a rising and a falling edge, so the next falling edge is F1
vreset rst_source 0 pwl(0 0 202n 0 202.1n {vdd})
rreset rst_source rst_n 50

* conversions back to back
vstart start_source 0 pwl(0 0 100n {vdd})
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
.model sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay={logic_delay})
.model logic_lag d_buffer(rise_delay={1p + logic_lag} fall_delay={1p + logic_lag})
.model logic_lead d_buffer(rise_delay=1p fall_delay=1p)
alag_p_on_n_p7 d_p_on_n_p7 s_p_on_n_p7 logic_lag
alag_p_on_n_p6 d_p_on_n_p6 s_p_on_n_p6 logic_lag
alag_p_on_n_p5 d_p_on_n_p5 s_p_on_n_p5 logic_lag
alag_p_on_n_p4 d_p_on_n_p4 s_p_on_n_p4 logic_lag
alag_n_on_p7 d_n_on_p7 s_n_on_p7 logic_lag
alag_n_on_p6 d_n_on_p6 s_n_on_p6 logic_lag
alag_n_on_p5 d_n_on_p5 s_n_on_p5 logic_lag
alag_n_on_p4 d_n_on_p4 s_n_on_p4 logic_lag
alag_p_on_n_n7 d_p_on_n_n7 s_p_on_n_n7 logic_lag
alag_p_on_n_n6 d_p_on_n_n6 s_p_on_n_n6 logic_lag
alag_p_on_n_n5 d_p_on_n_n5 s_p_on_n_n5 logic_lag
alag_p_on_n_n4 d_p_on_n_n4 s_p_on_n_n4 logic_lag
alag_n_on_n7 d_n_on_n7 s_n_on_n7 logic_lag
alag_n_on_n6 d_n_on_n6 s_n_on_n6 logic_lag
alag_n_on_n5 d_n_on_n5 s_n_on_n5 logic_lag
alag_n_on_n4 d_n_on_n4 s_n_on_n4 logic_lag
alag_term_n_on_p d_term_n_on_p s_term_n_on_p logic_lag
alag_term_n_on_n d_term_n_on_n s_term_n_on_n logic_lag
alead_track d_track s_track logic_lead
alead_track_n d_track_n s_track_n logic_lead
alead_top_reset_n d_top_reset_n s_top_reset_n logic_lead
aout [
+ d_bias_on d_compare_on d_busy
+ s_p_on_n_p7 s_p_on_n_p6 s_p_on_n_p5 s_p_on_n_p4 d_p_on_n_p3 d_p_on_n_p2 d_p_on_n_p1 d_p_on_n_p0
+ s_n_on_p7 s_n_on_p6 s_n_on_p5 s_n_on_p4 d_n_on_p3 d_n_on_p2 d_n_on_p1 d_n_on_p0
+ s_p_on_n_n7 s_p_on_n_n6 s_p_on_n_n5 s_p_on_n_n4 d_p_on_n_n3 d_p_on_n_n2 d_p_on_n_n1 d_p_on_n_n0
+ s_n_on_n7 s_n_on_n6 s_n_on_n5 s_n_on_n4 d_n_on_n3 d_n_on_n2 d_n_on_n1 d_n_on_n0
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
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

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

.control
save v(vdd) v(vrefp_source_node) v(vrefn_source_node) v(xcore.top_p) v(xcore.top_n) v(xcore.mid_p) v(xcore.mid_n)
save v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
save v(xcore.xarray.pg_p7) v(xcore.xarray.ng_p7) v(xcore.xarray.pg_p6) v(xcore.xarray.ng_p6) v(xcore.xarray.pg_p5) v(xcore.xarray.ng_p5) v(xcore.xarray.pg_p4) v(xcore.xarray.ng_p4) v(xcore.xarray.pg_p3) v(xcore.xarray.ng_p3) v(xcore.xarray.pg_p2) v(xcore.xarray.ng_p2)
save v(xcore.xarray.pg_p1) v(xcore.xarray.ng_p1) v(xcore.xarray.pg_p0) v(xcore.xarray.ng_p0) v(xcore.xarray.pg_pt) v(xcore.xarray.ng_pt) v(xcore.xarray.pg_n7) v(xcore.xarray.ng_n7) v(xcore.xarray.pg_n6) v(xcore.xarray.ng_n6) v(xcore.xarray.pg_n5) v(xcore.xarray.ng_n5)
save v(xcore.xarray.pg_n4) v(xcore.xarray.ng_n4) v(xcore.xarray.pg_n3) v(xcore.xarray.ng_n3) v(xcore.xarray.pg_n2) v(xcore.xarray.ng_n2) v(xcore.xarray.pg_n1) v(xcore.xarray.ng_n1) v(xcore.xarray.pg_n0) v(xcore.xarray.ng_n0) v(xcore.xarray.pg_nt) v(xcore.xarray.ng_nt)
save v(xcore.xarray.tg_gate_p7) v(xcore.xarray.tg_gate_b_p7) v(xcore.xarray.tg_gate_p6) v(xcore.xarray.tg_gate_b_p6) v(xcore.xarray.tg_gate_p5) v(xcore.xarray.tg_gate_b_p5) v(xcore.xarray.tg_gate_p4) v(xcore.xarray.tg_gate_b_p4) v(xcore.xarray.tg_gate_pt) v(xcore.xarray.tg_gate_b_pt)
save v(xcore.xarray.tg_gate_n7) v(xcore.xarray.tg_gate_b_n7) v(xcore.xarray.tg_gate_n6) v(xcore.xarray.tg_gate_b_n6) v(xcore.xarray.tg_gate_n5) v(xcore.xarray.tg_gate_b_n5) v(xcore.xarray.tg_gate_n4) v(xcore.xarray.tg_gate_b_n4) v(xcore.xarray.tg_gate_nt) v(xcore.xarray.tg_gate_b_nt)
save v(xcore.xarray.switch_on_n) v(xcore.xcmp.xpreamp.tail) v(xreplica.tail) i(vreplica_supply)
save i(vsupply) i(vsupply_tg) i(vrefp_source) i(vrefn_source)
tran 50p 1010n

* levels
let level_vdd = vecmax(v(vdd))
let level_vrefp = vecmax(v(vrefp_source_node))
let level_vrefn = vecmax(v(vrefn_source_node))
echo "level_vdd = $&level_vdd"
echo "level_vrefp = $&level_vrefp"
echo "level_vrefn = $&level_vrefn"
let vth = level_vdd/2

* raw codes, 5 ns after the F0 that ends each conversion
foreach conversion 0 1 2 3 4 5 6 7
  let sample = 300.05e-9 + $conversion*100e-9
  let code = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(data$bit) at=$&sample
    let code = code + 2^$bit*(level gt vth)
  end
  echo "code_$conversion = $&code"
end

* settled top plates, their common mode and the preamp tail 0.2 ns before each decision edge R3 .. R0'
let top = v(xcore.top_p) - v(xcore.top_n)
let plate = (v(xcore.top_p) + v(xcore.top_n))/2
* numbered conversion x 8 + step, since a control loop can't join two numbers into one name
foreach sample_index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let sample = 219.8e-9 + floor($sample_index/8)*100e-9 + ($sample_index - 8*floor($sample_index/8))*10e-9
  meas tran settled find top at=$&sample
  echo "vtop_$sample_index = $&settled"
  meas tran plate_level find plate at=$&sample
  echo "vplate_$sample_index = $&plate_level"
  meas tran tail_level find v(xcore.xcmp.xpreamp.tail) at=$&sample
  echo "vtail_$sample_index = $&tail_level"
end

* replica tail curve, every 20 ns of the input ramp, and the bias branch alone at the end
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let sample = 200e-9 + $point*20e-9
  meas tran replica_level find v(xreplica.tail) at=$&sample
  meas tran replica_current find i(vreplica_supply) at=$&sample
  let delivered = -replica_current
  echo "replica_tail_v_$point = $&replica_level"
  echo "replica_supply_a_$point = $&delivered"
end
meas tran replica_bias find i(vreplica_supply) at=1008n
let delivered = -replica_bias
echo "replica_bias_a = $&delivered"

* mean currents over the eight whole conversions, F1 to F1
meas tran iavg_vdd avg i(vsupply) from=205.05n to=1005.05n
meas tran iavg_tg avg i(vsupply_tg) from=205.05n to=1005.05n
meas tran iavg_vrefp avg i(vrefp_source) from=205.05n to=1005.05n
meas tran iavg_vrefn avg i(vrefn_source) from=205.05n to=1005.05n
* a source's current flows into its + terminal, so the current delivered is its negative
foreach supply vdd tg vrefp vrefn
  let delivered = -iavg_$supply
  echo "iavg_$supply = $&delivered"
end

* largest top and mid node voltages from the first sampling instant on, turn-off steps included
foreach node top_p top_n mid_p mid_n
  meas tran node_peak max v(xcore.$node) from=205n to=1005n
  echo "peak_$node = $&node_peak"
end

* driver gates: no driver may have its PMOS and NMOS on together
let short = 0*time
foreach driver p7 p6 p5 p4 p3 p2 p1 p0 pt n7 n6 n5 n4 n3 n2 n1 n0 nt
  let short = short + ((v(xcore.xarray.pg_$driver) lt vth) and (v(xcore.xarray.ng_$driver) gt vth))
end
let short = short gt 0
meas tran short_time integ short from=150n to=1010n
let driver_overlap_ns = short_time*1e9
echo "driver_overlap_ns = $&driver_overlap_ns"

* MSB and termination drivers released whenever a TG or a reset switch conducts
let released = 1 + 0*time
foreach driver p7 p6 p5 p4 pt n7 n6 n5 n4 nt
  let released = released * ((v(xcore.xarray.pg_$driver) gt vth) and (v(xcore.xarray.ng_$driver) lt vth))
end
let closed = v(xcore.xarray.switch_on_n) lt vth
foreach switch p7 p6 p5 p4 pt n7 n6 n5 n4 nt
  let closed = closed or (v(xcore.xarray.tg_gate_$switch) gt vth) or (v(xcore.xarray.tg_gate_b_$switch) lt vth)
end
let clash = closed and (released lt 0.5)
meas tran clash_time integ clash from=150n to=1010n
let drive_while_tracking_ns = clash_time*1e9
echo "drive_while_tracking_ns = $&drive_while_tracking_ns"

* break-before-make at each F0: last release to first TG or switch closing
foreach conversion 0 1 2 3 4 5 6 7
  let window = 293e-9 + $conversion*100e-9
  meas tran release_time when released=0.5 rise=1 from=$&window
  meas tran close_time when closed=0.5 rise=1 from=$&window
  let gap = (close_time - release_time)*1e9
  echo "gap_ns_$conversion = $&gap"
end
.endc
.end
