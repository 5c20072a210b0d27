Design notes
============

Each entry is a failure met while the converter was built, with its cause and the fix. The entries
from "Bias switch lowered the tail current" on were met while the triggered mode, the logic's power
and the repairs of the signed-off design's review went in. Figures come from the schematic (cells
with estimated wire loads, and the extracted array once it was drawn) unless an entry says
otherwise.

Logic outputs above bit 31 came back wrong
------------------------------------------

The first cosim wrapper carried the 48 logic outputs in one vector. In ngspice the P-side driver gates
came back as copies of bits 15 to 0. The d_cosim Verilator shim reads output bit i as ``1 << i`` on an
``int``, which wraps from bit 31 up. The wrapper now has two 24-bit output vectors. Verilator orders
ports by storage width and keeps declaration order within a width, so the deck still lists one run of
48 nodes.

Reset state arrived only at the first clock edge
------------------------------------------------

Verilator starts every flop at 0 and sees no reset edge when ``rst_n`` is low from time zero, so the
switch gates sat at 0 (every driver on vrefp, TGs and reset switches on) until the first falling edge.
The library is built with ``--x-initial-edge``, which gives the reset state from the start. d_cosim
still holds every output at 0 for about 0.15 ns, while the supply is still at 0 V.

Verilator options were taken by ngspice
---------------------------------------

``ngspice vlnggen -Wno-fatal`` was read by ngspice as its own options, and Verilator never got the
flag. The Makefile now puts every Verilator option after ``--``.

Preamp gain under budget at the slow corner
-------------------------------------------

With 30 um rppd loads the preamp gave 3.86 V/V at 1.08 V, slow, -40 C, under the 4 V/V budget,
because the resistor-fed bias gives the tail only 56 uA there. The loads were lengthened to 40 um,
which gives 5.66 V/V and 655 MHz.

Comparator offset close to the stretch limit
--------------------------------------------

The first cut (12 um preamp pair, 4 um StrongARM pair) had offset sigma of 3.2 to 3.7 mV over the
corners. Turning mismatch off group by group showed the preamp pair and the StrongARM pair as the two
largest shares. A 24 um preamp pair and an 8 um StrongARM pair bring it to 2.2 to 2.9 mV. A longer
StrongARM pair only moved the offset to the latch devices, and longer loads lowered the StrongARM
input common mode and made it worse.

SR latch threshold near the losing StrongARM output
---------------------------------------------------

With equal inverters in front of the SR latch, their threshold at the slow corner was 0.53 V, and the
losing StrongARM output dips to 0.54 V for a 25 uV input, so the wrong side's set signal rose to
0.08 V. A 0.5 um PMOS in those inverters moves the threshold to 0.51 V and the glitch to 0.03 V, at
0.04 ns of decision time.

Offset bisection stuck at its range end
---------------------------------------

The first offset deck compared ``v(comp)[...] > v(vdd)[0] / 2`` in one ``let``. ngspice read it as a
scaled value, not a comparison, so every step decided the same way and the offset read -51.19 mV. The
level and the threshold are now separate vectors compared in the ``if``.

TG dead zone at mid-scale
-------------------------

At 1.08 V, slow, -40 C both devices of a TG at L 0.13 um are near threshold at mid-scale, and the
pair conducts only about 5.5 uS/um at 0.55 V, so a spread of 120 ps would have needed about 60 um of
each device per unit. A longer NMOS has a lower threshold (reverse short-channel effect, 9.2 against
1.7 uA/um at 0.5 V in the gm/ID table), and L 0.18 um gives the PMOS the most conductance per gate
charge. A first cut at L 0.5/0.18 um gave a spread of 164 ps. Doubling the widths at L 0.5 um made the
ends slower through channel charge. The TG is now 12 um at L 0.36 um and 17 um at L 0.18 um per unit,
with a spread of 104 ps.

The first time-constant measure took the 63 % and 86 % points of the bottom node, which read only the
tail pole. The bench now takes the first moment of the bit-7 capacitor voltage after a 10 mV step, so
the TG and the reset switch are seen together.

Single-unit bit slew-limited
----------------------------

With 0.3 um of driver NMOS per unit, bit 4 (one unit, which sees nearly its whole capacitor plus the
TG drain) was slew-limited and 0.053 LSB off 4 ns after its edge. The driver is now 0.6 um PMOS and
0.5 um NMOS per unit, which leaves 0.0006 LSB.

Driver crowbar through plain gate buffers
-----------------------------------------

The first whole-circuit run used plain buffers on both driver gates. The larger PMOS gate made
p_on_n slower, so when a bit cleared, n_on rose past vdd/2 before p_on_n did, for 0.29 to 0.43 ns in
all over a run. Skewing only the output stage of the buffers left 20 to 36 ps between a unit driver's
gates. The buffer's first stage now follows its output stage crosswise, with its slow-side device
lengthened by the skew ratio. The p_on_n buffers rise fast and fall slow, the n_on buffers the
opposite, and the gates of a unit driver are at least 63 ps apart.

Break-before-make short at the fast corner
------------------------------------------

With one shared buffer pair driving all ten TGs (about 0.65 pF per signal), the whole-circuit run
gave a release gap of 85 ps at 1.32 V, fast, 105 C, against the 100 ps of the architecture's budget. Each TG now has its own
gate buffer, sized with its units, behind one shared stage.

Top plate leaking through the off reset switch
----------------------------------------------

