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
     - The figure is the largest ``|ΔV_k/LSB_avg - 1|`` over the three boundaries, and each signed step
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
       ``exact_codes_typical``) and prints the raw codes. ``tests/test_model.py`` runs the model
       with every error at zero on the input set and gets the ideal codes.
   * - DR3
     - With the LSB half sampling the input, +778 mV at 1.08 V, slow, -40 C drove a mid node to
       1.61 V, and the off mid switch leaked about 30 fC, which turned code 251 into 250.
     - high
     - The LSB half no longer samples, and the mid reset level is a divider tap chosen to keep the
       mid node below VDD + 0.2 V at 1.08 V.
     - The ``adc`` run prints the highest top and mid node at every corner, and row ``node_peak``
       holds it at least 60 mV below VDD (see DR12).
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
-----------------------------------------------

A second reading of the architecture and the specification, with no simulation, raised four more
cases. Each was run at the smallest scale that shows it.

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
     - Held. The ``cdac_drift`` run at that crossing drifted 2.3 LSB over the 40 ns MSB trial at
       ±800 mV, against 0.044 LSB at the locked fast corner.
     - Fixed by the lower common mode of DR11 and DR12 (vcm_top 0.65 V, vcm_mid 0.60 V). Row
       ``top_plate_drift_low_supply_hot`` (at most 0.05 LSB) is met, and the same row runs at 1.08 V,
       slow, 105 C (``top_plate_drift_slow_hot``) and 1.32 V, slow, -40 C
       (``top_plate_drift_high_supply_cold``).
   * - 3
     - Routed logic adds clock-tree, flop and output delay before the gate buffers, which eats into
       the 5 ns in which the DAC settles, and output skew can exceed the break-before-make gap.
     - The ``adc`` run at 1.08 V, slow, -40 C with 1 ns and with 2 ns of logic delay
       (parameter ``logic_delay``) still returns the ideal codes with every bit weight within 4 %.
       Skew between outputs was not simulated.
     - The ``logic_flow`` run takes the logic through the stock OpenROAD flow, timed at the slow and
       fast Liberty corners with a 5 % derate. Its constraints count from the clock pin. The decision
       (comp) may arrive 3 ns after a rising edge, and every output must arrive within 1 ns of its edge,
       because the 4 ns of DAC settling count from the logic's output and so already hold the gate
       buffer. A hold data check lets a driver gate that releases at F0 lag a switch gate by 0.04 ns
       at most, and the flow's hold repair puts a buffer on ``top_reset_n`` to meet it. The routed
       logic reaches 0.91 ns and a lag of 0.034 ns at the slow corner, with 0.090 ns of setup slack,
       0.006 ns of hold slack and no routing violation. The ``adc`` run with ``logic_delay`` at 1 ns
       and ``logic_skew`` at 40 ps returns the ideal codes at 1.08 V, slow, -40 C. With the first
       switch gate buffers of the first cut, the gap there was 0.278 ns, and only 0.105 ns at
       1.32 V, fast, 105 C (0.100 ns with a 45 ps lag). Their first stages are now small, which
       gives 0.635 ns and 0.239 ns (rows ``codes_routed_logic``, ``release_gap_routed_logic`` and
       ``release_gap_routed_logic_fast``). Two goals hold the flow's delay and skew within the
       values that these rows apply.
   * - 4
     - Once the CDAC is drawn, its schematic loses the compensation capacitor and the wire loads,
       so the mismatch row would judge an array without them.
     - Held for the schematic, which now holds the units alone because LVS compares the layout with it.
     - Closed. The converter's configuration names the drawn array, so every bench, ``cdac_steps``
       and its 30 mismatch samples included, simulates the extracted netlist with its wiring and its
       drawn compensation comb. Each cap_cmim stays a device of its own there and draws its own
       mismatch.

Second review: the revised common mode and the CDAC layout
----------------------------------------------------------

