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
