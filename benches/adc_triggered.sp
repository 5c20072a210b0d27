acabridge whole converter, the input set back to back, then standby, a single start and back to back again

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/dac_core.spice
.include $ROOT/cells/adc_core.spice
.include $ROOT/benches/adc_circuit.inc
.model sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay={logic_delay})

* input set, differential, in volts
.param input0=-0.778125
.param input1=-0.103125
.param input2=-0.096875
.param input3=-0.003125
.param input4=0.003125
.param input5=0.096875
.param input6=0.103125
.param input7=0.778125

* start
* Held high through the eight conversions of the input set, low before the rising edge ahead of
* their last F0 (1600 ns), so the converter stands by from there. A single high rising edge at
* 1905 ns gives conversion 8 (F1 at 1940 ns, data at 2030 ns), after which it stands by again, and
* start held high from 2031 ns gives conversions 9 and 10 (F1 at 2070 ns and 2170 ns).
vstart start_source 0 pwl(0 0 100n {vdd} 1591n {vdd} 1591.1n 0 1901n 0 1901.1n {vdd} 1909n {vdd} 1909.1n 0
+ 2031n 0 2031.1n {vdd})

* inputs about the common mode
* Each input is applied 20 ns after the F1 of the conversion before it. Conversion 8 takes input4,
* conversion 9 input3 and conversion 10 input7.
vinp_source vinp_source_node input_cm_node pwl(
+ 0 0 100n {input0/2} 830n {input0/2} 831n {input1/2} 930n {input1/2} 931n {input2/2}
+ 1030n {input2/2} 1031n {input3/2} 1130n {input3/2} 1131n {input4/2} 1230n {input4/2} 1231n {input5/2}
+ 1330n {input5/2} 1331n {input6/2} 1430n {input6/2} 1431n {input7/2} 1530n {input7/2} 1531n {input4/2}
+ 1960n {input4/2} 1961n {input3/2} 2090n {input3/2} 2091n {input7/2}
+ )
vinn_source vinn_source_node input_cm_node pwl(
+ 0 0 100n {-input0/2} 830n {-input0/2} 831n {-input1/2} 930n {-input1/2} 931n {-input2/2}
+ 1030n {-input2/2} 1031n {-input3/2} 1130n {-input3/2} 1131n {-input4/2} 1230n {-input4/2} 1231n {-input5/2}
+ 1330n {-input5/2} 1331n {-input6/2} 1430n {-input6/2} 1431n {-input7/2} 1530n {-input7/2} 1531n {-input4/2}
+ 1960n {-input4/2} 1961n {-input3/2} 2090n {-input3/2} 2091n {-input7/2}
+ )

.control
save v(valid) v(vinp_source_node) v(vinn_source_node)
save @n.xcore.xcmp.xpreamp.xntail.nsg13_lv_nmos[ids] @n.xreplica.xntail.nsg13_lv_nmos[ids]
tran 50p 2266n
.endc

.include $ROOT/benches/adc_figures.inc

.control
* sampling instants F1 of conversions 8 to 10
let first = 1940.05e-9
let second = 2070.05e-9
let third = 2170.05e-9
let conversions = 11
echo "conversions = $&conversions"

* raw codes, 5 ns after the F0 that ends each conversion
foreach conversion 8 9 10
  let sample = first + 95e-9 + ($conversion gt 8)*(second - first) + ($conversion gt 9)*(third - second)
  let code = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(data$bit) at=$&sample
    let code = code + 2^$bit*(level gt vth)
  end
  echo "code_$conversion = $&code"
end

* at each F1: the input applied, the tail current and the tail node
* The tail current is the drain current of the preamp's xntail device, so a renamed or drawn tail
* needs its new name here and in the save above.
let applied_input = v(vinp_source_node) - v(vinn_source_node)
foreach conversion 0 1 2 3 4 5 6 7 8 9 10
  let sample = 810.05e-9 + $conversion*100e-9
  if $conversion ge 8
    let sample = first + ($conversion gt 8)*(second - first) + ($conversion gt 9)*(third - second)
  end
  meas tran applied find applied_input at=$&sample
  let applied_mv = applied*1e3
  echo "input_mv_$conversion = $&applied_mv"
  meas tran tail_current find @n.xcore.xcmp.xpreamp.xntail.nsg13_lv_nmos[ids] at=$&sample
  echo "tail_f1_a_$conversion = $&tail_current"
  meas tran tail_node find v(xcore.xcmp.xpreamp.tail) at=$&sample
  echo "tail_f1_v_$conversion = $&tail_node"

  * valid when its code is read
  let sample = sample + 95e-9
  meas tran valid_level find v(valid) at=$&sample
  let valid_high = valid_level gt vth
  echo "valid_high_$conversion = $&valid_high"
end

* every valid pulse of the run
let high = v(valid) gt vth
let points = length(high)
let rises = high[1,points-1] gt high[0,points-2]
let valid_pulses = floor(mean(rises)*length(rises) + 0.5)
echo "valid_pulses = $&valid_pulses"

* the replica's tail current along its curve, the tail's final current at each level
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let sample = 200e-9 + $point*20e-9
  meas tran replica_tail find @n.xreplica.xntail.nsg13_lv_nmos[ids] at=$&sample
  echo "replica_tail_a_$point = $&replica_tail"
end

* break-before-make at the F0s that end conversions 8 to 10
foreach conversion 8 9 10
  let window = first + 88e-9 + ($conversion gt 8)*(second - first) + ($conversion gt 9)*(third - second)
  meas tran release_time when released=0.5 rise=1 from=$&window
  meas tran close_time when closed=0.5 rise=1 from=$&window
  let gap = (close_time - release_time)*1e9
  echo "gap_ns_$conversion = $&gap"
end

* mean currents over the last 100 ns of the standby, before start rises at 1901 ns
meas tran standby_vdd avg i(vsupply) from=1800n to=1900n
meas tran standby_tg avg i(vsupply_tg) from=1800n to=1900n
meas tran standby_vrefp avg i(vrefp_source) from=1800n to=1900n
meas tran standby_vrefn avg i(vrefn_source) from=1800n to=1900n
foreach supply vdd tg vrefp vrefn
  let delivered = -standby_$supply
  echo "standby_$supply = $&delivered"
end

* mean currents over the single triggered conversion, from the rising edge that registers start to
* 5 ns after its F0, for the energy of one conversion above the standby
meas tran triggered_vdd avg i(vsupply) from=1905n to=2035n
meas tran triggered_tg avg i(vsupply_tg) from=1905n to=2035n
meas tran triggered_vrefp avg i(vrefp_source) from=1905n to=2035n
meas tran triggered_vrefn avg i(vrefn_source) from=1905n to=2035n
let triggered_window_ns = 130
echo "triggered_window_ns = $&triggered_window_ns"
foreach supply vdd tg vrefp vrefn
  let delivered = -triggered_$supply
  echo "triggered_$supply = $&delivered"
end

* comparator clock pulses from the F0 that starts the standby to the F1 after the wake
let gated = v(xcore.clk_gated) gt vth
let gated_rises = (gated[1,points-1] gt gated[0,points-2]) and (time[1,points-1] gt 1601e-9) and (time[1,points-1] lt 1940e-9)
let standby_clock_pulses = floor(mean(gated_rises)*length(gated_rises) + 0.5)
echo "standby_clock_pulses = $&standby_clock_pulses"
.endc
.end