The first cut drifted 2.3 LSB at 1.08 V, fast, 105 C, because its top plates rose above the supply.
The architecture then moved vcm_top to 0.65 V and vcm_mid to 0.60 V and gained a layout section. A
second review read the revised architecture with the first-cut cells and benches, by hand, and kept
four faults. A run named here is a bench of ``signoff/acabridge.toml`` unless the row says
``signoff/cdac.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - Mid and top straps side by side in shared columns add 1 to 2 fF of mid-to-top coupling, which
       acts as extra compensation (-0.4 to -0.8 LSB of step error), and a comb that only adds
       coupling can't take it back.
     - high
     - Each side's top-node and mid-node units take columns of their own, a vss strap runs between
       neighbouring straps of different nets, and the layout script carries two trims of either sign
       (Metal5 combs from each mid node to its top node and to vss). The trims are set from the
       extracted steps at 1.08 V, slow, -40 C.
     - Row ``bridge_step_extracted`` (``cdac_extracted`` at every corner, at most 0.25 LSB). The
       ``cdac_parasitics`` bench of ``signoff/cdac.toml`` prints the extracted mid-to-top and
       mid-to-vss capacitances of each side.
   * - DR10
     - A capacitance from a bit line straight to a top node counts at MSB weight (0.42 LSB per fF),
       and the bridge's Metal5 plate on the top node in the middle of the array sat beside driven
       plates.
     - high
     - The bridge is turned, with its Metal5 plate on the mid node. Bit lines run on Metal3 under
       vss Metal4 at the gaps, and a vss Metal5 sheet lies under every top-node track.
     - Row ``bit_line_to_top`` of ``signoff/cdac.toml`` (at most 0.1 fF, from the extracted
       netlist) and row ``bridge_step_extracted``.
   * - DR11
     - The preamp headroom was taken at vcm_top rather than at the plate level of a decision, and
       the first-cut tail (gm/ID about 11) left 35 mV against the 50 mV budget. The comparator
       benches held their inputs at 0.85 V.
     - medium
     - The tail and its diode are redrawn at gm/ID of about 21, the headroom is taken at the plate
       level of each decision with body effect, and the comparator benches take their input level
       from the divider's top tap less the conversion shift.
     - Row ``preamp_headroom`` on the ``adc`` run at 1.08 V, slow, -40 C (at least 50 mV). Rows
       ``decision_time``, ``offset`` and ``offset_low_supply`` at the new input level.
   * - DR12
     - Keeping a plate 40 mV below VDD still drifts about 0.06 LSB at 1.08 V, fast, 105 C, over the
       0.05 LSB budget, so the node-peak bound and the drift bound disagreed.
     - medium
     - Every top and mid node peaks at least 60 mV below VDD at 1.08 V, the turn-off step counted.
     - Rows ``node_peak`` (every corner) and ``node_peak_low_supply_hot`` (1.08 V, fast, 105 C) on
       the ``adc`` run. Rows ``top_plate_drift_low_supply_hot`` and ``top_plate_drift_slow_hot`` on
       the ``cdac_drift`` run.

Third and fourth reviews: the signed-off converter and the triggered mode
-------------------------------------------------------------------------