A top plate sits up to 0.35 V above vcm_top on the MSB trial. With the top switch at L 0.13 um, DIBL
let the off switch drain 0.024 LSB in 40 ns at 1.32 V, fast, 105 C. The top switches are now 15 um at
L 0.26 um (about 470 ohm on at the slow corner), which halves the drift. The mid switches stay at
4 um and L 0.13 um, because their leakage reaches the top plate divided by 16 and the compensation
capacitor is sized for them.

Top plate coupled to the slow preamp load node
----------------------------------------------

The CDAC benches first loaded the top plates with a stand-in input pair. With the real comparator as
the load, the settling error 4 ns after a bit-7 edge was 0.76 LSB at 1.08 V, slow, -40 C, against the
0.1 LSB of the architecture's budget, and the error of every bit was about 0.6 % of its step. A large residue drives the on
device of the preamp pair into triode (its input sits up to 0.3 V above a 1.08 V supply's output
level), and its whole gate capacitance (about 110 fF for the 24 um x 0.5 um pair) then ties the top
plate to the drain node, which settles through the 11.4 kohm load in about 1.3 ns. A capacitor on the
bias node did not help, and a PMOS clamp on the outputs cut the gain at the fast corner to 2.6 V/V.
The pair is now 16 um x 0.26 um and the loads 34 um long, which gives a settling error of 0.056 LSB
at worst (fast corner), a gain of 4.1 to 4.8 V/V, and an offset sigma of 3.8 to 4.0 mV, just inside the
stretch row.

Bridge steps short with the comparator as the load
--------------------------------------------------

Once the step bench loaded the top plates with the real comparator, every boundary step read 2 to 4 %
short of the average LSB (0.027 to 0.038 LSB at the three corners, against 0.002 to 0.005 LSB with a
stand-in input pair). The preamp's input capacitance is largest at balance, where its gain multiplies
the gate-drain capacitance, and the boundaries are measured within about 130 mV of balance, while the
average LSB comes from codes 0 and 255, where the preamp is saturated. This is not corrected for: the
converter takes every decision at balance, so its thresholds do not see the change of capacitance, and
the figure is pessimistic by about 0.03 LSB.

CDAC benches rebuilt the converter core
---------------------------------------

The first CDAC benches wired their own copy of the switches, drivers and gate buffers, which had
already drifted from the converter core (mid switches, driver gate buffers, TG gate buffers). The
switched array is now one parent cell (``dac_core``) that the converter core and every CDAC bench
instantiate, so the benches measure the circuit that converts.

Top plates above a 1.08 V supply
--------------------------------

With the top plates reset to 0.85 V, a plate rose to 1.20 V on the MSB trial at ±800 mV. Above the
supply the off PMOS reset switch conducts (its gate and n-well sit at VDD), and the plate drifted
2.33 LSB over the 40 ns trial at 1.08 V, fast, 105 C, and 0.25 LSB at 1.08 V, slow, 105 C. The
taps are now 9/16 (vcm_top, 0.65 V) and 8/16 (vcm_mid, 0.60 V) of the way from vrefn to vrefp.
With the first-cut 15 um switches alone this brought the drift to 0.031 LSB at 1.08 V, fast, 105 C.

The DAC settling miss at 1.08 V, slow, 105 C (0.17 LSB 4 ns after a bit-7 edge, against 0.1 LSB)
went away with the same change. At 0.85 V the preamp's on device went deep into triode on a large
residue and coupled the plate to its slow load node. At 0.65 V the settling error there is 0.03 LSB
with the first-cut preamp.

Reset switches too weak at 0.65 V
---------------------------------

At 0.65 V the top switch has 0.65 V of drive, and with its n-well at 1.32 V it conducts only
27.5 uS/um at ss, -40 C. The 15 um switch left a tracking error of 1.09 LSB after a full-scale step
at 1.32 V, slow, -40 C. A wider switch costs drift at 1.08 V, fast, 105 C, both through its leakage
and through its larger turn-off step, which lifts the sampled plate (28 mV at 24 um there) and so
brings the plate closer to the supply on the MSB trial. These runs of ``cdac_tracking`` and
``cdac_drift`` on the schematic, with the mid switches at 4 um and the first-cut preamp, set the
width:

.. list-table::
   :header-rows: 1

   * - Top switch
     - Tracking error, 1.32 V, slow, -40 C
     - Drift, 1.08 V, fast, 105 C
   * - 15 um, L 0.26 um
     - 1.09 LSB
     - 0.031 LSB
   * - 24 um, L 0.26 um
     - 0.076 LSB
     - 0.046 LSB
   * - 26 um, L 0.26 um
     - 0.046 LSB
     - 0.050 LSB
   * - 30 um, L 0.26 um
     - 0.016 LSB
     - 0.058 LSB
   * - 28 um, L 0.36 um
     - 0.088 LSB
     - 0.051 LSB
   * - 34 um, L 0.5 um
     - 0.138 LSB
     - 0.069 LSB

Longer devices lose on both counts, because their gate charge adds to the turn-off step. The top
switch is now 24 um at L 0.26 um, which leaves little margin on either row (0.071 LSB and 0.043 LSB
with the final preamp). Widening the reset
buffer's pull-down to 2 um moved the tracking error by only 0.007 LSB. The mid switch barely
matters: with the top switch at 24 um, mid switches of 2 um, 4 um and 8 um gave 0.074 to 0.080 LSB,
so they stay at 4 um and L 0.13 um, and the compensation capacitor keeps its basis (2.25 fF of
drain capacitance at 0.60 V, 1.08 V, ss, -40 C, from an AC run of the switch alone).

