acabridge StrongARM weighting of its input over a decision, for the noise estimate

* the preamp's output level, from the noise deck
.param latch_level=0.9

vdd vdd 0 {vdd}

* bit clock through the clock buffer
vclock clock_source 0 pulse(0 {vdd} 0.5n 100p 100p 4.9n 10n)
rclock clock_source clock_in 50
xclock_buffer clock_in clock vdd 0 buffer

* Inputs 0.5 mV apart, as near a threshold, driven through 100 ohm rather than the preamp's loads so
* that an 8 ps pulse reaches the gates as it is. The pulse source in series is off until a tile runs.
vinp base_p 0 dc {latch_level + 0.25m}
vpulse pulse_p base_p pulse(0 0 1 1p 1p 7p 10)
rinp pulse_p inp 100
vinn base_n 0 dc {latch_level - 0.25m}
rinn base_n inn 100

xlatch inp inn clock outp outn vdd 0 strongarm
xsr outn outp q q_n vdd 0 sr_latch

* estimated wire loads, as in the comparator
cwireoutp outp 0 2f
cwireoutn outn 0 2f

.control
* The output difference is read where it reaches 10 mV, early in the regeneration. An input step of
* +-0.025 mV gives the weight of the whole decision, and +-0.2 mV pulses of 8 ps on one input at each
* of 20 tiles from the clock edge give the weight of each tile. Each weight is the difference of a
* pair of runs with the same breakpoints, because one run against the undisturbed one was off by up
* to a quarter at 1.08 V, fast, where the output rises steeply. The input pair's gm at each tile
* comes from the undisturbed run, by device name, which holds while the StrongARM is a schematic.
* The tiles cover the integration phase at every corner (about 40 ps to 110 ps after the edge at the
* slow corner).
let level_p = @vinp[dc]
let level_n = @vinn[dc]
let up_p = level_p + 0.025e-3
let up_n = level_n - 0.025e-3
let down_p = level_p - 0.025e-3
let down_n = level_n + 0.025e-3
set level_p = "$&level_p"
set level_n = "$&level_n"
set up_p = "$&up_p"
set up_n = "$&up_n"
set down_p = "$&down_p"
set down_n = "$&down_n"

save outp outn clock vdd @n.xlatch.xninp.nsg13_lv_nmos[gm] @n.xlatch.xninn.nsg13_lv_nmos[gm]
tran 1p 2n
let difference = v(outp) - v(outn)
let half = v(vdd)[0] / 2
let pair_gm = (@n.xlatch.xninp.nsg13_lv_nmos[gm] + @n.xlatch.xninn.nsg13_lv_nmos[gm]) / 2
meas tran clock_edge when v(clock)=$&half rise=1
meas tran read_time when difference=10e-3 rise=1
set edge = "$&clock_edge"
set read = "$&read_time"
let stop = read_time + 20e-12
set stop_time = "$&stop"
foreach tile 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let middle = $edge + $tile*8e-12 + 4e-12
  meas tran pair_gm_$tile find pair_gm at=$&middle
end
destroy all

alter vinp dc = $up_p
alter vinn dc = $up_n
tran 1p $stop_time
let difference = v(outp) - v(outn)
meas tran raised find difference at=$read
set raised_difference = "$&raised"
destroy all
alter vinp dc = $down_p
alter vinn dc = $down_n
tran 1p $stop_time
let difference = v(outp) - v(outn)
meas tran lowered find difference at=$read
let step_weight = ($raised_difference - lowered) / 0.1e-3
print step_weight
destroy all
alter vinp dc = $level_p
alter vinn dc = $level_n

foreach tile 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let start = $edge + $tile*8e-12
  alter @vpulse[pulse] = [ 0 0.2e-3 $&start 1p 1p 7p 10 ]
  tran 1p $stop_time
  let difference = v(outp) - v(outn)
  meas tran raised find difference at=$read
  set raised_difference = "$&raised"
  destroy all
  alter @vpulse[pulse] = [ 0 -0.2e-3 $&start 1p 1p 7p 10 ]
  tran 1p $stop_time
  let difference = v(outp) - v(outn)
  meas tran lowered find difference at=$read
  let tile_weight_$tile = ($raised_difference - lowered) / (0.4e-3 * 8e-12)
  print tile_weight_$tile
  destroy all
end
let tile_s = 8e-12
print tile_s
.endc
.end
