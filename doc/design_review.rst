Design review
=============

The architecture of acabridge was reviewed before any design work, against the specification alone.
The review worked concrete cases through the architecture by hand and kept only faults that it could
show. The architecture was fixed for each finding, and no limit of the specification was eased. The table keeps each finding with the test or run that now covers it. A run named here is a
bench of ``signoff/acabridge.toml``, and a row is one of its ``[[spec]]`` rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The step-error figure was max|V(k+1) - V(k)|/LSB_avg - 1, which goes negative when every
       boundary step is a little short, so a -0.55 LSB step beside a +0.05 LSB step read 0.05.
     - high
     - The figure is the largest |ΔV_k/LSB_avg - 1| over the three boundaries, and each signed step
       is printed beside it.
     - ``tests/test_measure.py``: steps 0.9, 1.0, 1.1 and 1.1, 1.0, 0.9 both give 0.1, an all-short
       set gives a positive figure, and a -0.55 step gives 1.55. The ``cdac_steps`` run prints
       ``step_112_lsb``, ``step_128_lsb`` and ``step_144_lsb``.
   * - DR2
     - Sampling on all 31 units gave 255 steps and put the 127/128 transition at +3.14 mV, so both
       ±3.125 mV inputs read 127 and a perfect circuit read errors of 0 and -1.
     - high
     - The input is sampled on the 15 MSB units and one termination unit per side, the LSB half holds
       a preset (P 1000, N 0111) while tracking, and the termination units sit at vrefn during
       conversion.
     - The ``adc`` run at typical returns exactly 3, 111, 112, 127, 128, 143, 144 and 252 (row
       ``exact_codes_typical``) and prints the raw codes. The model part of the check (every error
       at zero gives the ideal codes) comes with the model and is listed as pending.
   * - DR3
     - With the LSB half sampling the input, +778 mV at 1.08 V, slow, -40 C drove a mid node to
       1.61 V, and the off mid switch leaked about 30 fC, which turned code 251 into 250.
     - high
     - The LSB half no longer samples, and the mid reset level is a divider tap chosen to keep the
       mid node below VDD + 0.2 V at 1.08 V.
     - The ``adc`` run prints the largest mid-node voltage at every corner (row ``mid_headroom``).
       The ``cdac_drift`` run samples ±800 mV, holds the MSB trial for 40 ns and prints the
       top-plate drift.
   * - DR4
     - With only the P side's gates from the logic and non-inverting buffers, the N side copied the P
       code and every input converted to 0 or 255. Inverting both gates instead shorted vrefp to
       vrefn in every N driver from F0 to F2. The SR latch, fed straight from outputs that precharge
       high, was set on both sides at every precharge.
     - high
     - The logic drives every gate in its final polarity through identical non-inverting buffers, and
       the SR latch is set through inverters.
     - The ``adc`` run at every corner: rows ``driver_overlap`` (no driver with p_on_n below vdd/2
       while n_on is above it) and ``drive_while_tracking`` (every MSB and termination driver high
       impedance while a TG or reset switch conducts), and the ±3.125 mV pair of the input set.
       ``tests/test_logic_cosim.py`` checks the same rules on the logic alone.
   * - DR5
     - The TGs closed at R1 and the top switches opened at F1, so tracking lasted 5 ns, and from F0 to
       R1 the bottom plates floated while the mid node was reset.
     - medium
     - At F0 the drivers release, and one buffer delay later the TGs and the reset switches close
       together, which gives about 9.5 ns of tracking. The LSB drivers hold their preset.
     - Row ``release_gap`` (at least 100 ps at every corner, from the ``adc`` run). The
       ``cdac_tracking`` run at 1.08 V, slow, -40 C prints the top-plate error at F1 after a
       +800 mV step from code 0.
   * - DR6
     - Driver widths scaled by bit weight, so the bit-3 driver was 1/16 of bit 7's although both
       drive 8 units, and bit 3 was 5 LSB off 4 ns after its edge.
     - medium
     - Driver and TG widths scale with the number of units they drive.
     - The ``cdac_settling`` run at 1.08 V, slow, -40 C prints every bit's error 4 ns after its edge.
   * - DR7
     - Holding the TG time-constant spread at 50 ps cost 110 to 200 uW of gate charge at typical, with
       no line in the power budget, and the HD3 estimate was twice the first-order value.
     - high
     - The TG is sized for a spread of at most 120 ps (HD3 about Δτ·ω/4), only the 16 sampling units
       per side carry TGs, the TG gates have their own 60 uW line, and the preamp is held to 100 uA.
     - The ``tg_switch`` run prints the spread at 1.08 V, slow, -40 C. The ``adc`` run prints the
       power (row ``power``) with the TG gate buffers' share on its own line.
   * - DR8
     - Faults that rerun the whole specification and block runs repeated at every corner put CI
       time at 35 to 45 minutes, against a 30-minute aim.
     - medium
     - Each fault names one short row, the cosim library is built once before ``signoff run``, and
       each offset sample is one deck with its bisection inside.
     - The fault ``preamp_bias_short`` names ``decision_time``. ``make test`` builds the library
       before ``signoff run``. The README records the time of one whole-circuit run and of the whole
       CI run.