Preamp tail without headroom
----------------------------

The first-cut tail ran at gm/ID 11, and its current falls off below a drain level of about 0.13 V at
1.08 V, slow, -40 C, while the plate level of a decision leaves the tail node near 0.18 to 0.20 V.
The tail and its diode are now at L 0.5 um and gm/ID about 21, in 2 um fingers.

A first redraw at L 2 um had less output conductance, but its 190 um2 of tail gate loads the bias
node, which then recovers in about 7 ns from the kick that each decision gives the tail node. The
input pair's gate charge follows the tail current, and the top plate drifted 0.14 LSB over the
40 ns MSB trial at 1.32 V, slow, -40 C (0.08 LSB at L 1 um, 0.015 LSB at L 0.5 um, 0.003 LSB with
the first cut).

At L 0.5 um with the mirror at 1:7 (49 uA at ss) the drift at 1.08 V, fast, 105 C was 0.080 LSB
and the DAC settling error there 0.097 LSB. The new tail holds its current where the first cut's
had sagged, so on the MSB trial the on device of the pair goes deeper into triode, and its gate
ties the top plate to the slowly settling load node for longer. The mirror is now 1:5.5 (38 uA at
ss) with shared drains, which gives 0.043 LSB of drift and 0.028 LSB of settling error there. The
gain at 1.08 V, slow, -40 C falls from 5.0 to 4.4 (780 MHz), and the offset sigma rises to 3.96 mV
at typical and 4.06 mV at ss (30 samples).

The tail's saturation voltage is read from a replica preamp in the whole-circuit deck, swept
through the edge of saturation. Its current at L 0.5 um falls about 1.1 % for every 10 mV of drain
voltage already in saturation, so a 5 % fall against the current at the operating level would put
the saturation voltage at 0.136 V, which is mostly output conductance. The figure takes the level at
which the current falls 5 % below the straight line of its saturated part instead (0.073 V at
1.08 V, slow, -40 C).

The first conversion after the supply ramp sets the headroom figure. The vcm taps settle with a time
constant of about 65 ns behind their decoupling and both top plates, so at the first sampling
instant vcm_top is still 38 mV low and the plates of that conversion sit near 0.605 V, against
0.63 V in the later ones. Its last decision gives the figure of 116 mV (plate 0.605 V, pair 0.416 V,
tail 0.073 V).

Bit tracks coupled to the top straps across the channel
-------------------------------------------------------

In the first drawing of the array the bit tracks ran on Metal4 under each column and the top straps
ran beside the columns over an open channel. Magic put 0.2 to 0.4 fF between the track nearest a
top strap and that strap, so term_p and term_n read 0.98 fF to their top node against 0.54 fF for a
unit's own fringe, 0.41 fF over their share. A vss Metal5 sheet now lies under every top-node
TopMetal1 track, out to the guard ring beside it.

Top-plate fringe through the bottom-plate slots
-----------------------------------------------

With the sheets in place each bit track still took 4 to 7 aF from a top plate at each of the nine
gaps between rows, through the Metal5 slot between a bottom plate and its guard ring. That is 0.05
to 0.09 fF a track and did not follow the unit count, so bit 7 read 0.11 fF off its share. The
tracks moved to Metal3, with vss Metal4 over every gap, and the worst bit line is now 0.011 fF off
its share (extraction of layout/cdac.py at 12 and 2 fingers).

Mid-node parasitics far above the estimate
------------------------------------------

The schematic carried 8.5 fF on each mid node. The extraction gave 73 fF to vss: TopMetal1 is 2 um
thick, so a mid strap beside its vss track at 1.64 um and a mid top plate beside a fence take about
80 aF per um of edge, and the bridge's Metal5 plate sits inside its guard ring. With a 4-finger comb
(1.8 fF from mid to top) the extracted boundary steps at 1.08 V, slow, -40 C read 2.18 to 2.23 LSB,
a step error of 1.23 LSB. We took the fences out of the mid columns except above and below the
bridges (65 fF), and the comb now has 12 Cc fingers of 1 um overlap and 2 vss fingers: 5.7 fF
from mid to top and 70 fF from mid to vss, with a step error of 0.022 LSB at the slow corner,
0.015 LSB at typical and 0.020 LSB at the fast corner (``cdac_steps`` on the extracted array, no
mismatch).

The top nodes also carry about 100 fF each in the extraction, so the DAC's differential swing at the
top plates at typical is 1.20 V from code 0 to code 255, against 1.40 V for the units alone. Half an
LSB at the comparator input is then about 2.4 mV.

First DRC of the drawn array
----------------------------

The kit's deck found three slips in the first drawing: the via pairs on the 0.7 um tracks were 0.20
um apart against 0.22 um (V3.b, V4.b), and the TopVia1s at the ends of the vss tracks and on the
fences had 0.2 to 0.32 um of TopMetal1 round them against 0.42 um (TV1.d). Later the vss lines
beside the bit buses got their Via4 pair beside their strap rather than on it (V4.c1), which also
left them floating, and the parasitic reader refused the netlist for its stray net. All are fixed in
the script.

Floating substrate under the array
----------------------------------

