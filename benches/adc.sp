acabridge whole converter, supply ramp, reset at its end, start-up count and the input set back to back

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

* conversions back to back from the end of the start-up count
vstart start_source 0 pwl(0 0 100n {vdd})

* inputs about the common mode
* Conversion k samples at 810 ns + k x 100 ns, and the next input is applied 20 ns later, after its
* TGs have opened.
vinp_source vinp_source_node input_cm_node pwl(
+ 0 0 100n {input0/2} 830n {input0/2} 831n {input1/2} 930n {input1/2} 931n {input2/2}
+ 1030n {input2/2} 1031n {input3/2} 1130n {input3/2} 1131n {input4/2} 1230n {input4/2} 1231n {input5/2}
+ 1330n {input5/2} 1331n {input6/2} 1430n {input6/2} 1431n {input7/2}
+ )
vinn_source vinn_source_node input_cm_node pwl(
+ 0 0 100n {-input0/2} 830n {-input0/2} 831n {-input1/2} 930n {-input1/2} 931n {-input2/2}
+ 1030n {-input2/2} 1031n {-input3/2} 1130n {-input3/2} 1131n {-input4/2} 1230n {-input4/2} 1231n {-input5/2}
+ 1330n {-input5/2} 1331n {-input6/2} 1430n {-input6/2} 1431n {-input7/2}
+ )

.control
tran 50p 1612n
.endc

.include $ROOT/benches/adc_figures.inc

.control
* mean currents over the eight whole conversions, F1 to F1
meas tran iavg_vdd avg i(vsupply) from=810.05n to=1610.05n
meas tran iavg_tg avg i(vsupply_tg) from=810.05n to=1610.05n
meas tran iavg_vrefp avg i(vrefp_source) from=810.05n to=1610.05n
meas tran iavg_vrefn avg i(vrefn_source) from=810.05n to=1610.05n
* a source's current flows into its + terminal, so the current delivered is its negative
foreach supply vdd tg vrefp vrefn
  let delivered = -iavg_$supply
  echo "iavg_$supply = $&delivered"
end
.endc
.end
