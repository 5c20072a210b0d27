* comparator input-referred offset, bisection on the differential input
.include $ROOT/cells/comparator.spice

* inputs at the plate level of a decision: the vcm_top tap (9/16 from vrefn to vrefp) less the shift
* that conversion gives the plates, 0.63 to 0.64 V over the corners in the whole-circuit run
.param conversion_shift=15m
.param vcm={vrefn + 9/16*(vrefp - vrefn) - conversion_shift} vdiff=0

vdd vdd 0 {vdd}

* bit clock through the clock buffer, one decision per trial
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_src clk_in 50
xclkbuf clk_in clk vdd 0 buffer

* inputs
vinp src_p 0 {vcm+vdiff/2}
vinn src_n 0 {vcm-vdiff/2}
rinp src_p inp 100
rinn src_n inn 100

* top plates, 650 fF each
xctopp inp 0 cap_cmim w=20.8u l=20.8u
xctopn inn 0 cap_cmim w=20.8u l=20.8u

xcomp inp inn clk vdd comp comp_n vdd 0 comparator

* estimated wire and flip-flop input
cloadcomp comp 0 5f

.control
save comp vdd

* 12 halvings of +-51.2 mV leave a 0.025 mV interval
set low = -51.2e-3
set high = 51.2e-3
let step = 0
while step < 12
  let middle = ($low + $high) / 2
  alterparam vdiff = $&middle
  reset
  tran 20p 5.9n

  * comp is read just before the falling edge, where the logic samples it
  let level = v(comp)[length(v(comp)) - 1]
  let threshold = v(vdd)[0] / 2
  if level > threshold
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
  let step = step + 1
end

let offset_mv = ($low + $high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