The drawn array had no substrate tap, so Magic gave the substrate a node of its own,
``untied_substrate``, with 172 fF to vss and 198 fF to the signal nets: 15.7 fF from top_p, 13.0 fF
from top_n, 10.7 and 12.4 fF from mid_p and mid_n, 12 to 14 fF from bits 7 and 3, and 5 to 10 fF from
the smaller bits. The netlist held that node at ground only through a 1 mΩ resistor to node 0. Left
floating, it couples every bit line to both top nodes in series, about 0.5 fF from bit 7 to a top
node (0.2 LSB), which silicon does not do because taps hold the substrate at vss.

A ptap ring now runs under the outer Metal5 guard. It is 0.8 um of Activ in pSD with a row of
contacts at 0.5 um pitch and Metal1 over it, and 40 via stacks (Via1 to Via4, two by two) tie it to
the guard. The stacks sit in the channels and between rows, so none meets a Metal3 bit track where
the tracks cross the bottom side. Magic now merges the substrate with vss, and the extracted netlist
has no substrate node. Each net's substrate capacitance has moved onto vss, and the ring adds 0.06 to
0.08 fF where it passes under the tracks and straps:

.. list-table::
   :header-rows: 1

   * - Net
     - To substrate before
     - To vss before
     - To vss with the taps
   * - top_p
     - 15.7 fF
     - 83.7 fF
     - 99.5 fF
   * - top_n
     - 13.0 fF
     - 82.4 fF
     - 95.4 fF
   * - mid_p
     - 10.7 fF
     - 59.5 fF
     - 70.3 fF
   * - mid_n
     - 12.4 fF
     - 59.1 fF
     - 71.6 fF

The capacitances between signal nets did not change: 5.82 fF between the top nodes, 5.75 and 5.85 fF
from each mid node to its top node, 3.02 fF between the mid nodes, and 0.011 fF for the worst bit
line off its share (term to its top node). ``cdac_steps`` on the extracted array at 1.08 V, slow,
-40 C reads steps of 1.027, 1.000 and 0.997 LSB at codes 112, 128 and 144, a step error of 0.027 LSB.

Tracking short on the extracted array
-------------------------------------

The top switch was sized at 24 um on the schematic, where each top node carried an estimated 11 fF
of wiring. The extracted array puts about 100 fF on each top node (the straps, their vss shields and
the TopMetal2 bus), which slows the reset of the top plates. ``cdac_tracking`` at 1.32 V, slow,
-40 C on the extracted array read 0.147 LSB against 0.1 LSB. The same extra capacitance dilutes the
switch's turn-off step, so the drift at 1.08 V, fast, 105 C fell from 0.043 to 0.020 LSB and left
room for a wider switch. One run of each bench at each width gave:

.. list-table::
   :header-rows: 1

   * - Top switch
     - Tracking, 1.32 V, slow, -40 C
     - Drift, 1.08 V, fast, 105 C
   * - 24 um
     - 0.147 LSB
     - 0.020 LSB
   * - 30 um
     - 0.021 LSB
     - 0.024 LSB
   * - 32 um
     - 0.005 LSB
     - 0.026 LSB
   * - 34 um
     - 0.005 LSB
     - 0.028 LSB

The top switch is now 32 um at L 0.26 um. With it, the whole converter at 1.08 V, fast, 105 C
returns the ideal codes and keeps its nodes 128 mV below the supply.

Bit lines heavier than the driver sizing assumed
------------------------------------------------

The drivers were sized for the units they drive and an estimated 3 to 10 fF of bit line. The
extracted array gives every bit line 50 to 120 fF of its own (the Metal5 plates' substrate
capacitance, the Metal3 tracks under their vss shields and the Metal4 buses, which are the same
length for every bit), so a single-unit bit drives 2.3 units of load rather than one. ``make
crossings`` on the extracted array found bit 4 0.16 LSB from its final value 4 ns after its edge at
1.08 V, slow, 105 C (0.19 LSB with slow devices and best-case passives, 0.11 LSB at 1.32 V, slow,
105 C), against 0.1 LSB. The unsettled bit also read as 0.057 LSB of drift on the MSB trial there,
because the drift is taken from 4.5 ns after the trial's edge.

The driver now takes the bit line's extracted wiring as a parameter beside its units, and its widths
scale with the sum. At 1.08 V, slow, 105 C the worst bit settles to 0.021 LSB and the drift is
0.004 LSB, and every driver keeps at least 68 ps between its gates.

Behavioural model too slow in Icarus
------------------------------------

The first cut of the model stepped the tracking bottom plates every 25 ps and took 5 min 43 s in
Icarus for one 4096-sample sine, so five seeds at three corners would have taken over an hour. Each
tracking step is now exact for an input that is linear over the step at a constant tau, which lets
the step grow to 0.25 ns (a plate moves under 4 mV in one step at 4.98 MHz), and the benches run the
Verilator build. One 4096-sample sine now takes 0.7 s. The Icarus build is kept for the unit tests.

Model input extrapolated from time zero
---------------------------------------

The model first took the time of each input update from an ``always @(vinp)`` block. Verilator never
woke that block on a change of a ``real``, so the input was extrapolated by its slope from time zero
and every code of the sine came out 0 or 255, while Icarus gave the right codes. The harness now
passes the time at which its levels and slopes hold (``input_time``) as a port.

First conversion of the model not tracked
-----------------------------------------

The tracking loop first waited for ``track`` with ``$time > 0`` in the same condition. ``$time`` is no
event, so the wait was decided at time zero and then waited for the next change of ``track``, which
comes only at the end of the first conversion. The first code of every run was 127 whatever the
input, which cost 16 dB of SNDR on an ideal converter. The loop now waits on the gates alone.

