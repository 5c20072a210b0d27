Design notes
============

Each entry is a failure met while the first-cut converter was built, with its cause and the fix. Figures
come from the schematic (cells with estimated wire loads) unless an entry says otherwise.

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
