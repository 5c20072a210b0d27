* comparator: preamp, StrongARM and SR latch
.subckt comparator inp inn clk bias_on comp comp_n vdd vss
xpreamp inp inn preoutp preoutn bias_on vdd vss preamp
xstrongarm preoutp preoutn clk latchp latchn vdd vss strongarm

* the StrongARM's outn falls when inp is higher, so it sets comp
xsrlatch latchn latchp comp comp_n vdd vss sr_latch

* estimated wire loads
cwirepreoutp preoutp vss 2f
cwirepreoutn preoutn vss 2f
cwirelatchp latchp vss 2f
cwirelatchn latchn vss 2f
cwireclk clk vss 3f
.ends comparator