False unknowns in the logic bench
---------------------------------

Icarus 13 reported ``$isunknown`` true for the 48-bit concatenation of the logic's outputs from
52.6 us on, although every bit was 0 or 1 on its own, and the bench counted 379 failures on a clean
design. The bench now tests each output on its own. Icarus also rejects unpacked array parameters, so
the bench's input lists are initialised variables.

A TG opening on the MSB enable edge passed the gate rules
---------------------------------------------------------

A slip that opened the TGs at F2, the edge at which the MSB drivers enable, passed every rule the
logic bench checked on settled states, because the logic has no delays and the overlap lasts zero
time. Only the model's count of drives while tracking caught it, and that count depends on the order
of events in the simulator. The bench now also fails an MSB or termination driver that is enabled at
the same edge at which the TGs or the reset switches open, because the gate buffers turn that into a
real overlap.

Bit weights of the model from large steps
-----------------------------------------

The model's block run first toggled each bit alone from code 128. That moves the top plates by up to
0.3 V, over which the comparator's input capacitance and the reset switches' junctions change, and
bit 7 read 2.6 LSB heavier against the lower bits than it is at a decision. The weights now come
from carries (128 to 127 down to 1 to 0, and the termination against bit 4), each made just after a
reset so that the plates sit near their level at a decision. The error at 127/128 fell to 0.04 LSB.

Termination step read as common mode
------------------------------------

Raising both termination units together is a common-mode step, to which the comparator input
responds less than to a differential one, so the termination's weight came out 7 % light and the
CDAC fit left 1.2 LSB of residual. The block run now swaps the P and N termination units, which is a
differential step, and the residual fell to 0.13 LSB.

ngspice traps in the model's block decks
----------------------------------------

Three deck constructs failed without an error. ``${node}`` is not expanded inside a ``foreach``, so
the measure names are written out for each node. ``meas avg`` over a window that runs past the end
of the transient prints 0, so every window stays inside the run. A vector named with a dot
(``noise1.x``) is printed under a name that no reader takes, so the gain is copied to a plain vector
first.

Output budget of the routed logic
---------------------------------

The first SDC gave the logic's outputs 0.7 ns from the clock pin, taking the DAC's 4 ns of settling
after the gate buffers, and the routed logic reached 0.94 to 1.05 ns (setup slack -0.28 ns). The
settling row measures its 4 ns from the logic's output edge, so the gate buffer is already inside it,
and the budget is 1 ns. Leaving out the flow's port buffers and building the clock tree of strong
buffers brought the worst output to 0.91 ns at the slow Liberty corner.

Break-before-make with the routed logic's skew
----------------------------------------------

The routed logic lets a driver gate lag a switch gate at F0, mostly because a register that resets to
1 becomes a register and an inverter. One window of output delays could not hold a skew below 45 ps
at both Liberty corners, so the SDC checks each switch gate against each driver gate with a hold data
check, and the flow's hold repair put a buffer on ``top_reset_n`` (delay cells are kept out of the
repair, because one adds 0.3 ns at the slow corner and breaks the 1 ns output budget). 30 ps was out
of reach, so the skew budget is 40 ps. With it, the whole converter at 1.32 V, fast, 105 C kept a gap
of only 0.105 ns against 0.1 ns. The first stages of the TG and reset-switch gate buffers are now
small (wn 0.3 um and 0.15 um), which delays both edges of the switch gates, and the gap with the
40 ps lag is 0.239 ns there and 0.635 ns at 1.08 V, slow, -40 C. The switches close and open later by
the same delay, so tracking keeps its length, and the tracking error at 1.08 V, slow, -40 C is
0.016 LSB.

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
sampling instant a count of 50 gives 510 ns, which is 5.3 time constants at the slow corner, not
the seven of the budget.

For the crossings we ran a short deck of the converter core alone (the extracted array, the rest
schematic), held in its tracking state from the supply ramp on, with the same three-level figure.
It reads 95.7 ns at the slow corner, like the ``adc`` run, 91.2 ns at 1.08 V, slow, 105 C, 90.6 ns
with fast devices and worst-case passives, 75.3 ns at typical and 62.8 ns at the fast corner. The
slowest case is 1.32 V, slow, -40 C, where the reset switches conduct least and the approach is not
quite exponential (159 ns between 400 and 500 ns, 102 ns between 500 and 600 ns).

The count is now 70 periods on a 7-bit counter, so the first sampling instant comes 710 ns after
the release of the reset, 7.4 time constants at 1.08 V, slow, -40 C and about 7 at 1.32 V, slow,
-40 C. Every whole-circuit deck was re-timed by 200 ns, which lengthens each run by about 14 %.

Tail current at the sampling instant follows the plate level
------------------------------------------------------------

The preamp's tail current at the sampling instant moves with the top plates' common mode, because
the tail's output conductance gives about 1.1 % for every 10 mV of its drain level. In the
``adc_extracted`` run at typical the tail carries 61.68 uA at the first sampling instant after the
start-up count and 60.92 uA at the eighth, whose taps have not yet recovered from seven resets, so a
single final current would have read 1.2 % where the bias had settled long before. The row takes
the final current at each sampling instant from the replica preamp, whose bias is on throughout, at
the same tail node voltage. The worst instant at typical then reads 0.09 %.

Offset bench with the array took four times as long
---------------------------------------------------

