* comparator decision time, 3.1 mV of each polarity at the comparator's inputs
.include $ROOT/cells/comparator.spice

* Inputs at the level the top plates have at a decision: the vcm_top tap (9/16 from vrefn to vrefp)
* less the shift that conversion gives the plates, 0.63 to 0.64 V over the corners in the
* whole-circuit run. The top plates carry 0.71 to 0.75 of the converter's input (the offset bench's
* attenuation), so 3.1 mV here is about 4.2 mV at the input.
.param conversion_shift=15m
.param vcm={vrefn + 9/16*(vrefp - vrefn) - conversion_shift} vhalf=1.55m

vdd vdd 0 {vdd}

* bit clock through the clock buffer
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk_in 50
xclkbuf clk_in clk vdd 0 buffer

* inputs alternate polarity, rising edges at 5, 15, 25 and 35 ns decide +, -, +, -
vinp src_p 0 pwl(0 {vcm+vhalf} 11n {vcm+vhalf} 11.1n {vcm-vhalf} 21n {vcm-vhalf} 21.1n {vcm+vhalf} 31n {vcm+vhalf} 31.1n {vcm-vhalf})
vinn src_n 0 pwl(0 {vcm-vhalf} 11n {vcm-vhalf} 11.1n {vcm+vhalf} 21n {vcm+vhalf} 21.1n {vcm-vhalf} 31n {vcm-vhalf} 31.1n {vcm+vhalf})
rinp src_p inp 100
rinn src_n inn 100

* 650 fF on each input, somewhat less than the array's top node (790 fF at typical without the
* comparator), which the decision barely feels behind 100 ohm
xctopp inp 0 cap_cmim w=20.8u l=20.8u
xctopn inn 0 cap_cmim w=20.8u l=20.8u

xcomp inp inn clk vdd comp comp_n vdd 0 comparator

* estimated wire and flip-flop input
cloadcomp comp 0 5f

.control
save clk_in comp vdd
tran 5p 40n
let half = v(vdd)[0] / 2

* the third and fourth edges each flip the latch
meas tran edge_pos when v(clk_in)=$&half rise=3
meas tran edge_neg when v(clk_in)=$&half rise=4
meas tran cross_pos when v(comp)=$&half rise=1 td=$&edge_pos
meas tran cross_neg when v(comp)=$&half fall=1 td=$&edge_neg

let decision_pos_ns = (cross_pos - edge_pos) * 1e9
let decision_neg_ns = (cross_neg - edge_neg) * 1e9
echo "decision_pos_ns = $&decision_pos_ns"
echo "decision_neg_ns = $&decision_neg_ns"
.endc
.end