Cases from a second reading of the architecture
---------------------------------------

A second reading of the architecture and the specification, with no simulation, raised four more cases. Each
was run at the smallest scale that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Result of the run
     - Fix and coverage
   * - 1
     - Swapping the drive of bits 6 and 5 in the converter core leaves every code of the input set
       ideal, because those two bits are equal in all eight codes. A dead bit 0 gives errors of 0
       and +1, which the offset removal turns into 0.5.
     - Held for the architecture. No row reached the core's wiring of the bits.
     - The ``adc`` run fits each bit's top-plate weight from the settled voltage before every
       decision of the eight conversions (64 samples), and row ``bit_weights`` holds every weight
       within 25 % of its binary share. ``tests/test_measure.py`` shows a 6/5 swap and a dead bit 0
       each reading 100 %. The schematic reads 2.1 to 2.6 % over the locked corners.
   * - 2
     - At 1.08 V, fast, 105 C a top plate rises above the supply on the MSB trial, and its off PMOS
       reset switch leaks charge that depends on the signal. No locked corner pairs 1.08 V with
       fast devices and 105 C.
     - Held. The ``cdac_drift`` run at that crossing drifts 2.3 LSB over the 40 ns MSB trial at
       ±800 mV, against 0.044 LSB at the locked fast corner. The whole converter still returns
       the ideal codes of the input set there, whose ends are 22 mV inside full scale.
     - Still open. Row ``top_plate_drift_low_supply_hot`` prints the figure and stands in the open
       items. The fix (a lower top-plate common mode within the preamp's headroom, or a reset
       switch that can be held off above the supply) changes the architecture and comes with the closing of
       the corners.
   * - 3
     - Routed logic adds clock-tree, flop and output delay before the gate buffers, which eats into
       the 5 ns in which the DAC settles, and output skew can exceed the break-before-make gap.
     - The ``adc`` run at 1.08 V, slow, -40 C with 1 ns and with 2 ns of logic delay
       (parameter ``logic_delay``) still returns the ideal codes with every bit weight within 4 %.
       Skew between outputs was not simulated.
     - Not built yet. The flow's constraints on comp arrival, output delay and skew, and the same
       figures at the d_cosim bridges, come with the logic flow.
   * - 4
     - Once the CDAC is drawn, its schematic loses the compensation capacitor and the wire loads,
       so the mismatch row would judge an array without them.
     - Not built yet, since the CDAC has no layout. Today the cell carries both, and the
       ``cdac_steps`` run sees them.
     - Listed as open. When the array is drawn, the ``cdac_steps`` deck carries the extracted
       mid-node wiring and the drawn compensation at the top and mid ports.