To refer the comparator's offset to the input, the offset deck was first given the whole DAC core
as the comparator's load, with the top plates driven through 100 ohm. Its operating point did not
converge with the reset switches open, because the mid nodes then have no DC path, and ngspice fell
back to a transient operating point of 10 s in each of the twelve bisection runs. With the reset
switches closed for the operating point and opened at 0.2 ns, a sample still took 54 s against 8 s
for the comparator alone, because the array brings about 300 transistors into every time step. The
deck now runs twice (``.if`` on a parameter). The bisection runs on the comparator with a capacitor
of the top node's size behind the 100 ohm drive, and one transient on the array gives the
attenuation, 12 s a sample in all. The attenuation from the step (0.74808 at 1.08 V, slow, -40 C) agrees with
an AC run of the same network to 1e-4.

Spread of the sampling time constant depends on the levels before each step
----------------------------------------------------------------------------

The spread row was moved to both sides and the 9.8 ns tracking window with the old bench's 17 levels
50 mV apart, each held 12 ns. It read 119.1 ps at 1.08 V, slow, -40 C, against 122.8 ps in the
model's sampling run, which steps 9 levels 0.1 V apart after 20 ns. Held 20 ns and 40 ns, the
17 levels read 117.9 ps and 117.0 ps. After each level jump, vcm_top recovers behind its 1 pF with a
time constant of about 65 ns, and the last tens of microvolts of that recovery fall into the first
moment of the next step. The drift is common to both top plates, so the converter's differential
sample hardly sees it, but each side's measure does. The spread bench now takes the model's steps, so the row and the
model read the same time constants.

StrongARM noise from an operating point
---------------------------------------

A .noise run of the StrongARM with its clock high found no operating point in its integration
phase. Left free, the latch settles with both diff nodes at 1.5 mV and the input pair carrying
2.9 uA. With its outputs held at the supply, the input pair sits in triode with 60 mV across it.
Neither is the pair that integrates the input. The StrongARM's share now comes from its response to
short input pulses through one decision, weighted by the pair's gm at each time (``model_latch.sp``).

The first tiles were 4 ps wide with a 5 ps time step. Their weights scattered by several percent of
the step's weight from tile to tile, and together they held 1.17 times the step's weight, where the
tiles should add up to the step. With 8 ps tiles and a 2 ps step they held 0.965 of it at 1.08 V,
slow, -40 C, but 1.26 at 1.08 V, fast, 105 C, and still 1.23 with pulses ten times smaller, so the
pulse's size was not the cause. Each disturbed run was compared with the undisturbed one, whose time
steps differ, and at 50 mV the output difference there rises by several millivolts a picosecond.
Each weight is now the difference of a pair of runs of opposite sign with the same breakpoints, read
where the output difference reaches 10 mV, with a 1 ps step. The tiles then hold 1.02 of the step's
weight at 1.08 V, fast, 105 C and 0.96 at the slow corner. There, a 0.5 ps step gives an estimate
2 % below that of a 2 ps step.

Sampling spread over its budget at the slow corner
--------------------------------------------------

Taken on both sides over the tracking window, the spread of the sampling time constant read
122.8 ps at 1.08 V, slow, -40 C (N side, 747.6 ps at 0.2 V to 870.4 ps at 0.6 V), over the 120 ps
row. Each attempt below was one ``tg_switch`` run at that corner, widths given per unit.

.. list-table::
   :header-rows: 1

   * - NMOS
     - PMOS
     - Spread (ps)
   * - 12 um, L 0.36 um (first cut)
     - 17 um, L 0.18 um
     - 122.8
   * - 14 um
     - 20 um
     - 114.7
   * - 16 um
     - 17 um
     - 113.9
   * - 12 um
     - 24 um
     - 113.3
   * - 16 um
     - 24 um
     - 109.2
   * - 20 um
     - 30 um
     - 106.7
   * - 12 um, L 0.26 um
     - 17 um
     - 129.9
   * - 12 um, L 0.5 um
     - 17 um
     - 141.7
   * - 12 um
     - 17 um, L 0.13 um
     - 136.6
   * - 16 um, 4 um fingers
     - 24 um, 6 um fingers
     - 117.8

Width buys less and less, because every TG's junctions sit on the input, whose 100 ohm source
charges them, and on its own bottom plate, and their capacitance moves with the level. The TGs are
now 16 um and 24 um a unit in 8 um and 12 um fingers (109.2 ps), and their gate buffers grew 1.375
times. The spread rose at the corners where the devices are strong, from 63.6 ps to
78.0 ps at typical and from 35.9 ps to 46.9 ps at 1.32 V, fast, 105 C, and the worst crossing is
now slow devices with best-case passives (103.4 ps).

The model saw drives while tracking that the logic never made
---------------------------------------------------------------

With the triggered mode's logic, the model counted 8 drives while tracking in the Verilator build and
32 in the Icarus build on four ideal conversions. The TG gates of one falling edge reached the model
before the driver gates of the same edge, in the simulator's own order, and each step through a short
was counted. Those steps also started the tracking from the midpoint of the references. The model now
takes the gates 1 ps after they move. The Verilator build also started with every flop at 0, so the
first nanoseconds showed the TGs on with every driver on vrefn. The model is now built with
``--x-initial-edge``, as the cosim library is, and the conversion testbench ignores the rising edge of
``valid`` that this shows under the reset at time zero.

valid stayed high in standby
----------------------------

The first clock root slept from the rising edge after a conversion that ended in standby, so the
falling edge at which ``valid`` should fall never came, and the logic bench counted 362 failures.
The branches now sleep only once ``valid`` is low, one period later.

