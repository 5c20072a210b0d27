* ADC offset: the comparator's offset at the top plates and the array's attenuation from the input
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/dac_core.spice

* Top plates at the level of a decision: the vcm_top tap (9/16 from vrefn to vrefp) less the shift
* that conversion gives the plates. The figure comes from the whole-circuit run.
.param conversion_shift=15m
.param vcm={vrefn + 9/16*(vrefp - vrefn) - conversion_shift}
.param input_cm={(vrefp + vrefn)/2}

* The deck runs twice. First the comparator alone is bisected with its inputs driven through 100 ohm,
* then the array is put in for the attenuation. The array's 300 devices would make each of the twelve
* bisection runs take four times as long, so behind the 100 ohm a capacitor of the top node's size
* stands in for the array.
.param with_array=0

vdd vdd 0 {vdd}

* comparator and its bit clock, one decision per trial
.if (with_array == 0)
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
.else
vclk clk_src 0 dc 0
.endif
rclk clk_src clk_in 50
xclkbuf clk_in clk vdd 0 buffer

xcomp top_p top_n clk vdd comp comp_n vdd 0 comparator

* estimated wire and flip-flop input
cloadcomp comp 0 5f

.if (with_array == 0)
* top plates, each the size of the array's top node without the comparator (790 fF at typical)
vtop_p top_p_source 0 dc {vcm}
rtop_p top_p_source top_p 100
vtop_n top_n_source 0 dc {vcm}
rtop_n top_n_source top_n 100
xctopp top_p 0 cap_cmim w=22.8u l=22.8u
xctopn top_n 0 cap_cmim w=22.8u l=22.8u

.else
* references
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 50
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 50

* the array as the converter has it at a decision: reset switches open, so the top plates and mid
* nodes float, and the bottom plates driven, here through the TGs
xarray in_p in_n vrefp vrefn top_p top_n mid_p mid_n
+ pg_in_p7 pg_in_p6 pg_in_p5 pg_in_p4 pg_in_p3 pg_in_p2 pg_in_p1 pg_in_p0
+ ng_in_p7 ng_in_p6 ng_in_p5 ng_in_p4 ng_in_p3 ng_in_p2 ng_in_p1 ng_in_p0
+ pg_in_n7 pg_in_n6 pg_in_n5 pg_in_n4 pg_in_n3 pg_in_n2 pg_in_n1 pg_in_n0
+ ng_in_n7 ng_in_n6 ng_in_n5 ng_in_n4 ng_in_n3 ng_in_n2 ng_in_n1 ng_in_n0
+ pg_in_pt ng_in_pt pg_in_nt ng_in_nt track_in track_n_in reset_in
+ vdd vdd 0 dac_core

* The reset switches are closed for the operating point, which can't be found with the nodes
* floating, and open at 0.2 ns.
vreset reset_logic 0 pwl(0 0 0.2n 0 0.3n {vdd})
rreset reset_logic reset_in 50
vtrack track_logic 0 dc {vdd}
rtrack track_logic track_in 50
vtrack_n track_n_logic 0 dc 0
rtrack_n track_n_logic track_n_in 50

* MSB and termination drivers released, LSB half at its preset (1000 on P, 0111 on N)
vgate_high gate_high 0 dc {vdd}
rpg_p7 gate_high pg_in_p7 50
rng_p7 0 ng_in_p7 50
rpg_p6 gate_high pg_in_p6 50
rng_p6 0 ng_in_p6 50
rpg_p5 gate_high pg_in_p5 50
rng_p5 0 ng_in_p5 50
rpg_p4 gate_high pg_in_p4 50
rng_p4 0 ng_in_p4 50
rpg_pt gate_high pg_in_pt 50
rng_pt 0 ng_in_pt 50
rpg_p3 0 pg_in_p3 50
rng_p3 0 ng_in_p3 50
rpg_p2 gate_high pg_in_p2 50
rng_p2 gate_high ng_in_p2 50
rpg_p1 gate_high pg_in_p1 50
rng_p1 gate_high ng_in_p1 50
rpg_p0 gate_high pg_in_p0 50
rng_p0 gate_high ng_in_p0 50
rpg_n7 gate_high pg_in_n7 50
rng_n7 0 ng_in_n7 50
rpg_n6 gate_high pg_in_n6 50
rng_n6 0 ng_in_n6 50
rpg_n5 gate_high pg_in_n5 50
rng_n5 0 ng_in_n5 50
rpg_n4 gate_high pg_in_n4 50
rng_n4 0 ng_in_n4 50
rpg_nt gate_high pg_in_nt 50
rng_nt 0 ng_in_nt 50
rpg_n3 gate_high pg_in_n3 50
rng_n3 gate_high ng_in_n3 50
rpg_n2 0 pg_in_n2 50
rng_n2 0 ng_in_n2 50
rpg_n1 0 pg_in_n1 50
rng_n1 0 ng_in_n1 50
rpg_n0 0 pg_in_n0 50
rng_n0 0 ng_in_n0 50

* input: a 20 mV differential step at 1 ns, after the plates float
vin_p in_p_source 0 pwl(0 {input_cm} 1n {input_cm} 1.1n {input_cm + 10m})
rin_p in_p_source in_p 100
vin_n in_n_source 0 pwl(0 {input_cm} 1n {input_cm} 1.1n {input_cm - 10m})
rin_n in_n_source in_n 100
.endif

.control
save comp vdd

* The bisection moves the top-plate sources with alter, because each reset of this deck reads the
* array again and costs most of a second.
let plate_level = @vtop_p[dc]

* 12 halvings of +-51.2 mV leave a 0.025 mV interval
set low = -51.2e-3
set high = 51.2e-3
let moved_low = 0
let moved_high = 0
let step = 0
while step < 12
  let middle = ($low + $high) / 2
  let level_p = plate_level + middle / 2
  let level_n = plate_level - middle / 2
  alter vtop_p dc = $&level_p
  alter vtop_n dc = $&level_n
  tran 20p 5.9n

  * comp is read just before the falling edge, where the logic samples it
  let level = v(comp)[length(v(comp)) - 1]
  let threshold = v(vdd)[0] / 2
  if level > threshold
    set high = "$&middle"
    let moved_high = 1
  else
    set low = "$&middle"
    let moved_low = 1
  end
  destroy all
  let step = step + 1
end

* A threshold outside the range leaves one end unmoved, and then no figure is printed.
if moved_low * moved_high > 0
  let comparator_offset_mv = ($low + $high) / 2 * 1e3
  echo "comparator_offset_mv = $&comparator_offset_mv"
else
  echo "the comparator's threshold lies outside the bisection range"
end

* Attenuation from the input to the top plates: their difference before and after the input step.
* The TGs settle within 9 ns at every corner.
alterparam with_array = 1
reset
save top_p top_n
tran 100p 10n
let top_difference = v(top_p) - v(top_n)
meas tran before find top_difference at=0.9n
meas tran after find top_difference at=10n
let attenuation = (after - before) / 20e-3
echo "attenuation = $&attenuation"
.endc
.end