With every row of the specification met, the signed-off design was read again against the logs of
a clean-clone CI run, with a few single-corner runs, by three reviewers side by side (the analog
circuit, the model and its SNDR, the logic and its flow). The architecture then gained a triggered
mode with standby and a start-up count, a budget for the logic's power, and a plan to draw the
comparator and the switches, and a fourth review read it by hand. Ten faults held. A run named here
is a bench of ``signoff/acabridge.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - With the reset released right after the supply ramp, the first three conversions at 1.08 V,
       slow, -40 C read 63, 37 and 103 for inputs whose codes are 3, 3 and 111, because the
       common-mode taps were still charging and the reset switches hardly conducted.
     - high
     - After the reset the logic runs a start-up count of 70 periods with the bias on and the plates
       held, and takes no ``start`` and raises no ``valid`` until it ends. The taps' slowest time
       constant, 95.7 ns at 1.08 V, slow, -40 C, sets the count at seven of them.
     - Every whole-circuit deck releases the reset at the end of the supply ramp. Row
       ``valid_codes_exact`` (``adc_extracted``, every corner) holds the raw code of every valid
       conversion, the first after the reset included, at its ideal code. The ``adc`` run prints the
       taps' time constant (``vcm_tau_ns``). The logic bench checks the count against its own
       constant, and the planted fault ``startup_count_short`` is caught by ``logic_bench``.
   * - DR14
     - The offset rows stated the comparator's offset at the top plates, whose input is attenuated
       to about 0.73 by the comparator's input and the extracted wiring, so the offset-sigma stretch
       row read 3.96 mV where the converter's input sees about 5.2 mV.
     - high
     - The ``comparator_offset`` run measures the attenuation from the input to the top plates on
       the extracted array in each sample and divides the comparator's offset by it.
     - Rows ``offset``, ``offset_low_supply`` and ``offset_sigma_stretch`` print the referred
       figure, and ``tests/test_referral.py`` refers a known offset through a known attenuation in
       both directions. The stretch row is printed as missed and stands in the open items.
   * - DR15
     - The routed logic drew 513 uW at typical from gate-level activity, 2.7 times the analog half,
       92 % of it in the clock.
     - high
     - The logic was redesigned: one flop's two outputs serve a cross-side pair, one flop serves the
       four gates of an LSB bit, every register group is clocked only at the edges at which it can
       change, and the mode and result registers sit behind the kit's clock gates.
     - Rows ``logic_power_continuous`` (at most 150 uW, goal 100 uW), ``logic_power_standby`` (at
       most 10 uW) and ``logic_gate_level`` (the self-checking bench on the routed netlist, no
       failure), all from the ``logic_flow`` run.
   * - DR16
     - The spread row read the P side's bit 7 over a 5.8 ns window (113.8 ps), while both sides over
       the tracking window read 122.8 ps at 1.08 V, slow, -40 C.
     - medium
     - The ``tg_switch`` run takes both sides over the whole tracking window with the model's own
       steps, and the TGs grew to 16 um and 24 um a unit (109.2 ps there).
     - Row ``tg_spread`` at every corner and in ``signoff/crossings.toml``, and the crossings table.
   * - DR17
     - The input common-mode range of 0.50 V to 0.70 V was qualified on the input set, and at
       0.50 V one input of a full-scale signal sits at 0.10 V, outside the input range.
     - medium
     - The datasheet states the common-mode range together with the differential swing, so that each
       input stays within 0.2 V to 1.0 V, and the node margin and the preamp headroom were run at
       the corners of that region.
     - The whole-circuit runs at full scale (±800 mV) at 0.60 V and at ±600 mV at 0.50 V and
       0.70 V, at 1.08 V with fast devices at 105 C and with slow devices at -40 C (datasheet,
       section Common mode).
   * - DR18
     - The start-up count pushes every continuous deck's first conversion about half a microsecond
       later, past the old decks' reads, and lengthens every whole-circuit run.
     - high
     - Every whole-circuit deck releases the reset at the end of the ramp and runs through the count,
       and the triggered sequence goes into ``adc_extracted`` rather than a new deck.
     - The first valid code of every whole-circuit run, and the CI time recorded in the README.
   * - DR19
     - A driver's two gates are equal while it drives, so one flop's Q and QN on one driver would
       short it, and the kit's clock gate costs 0.22 ns of the switch gates' 1 ns budget.
     - high
     - Each MSB driver keeps two flops, a flop's two outputs serve only a cross-side pair, and clock
       gates sit only before registers that drive no switch gate. ``data``, ``valid`` and ``busy``
       have an output budget of their own.
     - Rows ``driver_overlap`` and ``drive_while_tracking`` on every whole-circuit run, with the
       routed logic's delay, skew and skew within a driver in rows ``driver_overlap_routed_logic``
       and ``driver_overlap_routed_logic_fast``, and the self-checking bench on the routed netlist.
   * - DR20
     - A 1 uW standby budget for the logic can't be met while the start flop and the clock gate see
       the bit clock (about 6 uW at typical).
     - medium
     - The logic's standby budget is 10 uW at typical, and the analog half's standby current is
       budgeted apart from it.
     - Rows ``logic_power_standby`` (``logic_flow``), ``standby_current`` and
       ``standby_current_fast_hot`` (``adc_extracted``).
   * - DR21
     - Referred to the input, the offset sigma of about 5.2 mV misses the 4 mV stretch row, and
       layout can't lower a random offset.
     - medium
     - The stretch row is printed as missed at the referred figure. The comparator pair or the top
       node's capacitance is resized before the comparator is drawn, with settling and drift held.
     - Row ``offset_sigma_stretch`` at the referred figure, listed in the open items. The resizing
       is not done in this change.
   * - DR22
     - Drawing the comparator and the switches would drop the wire loads on the nets between blocks,
       and nothing would replace them.
     - medium
     - Loads on nets between blocks stay in the parents, re-estimated from a floor plan, and the
       compensation comb is trimmed again if the mid nodes move.
     - Not covered yet: the comparator and the switches are still schematics, and their layout is
       the next work.