The clock tree builder delayed the switch gates by 0.5 ns
---------------------------------------------------------

With the falling-edge branch behind a NOR gate, the tree builder balanced the start flop, which
the clock pin drives directly, against the gated branch with nine delay buffers, and the driver
gates left the logic 1.58 ns after the clock edge at the slow Liberty corner.
``-delay_buffer_derate 0`` did not stop it in this build. The tree builder now runs with
``-no_insertion_delay`` on the clock-gated branches alone, and each NOR drives its clock pins
directly.

Synthesis buffered the ports behind a submodule
-----------------------------------------------

Flops placed in a small submodule drove their ports through a net of another name, so synthesis put
a buffer in front of each port (0.14 ns at the slow corner), and the flow's buffer removal kept those
whose flop also fed the logic. ``n_on_n[6]`` arrived 1.02 ns after the clock edge. The switch-gate
flops are now placed in the top module, and the flow removes the netlist's buffers before the
floorplan.

The hold repair stopped on a protected buffer
---------------------------------------------

Buffers that kept the code logic's load off the driver gates were protected from the buffer
removal, and the hold repair for the data register, whose clock comes through a clock gate, then
stopped with RSZ-3009 when it tried to buffer the driver flop's output. The taps are now
inverters, which the buffer removal leaves alone, so they need no protection, and the hold repair
buffers the data paths behind them.

A driver released after the reset switches closed
-------------------------------------------------

With the drivers and ``top_reset_n`` each straight from a flop, ``n_on_n[5]`` lagged
``top_reset_n`` by 54 ps at F0 at the slow Liberty corner, against 40 ps, and the flow's hold repair
did not mend a data check. ``top_reset_n`` now leaves its flop through two inverters, and the MSB
drivers take two NOR gates of their group's latch, so that their clock is as early as the switch
gates'. The driver now leads by 15 ps at the fast corner and 51 ps at the slow one.

A weak clock gate put track_n at 1.26 ns
----------------------------------------

With ``sg13g2_nor2_1`` gates in the clock root, the switch gates' gate drove six clock pins with a
0.56 ns slew, and ``track_n`` left the logic 1.26 ns after the clock edge at the slow Liberty
corner. The root's gates are ``sg13g2_nor2_2``, and valid and the clock gates have a NOR of their own.

A sine sample on a threshold
----------------------------

The power window's sine started at 0 mV, which is the 127/128 threshold, and the ideal comparator
gave 127 against the bench's quantiser's 128. The sine is now half an LSB up, so that no sample
falls on a threshold.

The routed logic's power stays over its budget
----------------------------------------------

The flow reads each register at about 6.2 uW at 100 MHz from its clock pin alone, twice the
Liberty's own energies. OpenSTA's ``report_power`` weights each conditional internal-power table of
an input pin by its condition and then adds the unconditional table on top, so a flop's clock pin
and a latch's gate pin are counted twice. With the switch-gate flops clocked on every edge the logic
drew about 215 uW in continuous conversion (``logic_flow`` with three NOR branches and no gating
beyond standby). Every figure below is from the ``logic_flow`` bench on the routed netlist, with
the activity of the logic bench run on that netlist, at the typical Liberty corner.

The first attempt clocked each group of switch-gate flops only at the edges at which it may change:
the MSB drivers at F0 and from F2 to F6, the LSB drivers at F2 and from F6 to F0, and the other switch
gates when any of them changes, each group behind a latch and a NOR gate. It drew 171.8 uW in
continuous conversion and 7.9 uW in standby. The second split the drivers into four groups with
exact enables, and drew 186.7 uW, because the two further latches and their enable logic cost more
than the clock edges they saved. The third dropped the latch that times the TG opening at R2 and
takes that edge from the LSB group's latch, and drew 168.0 uW. With the extra NOR gates that the
output budget and the break-before-make check then needed, the logic draws 167.9 uW in continuous
conversion, against 150 uW, and 7.9 uW in standby. Of the continuous figure, the 19 switch-gate
flops take 97 uW, the four latches 17 uW and the five NOR gates of the clock root 10 uW.

One NOR for the MSB group released the drivers late
---------------------------------------------------

With the P-side and N-side MSB flops on one NOR of their group's latch, so that the two flops of a
driver shared a clock net, the NOR drove eight clock pins and their clock arrived 0.26 ns after the
falling edge at the slow Liberty corner, against 0.14 ns for the switch gates' flops.
``n_on_n[4]`` then lagged ``track_n`` by 131 ps at F0, against 40 ps, and the hold slack fell to
-91 ps. The group's latch now drives two NORs again, but split by bit (7 and 6 on one, 5 and 4 on
the other) rather than by side, so that each NOR drives four flops and the two flops of a driver
still share a clock net.

The two gates of an MSB driver stay more than 40 ps apart at the slow corner
----------------------------------------------------------------------------

The check that holds the two gates of one driver within 40 ps of each other, where both move, is
in ``flow/driver_pairs.sdc``, which the flow's report reads after the design's constraints, so that
the check has a figure of its own (``driver_pair_skew_ns``) and stays out of the hold slack. It is
not met at the slow Liberty corner. Every figure below is the worst skew of that check, with the
flow's 5 % derate, from ``flow/run.sh`` on the routed netlist.

========================================================  =========  =========
Logic                                                     slow (ps)  fast (ps)
========================================================  =========  =========
Two flops for every driver, one NOR for each side         136        59
One flop for each LSB bit, both MSB sides on one NOR      121        51
One NOR for each pair of MSB bits                         100        43
Taps on the inverted outputs of both MSB flops of a bit   90         38
========================================================  =========  =========

