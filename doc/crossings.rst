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
trial comes closest to the supply. Those two cases set the width of the top switch.

Results
-------

Every figure below comes from the schematic (cells with estimated wire loads, no layout), from one
``make crossings`` on commit fed8b98. For each crossing that target runs::

    signoff sim signoff/acabridge.toml tg_switch cdac_settling cdac_tracking cdac_drift cdac_steps \
        comparator_decision comparator_offset --samples 0 --corner CORNER --at ...

with ``signoff/crossings.toml`` in place of ``signoff/acabridge.toml`` for the passive crossings.
The offset is the nominal one, without mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - TG time-constant spread (ps)
     - DAC settling (LSB)
     - Tracking (LSB)
     - Drift (LSB)
     - Bridge step (LSB)
     - Decision (ns)
     - Offset (mV)
   * - slow, 1.08 V, 105 C
     - 70.9
     - 0.019
     - 0.0016
     - 0.0030
     - 0.027
     - 0.681
     - 0.013
   * - slow, 1.32 V, -40 C
     - 51.2
     - 0.0005
     - 0.071
     - 0.0004
     - 0.049
     - 0.395
     - 0.013
   * - slow, 1.32 V, 105 C
     - 48.2
     - 0.013
     - 0.010
     - 0.0006
     - 0.036
     - 0.425
     - 0.013
   * - fast, 1.08 V, 105 C
     - 63.7
     - 0.028
     - 0.0029
     - 0.043
     - 0.029
     - 0.426
     - -0.138
   * - fast, 1.08 V, -40 C
     - 67.4
     - 0.012
     - 0.0026
     - 0.0012
     - 0.050
     - 0.436
     - 0.013
   * - fast, 1.32 V, -40 C
     - 56.4
     - 0.0095
     - 0.0014
     - 0.0002
     - 0.064
     - 0.278
     - -0.013
   * - slow, 1.08 V, -40 C, best-case passives
     - 96.2
     - 0.0017
     - 0.0008
     - 0.0003
     - 0.045
     - 0.727
     - 0.013
   * - fast, 1.32 V, 105 C, worst-case passives
     - 34.8
     - 0.0078
     - 0.0003
     - 0.018
     - 0.034
     - 0.300
     - -0.013
   * - limit
     - 120
     - 0.1
     - 0.1
     - 0.05
     - 0.25
     - 3
     -

Every figure is within its row's limit. The offset with mismatch (30 samples, ``signoff sim
signoff/crossings.toml comparator_offset``) gives an absolute mean plus 3 sigma of 12.6 mV at slow
devices with best-case passives (sigma 4.17 mV) and 11.5 mV at fast devices with worst-case ones
(sigma 3.84 mV), against 25 mV.

Cases that failed
-----------------

Before the common mode was lowered and the reset switches and the preamp tail were redrawn, three
crossings failed: the drift at 1.08 V with fast devices at 105 C (2.33 LSB) and with slow devices at
105 C (0.25 LSB), and the DAC settling at 1.08 V with slow devices at 105 C (0.17 LSB). On the way,
the tracking error at 1.32 V with slow devices at -40 C (1.09 LSB with the first-cut top switch) and
the drift there (0.14 LSB with a long preamp tail) failed as well. The design notes give each cause
and fix. Each of these cases is kept as a row with ``at`` in ``signoff/acabridge.toml``, beside the
node-peak row of the whole circuit at 1.08 V with fast devices at 105 C:

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Figure
   * - ``top_plate_drift_low_supply_hot``
     - fast, 1.08 V, 105 C
     - 0.043 LSB
   * - ``top_plate_drift_slow_hot``
     - slow, 1.08 V, 105 C
     - 0.0030 LSB
   * - ``top_plate_drift_high_supply_cold``
     - slow, 1.32 V, -40 C
     - 0.0004 LSB
   * - ``dac_settling_slow_hot``
     - slow, 1.08 V, 105 C
     - 0.019 LSB
   * - ``tracking_high_supply_cold``
     - slow, 1.32 V, -40 C
     - 0.071 LSB
   * - ``node_peak_low_supply_hot``
     - fast, 1.08 V, 105 C, whole circuit
     - 70.5 mV below VDD

The passive crossings keep the short rows in ``signoff/crossings.toml``, which CI runs beside the
main configuration. The margins at the two crossings that set the top switch are small: 0.071 LSB of
tracking error against 0.1 LSB, and 0.043 LSB of drift against 0.05 LSB.
