Bias switch lowered the tail current
------------------------------------

The first cut of the preamp's bias switch put a 2 um PMOS in series with the 79 kohm bias
resistor. It is about 1.2 kohm on at every corner (10 to 12 mV at the diode current), and the tail
carried 1.0 to 1.4 % less current than the preamp without the switch. We kept the switch at 2 um,
because a wider one leaks more into the pull-down in standby at 1.32 V, fast, 105 C, and shortened
the resistor from 140 um to 138 um instead. A deck of the two preamps side by side, both inputs at
0.65 V, gave the tail within 0.2 % of its old current at every corner (-0.16 % slow, +0.03 %
typical, +0.20 % fast), and ``comparator_decision`` at 1.08 V, slow, -40 C reads 0.725 ns, against
0.726 ns with the first cut. The preamp with the switch is within 1 % of its final current 4.6 ns after
``bias_on`` rises at the slow corner, against the 35 ns from a registered start to the sampling
instant.

Gated comparator clock pulse too long
-------------------------------------

In the first cut of ``clock_gate`` only a 0.6 um PMOS pulls the NAND output up at the falling clock
edge, against a stacked pair of 0.8 um NMOS at the rising edge. A deck of the gate driving the
comparator's clock buffer and the comparator gave a gated pulse 26 ps longer than the bit clock's
high time at 1.08 V, slow, -40 C (17 ps typical, 12 ps fast). With that PMOS at 1 um the gated pulse
is 3.9 ps shorter at the slow corner, 0.7 ps typical and 2.3 ps fast, and the gate adds 0.11 ns to
the comparator's clock at the slow corner. In the whole circuit (``adc``, first decision of the
input set) the gated pulse is 3.7 ps short at the slow corner, 0.5 ps at typical and 2.2 ps at the
fast corner.

Common-mode taps slower than the start-up count
-----------------------------------------------

The start-up count of 50 periods was sized for a tap time constant of about 65 ns, from 16 kohm into
the top tap's 1 pF and both top plates. The two taps are tied by one 4 kohm segment, so they settle
together, with the mid tap's 1 pF and both mid nodes added. The ``adc`` run prints the slowest time
constant of vcm_top from its levels at 400, 450 and 500 ns, during the count (``vcm_tau_ns``):
95.7 ns at 1.08 V, slow, -40 C and 75.4 ns at typical. From the release of the reset to the first
sampling instant the count gives 510 ns, which is 5.3 time constants at the slow corner, not the
seven of the budget.

For the crossings we ran a short deck of the converter core alone (the extracted array, the rest
schematic), held in its tracking state from the supply ramp on, with the same three-level figure.
It reads 95.7 ns at the slow corner, like the ``adc`` run, 91.2 ns at 1.08 V, slow, 105 C, 90.6 ns
with fast devices and worst-case passives, 75.3 ns at typical and 62.8 ns at the fast corner. The
slowest case is 1.32 V, slow, -40 C, where the reset switches conduct least and the approach is not
quite exponential (159 ns from its levels at 400 to 500 ns, 102 ns from 550 to 650 ns). There vcm_top is
1.2 mV short of its final level at 600 ns, against 0.8 mV at 1.08 V.

Seven time constants at the slow corner need about 67 periods, and the count's six bits stop at 63,
so the count is left at 50 here. At the first sampling instant vcm_top is still about 1 mV low. The
plates share that shift, and the first conversion after the reset returns its ideal code at every
corner.

Tail current at the sampling instant follows the plate level
------------------------------------------------------------

The preamp's tail current at the sampling instant moves with the top plates' common mode, because
the tail's output conductance gives about 1.1 % for every 10 mV of its drain level. In the
``adc_extracted`` run at typical the tail carries 61.68 uA at the first sampling instant after the
start-up count and 60.92 uA at the eighth, whose taps have not yet recovered from seven resets, so a
single final current would have read 1.2 % where the bias had settled long before. The row takes
the final current at each sampling instant from the replica preamp, whose bias is on throughout, at
the same tail node voltage. The worst instant at typical then reads 0.09 %.