The last row is the logic as it stands, which meets 40 ps at the fast corner (slack 1.6 ps) and
misses it by 50 ps at the slow one. Two causes add up there.

OpenSTA credits the common path of a data check only up to the clock pin of the launching flop, as
a test netlist of one flop driving two ports showed, so the derate acts on the flop's own
clock-to-output delay on both sides. At the slow corner that
delay is 0.35 to 0.45 ns, and the derate alone makes 35 to 45 ps of skew, even for two ports on one
net. The LSB drivers, whose two gates share a net, read 42 to 49 ps at the slow corner and under
24 ps at the fast one.

An MSB driver must be released in reset (``p_on_n`` at 1, ``n_on`` at 0), and the kit's flops reset
to 0 only, so one of its gates comes from a true output and the other from an inverted one. The
true output of ``sg13g2_dfrbp_1`` rises about 60 ps after the inverted one at the slow corner and
falls with it, so no load on either balances both edges. Without the derate, the worst MSB pair is
52 ps apart at the slow corner and 23 ps at the fast one (``n_on_n[6]`` behind ``p_on_n_n[6]``).
The taps that the logic reads the code through sit on the inverted outputs, which tunes the pairs
for the fast corner, where the derate leaves room for it.

Only one order of the two gates eats the gate buffers' break-before-make gap: at a rising edge the
NMOS gate (``n_on``) ahead of the PMOS gate (``p_on_n``), at a falling edge the PMOS gate ahead of
the NMOS gate. The worst pair above (``n_on_n[6]`` 90 ps behind ``p_on_n_n[6]`` at a rising edge)
lies the other way and only widens the gap, because ``p_on_n`` of an MSB driver comes from the
flop's inverted output, which rises first. The check now takes each driver in the harmful order
alone. Its worst figure is then 49 ps at the slow Liberty corner, which is the derate on one flop's
clock-to-output delay for an LSB driver whose two gates share a net, and 23 ps at the fast one.

The gap that the gate buffers give is narrowest for the single-unit drivers, whose light gates make
both edges fast. With both buffer inputs switching together it reads 94 ps at 1.08 V, slow, -40 C,
67 ps at 1.32 V, fast, 105 C and 50 ps at 1.08 V, fast, -40 C, against 152 ps, 97 ps and 83 ps for
the 8-unit drivers. A first whole-converter run with 100 ps applied in the harmful order at the slow
corner had a driver with both devices on for 0.32 ns in all. The budget is now about two thirds of
the narrowest gap at each Liberty corner's end: 60 ps at the slow corner and 40 ps at the fast one.
The whole converter is run with each budget applied at the d_cosim bridges in the harmful order,
with the routed logic's delay and skew, and rows ``driver_overlap_routed_logic`` and
``driver_overlap_routed_logic_fast`` hold the time with both devices of any driver on at 0 ns. Two
goals hold the flow's figures within the budgets.

Verilator refused the MSB registers on two clocks
-------------------------------------------------

With bits 7 and 6 of the MSB registers in one ``always_ff`` block and bits 5 and 4 in another, on
the two MSB NORs, the cosim build stopped on ``MULTIDRIVEN``. Outside synthesis both NORs are the
same signal, so the behavioural branch clocks the four bits in one block.

One termination flop put track's edge at R2 at 0.997 ns
-------------------------------------------------------

With both termination gates on one flop, the placement moved the clock root, and ``track`` left the
logic 0.997 ns after the rising edge at R2 at the slow Liberty corner, against 1 ns. The path runs
from the clock pin through the root's OR gate, the LSB group's latch, ``track_hold`` and
``track_gate``. The root's OR gate is now ``sg13g2_or2_2``, and ``track`` leaves 0.932 ns after the
edge.

A second latch for the MSB group saved nothing
----------------------------------------------

We clocked bits 5 and 4 behind a latch of their own, at F0, F2, F4, F5 and F6, and bits 7 and 6 at
F0, F2, F3 and F4, which saves twelve flop clock edges each conversion. The logic drew 142.8 uW in
continuous conversion against 142.5 uW without the latch, because the latch's gate pin sees every
clock edge, and ``track`` left 1.010 ns after R2. The MSB group keeps one latch.

The routed logic's power met its budget at the fourth attempt
-------------------------------------------------------------

An LSB driver's two gates are equal in every state, and its P side is the complement of its N
side, so one flop now serves the four gates of an LSB bit, each output driving its side's two ports
on one net. This needs no buffer: with ``SYNTH_INSBUF = 0`` synthesis leaves the shared net alone,
and OpenROAD places and routes a net with two ports. Both termination gates likewise share one flop,
and the result register's clock gate drives its eight flops without a tree. The logic has 33 flops
(14 of them for the switch gates) and draws 144.15 uW in continuous conversion, against 150 uW, and
7.90 uW in standby, against 10 uW. The goal of 100 uW is still missed. Of the continuous figure, the
eight MSB flops take 43 uW, the four LSB flops 25 uW, the four latches 17 uW, the gates of the clock
root 12 uW, the data register 9 uW and the start flop 6 uW. These figures are from the
``logic_flow`` bench (``signoff sim`` at the typical corner), on the routed netlist with the
activity of the logic bench run on it, at the typical Liberty corner. OpenSTA still counts each
clock pin and latch gate twice, as the previous entry describes.
