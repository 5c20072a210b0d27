acabridge comparator input noise estimate, for the behavioural model

.include $ROOT/cells/comparator.spice

* KLU gives wrong .noise results, so this deck takes the sparse solver.
.options sparse

* inputs at the plate level of a decision, as in the comparator benches
.param conversion_shift=15m
.param vcm={vrefn + 9/16*(vrefp - vrefn) - conversion_shift}

vdd vdd 0 {vdd}

* clock low: the StrongARM precharges and loads the preamp with its input pair
vclk clk 0 dc 0

vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}

xcomp inp inn clk vdd comp comp_n vdd 0 comparator
cloadcomp comp 0 5f

.control
noise v(xcomp.preoutp, xcomp.preoutn) vinp dec 20 1k 100G 1

* The preamp's share is its output noise over its whole band, referred to the input by its
* low-frequency gain. The StrongARM's share comes from its own deck, at the output level printed here.
setplot noise1
let preamp_gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let preamp_gain = noise1.preamp_gain
let preamp_noise_mv_estimate = onoise_total/preamp_gain*1e3
print preamp_gain onoise_total preamp_noise_mv_estimate

* every source's share of the output noise, for the load resistor check
print all

op
let preamp_output_v = v(xcomp.preoutp)
print preamp_output_v
.endc
.end
