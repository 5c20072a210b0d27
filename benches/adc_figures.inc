* acabridge whole-circuit figures of the eight continuous conversions, after the deck's transient
* Conversion k samples at F1 = 810 ns + k x 100 ns, decides at R3 to R0' (F1 + 15 ns to F1 + 85 ns)
* and updates data and valid at the F0 that ends it (F1 + 90 ns).
.control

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
  let sample = 905.05e-9 + $conversion*100e-9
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
  let sample = 824.8e-9 + floor($sample_index/8)*100e-9 + ($sample_index - 8*floor($sample_index/8))*10e-9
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

* largest top and mid node voltages from the first sampling instant to the end of the run
foreach node top_p top_n mid_p mid_n
  meas tran node_peak max v(xcore.$node) from=810n
  echo "peak_$node = $&node_peak"
end

* driver gates: no driver may have its PMOS and NMOS on together
* Both checks run from 1 ns after the supply ramp to the end, start-up count and standby included.
let short = 0*time
foreach driver p7 p6 p5 p4 p3 p2 p1 p0 pt n7 n6 n5 n4 n3 n2 n1 n0 nt
  let short = short + ((v(xcore.xarray.pg_$driver) lt vth) and (v(xcore.xarray.ng_$driver) gt vth))
end
let short = short gt 0
meas tran short_time integ short from=101n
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
meas tran clash_time integ clash from=101n
let drive_while_tracking_ns = clash_time*1e9
echo "drive_while_tracking_ns = $&drive_while_tracking_ns"

* break-before-make at the F0 that ends each conversion: last release to first TG or switch closing
foreach conversion 0 1 2 3 4 5 6 7
  let window = 898e-9 + $conversion*100e-9
  meas tran release_time when released=0.5 rise=1 from=$&window
  meas tran close_time when closed=0.5 rise=1 from=$&window
  let gap = (close_time - release_time)*1e9
  echo "gap_ns_$conversion = $&gap"
end

* common-mode tap time constant after the supply ramp, from three levels 50 ns apart
* The taps settle quietly during the start-up count, and the ratio of two successive changes gives
* the slowest time constant without the final level. Where the top tap has stopped moving by 400 ns
* (fast corner) the ratio is lost in the solver's tolerance, and nothing is printed.
meas tran tap_first find v(xcore.xarray.vcm_top) at=400n
meas tran tap_second find v(xcore.xarray.vcm_top) at=450n
meas tran tap_third find v(xcore.xarray.vcm_top) at=500n
let tap_ratio = (tap_second - tap_first)/(tap_third - tap_second)
if tap_ratio gt 1.1
  let vcm_tau_ns = 50/ln(tap_ratio)
  echo "vcm_tau_ns = $&vcm_tau_ns"
end

* high time of a gated comparator clock pulse against the bit clock's, at R3 of the first conversion
meas tran clock_rise when v(clk)=$&vth rise=1 from=824n
meas tran clock_fall when v(clk)=$&vth fall=1 from=824n
meas tran gated_rise when v(xcore.clk_gated)=$&vth rise=1 from=824n
meas tran gated_fall when v(xcore.clk_gated)=$&vth fall=1 from=824n
let gated_high_error_ps = ((gated_fall - gated_rise) - (clock_fall - clock_rise))*1e12
echo "gated_high_error_ps = $&gated_high_error_ps"
.endc
