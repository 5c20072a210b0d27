Crossings
=========

The locked corners pair each process with one end of the supply and temperature ranges: slow devices
at 1.08 V and -40 C, fast devices at 1.32 V and 105 C, each with passives of the same side. The
converter also has to work where the ranges cross, so each block's shortest bench is run once at
every crossing. The supply and temperature crossings use the locked corners with ``--at``. The
passive crossings (slow devices with best-case resistors and capacitors, fast devices with worst-case
ones) are corners of the project's own in ``signoff/crossings.toml``.

The reset switches are weakest with slow devices at -40 C and 1.32 V, where their n-well bias is
highest. The top plate leaks most with fast devices at 105 C and 1.08 V, where a plate on the MSB
trial comes closest to the supply. Those two cases set the width of the top switch. The drivers are
slowest with slow devices at 105 C, which sets their width per unit of load.

Results
-------

Every figure below comes from one ``make crossings`` on commit b7507e9, with the CDAC array
extracted from its layout and every other block from its schematic. For each crossing that target
runs::

    signoff sim signoff/acabridge.toml tg_switch cdac_settling cdac_tracking cdac_drift cdac_steps \
        comparator_decision comparator_offset --samples 0 --corner CORNER --at ...

with ``signoff/crossings.toml`` in place of ``signoff/acabridge.toml`` for the passive crossings.
The offset is the nominal one, without mismatch, referred to the input by the array's attenuation.
The offset with mismatch at the passive crossings is a row of ``signoff/crossings.toml``
(30 samples), which CI runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - TG time-constant spread (ps)
     - DAC settling (LSB)
     - Tracking (LSB)
     - Drift (LSB)
     - Bridge step (LSB)
     - Decision (ns)
     - Offset, referred to the input (mV)
   * - slow, 1.08 V, 105 C
     - 83.7
     - 0.023
     - 0.018
     - 0.0055
     - 0.018
     - 0.681
     - 0.017
   * - slow, 1.32 V, -40 C
     - 77.9
     - 0.0017
     - 0.0086
     - 0.00086
     - 0.021
     - 0.395
     - 0.017
   * - slow, 1.32 V, 105 C
     - 65.7
     - 0.012
     - 0.017
     - 0.0016
     - 0.011
     - 0.425
     - -0.017
   * - fast, 1.08 V, 105 C
     - 82.0
     - 0.018
     - 0.035
     - 0.027
     - 0.021
     - 0.426
     - -0.122
   * - fast, 1.08 V, -40 C
     - 85.3
     - 0.013
     - 0.032
     - 0.0026
     - 0.020
     - 0.436
     - 0.018
   * - fast, 1.32 V, -40 C
     - 74.2
     - 0.0053
     - 0.034
     - 0.00038
     - 0.020
     - 0.278
     - 0.018
   * - slow, 1.08 V, -40 C, best-case passives
     - 103.6
     - 0.0017
     - 0.025
     - 0.00058
     - 0.028
     - 0.727
     - 0.017
   * - fast, 1.32 V, 105 C, worst-case passives
     - 46.9
     - 0.0059
     - 0.025
     - 0.014
     - 0.0099
     - 0.300
     - 0.017
   * - limit
     - 120
     - 0.1
     - 0.1
     - 0.05
     - 0.25
     - 3
     -

Every figure is within its row's limit. The closest are the time-constant spread with slow devices
and best-case passives (103.6 ps against 120 ps) and the drift at 1.08 V with fast devices at 105 C
(0.027 LSB against 0.05 LSB). The spread is taken on both sides over the whole tracking window, with
the wider TGs of 16 um and 24 um a unit. They raised the spread at the crossings where the devices
are strong (from 57 to 74 ps with fast devices at 1.32 V, -40 C) and lowered it where they are weak.

Cases that failed
-----------------

On the schematic of the first cut, with the plates at 0.85 V, three crossings failed: the drift at
1.08 V with fast devices at 105 C (2.33 LSB) and with slow devices at 105 C (0.25 LSB), and the DAC
settling at 1.08 V with slow devices at 105 C (0.17 LSB). While the common mode was lowered, the
tracking at 1.32 V with slow devices at -40 C (1.09 LSB with the first-cut top switch) and the drift
there (0.14 LSB with a long preamp tail) failed as well. Once the benches simulated the extracted
array, the tracking at 1.32 V, slow, -40 C failed again (0.147 LSB with a 24 um top switch), and
bit 4 settled too slowly with slow devices at 105 C and with best-case passives (0.11 to 0.19 LSB),
which also read as 0.057 LSB of drift. The design notes give each cause and fix. Each case is kept
as a row with ``at`` in ``signoff/acabridge.toml``, beside the node-peak row of the whole circuit at
1.08 V with fast devices at 105 C, and the passive crossings keep their short rows in
``signoff/crossings.toml``, which CI runs beside the main configuration:

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Figure in the table above
   * - ``top_plate_drift_low_supply_hot``
     - fast, 1.08 V, 105 C
     - 0.027 LSB
   * - ``top_plate_drift_slow_hot``
     - slow, 1.08 V, 105 C
     - 0.0055 LSB
   * - ``top_plate_drift_high_supply_cold``
     - slow, 1.32 V, -40 C
     - 0.00086 LSB
   * - ``dac_settling_slow_hot``
     - slow, 1.08 V, 105 C
     - 0.023 LSB
   * - ``tracking_high_supply_cold``
     - slow, 1.32 V, -40 C
     - 0.0086 LSB
   * - ``node_peak_low_supply_hot``
     - fast, 1.08 V, 105 C, whole circuit
     - given with the CI run in the README
