acabridge datasheet
===================

acabridge is an 8-bit, 10 MS/s fully differential SAR ADC for the analog input of a general-purpose
microcontroller, on IHP SG13G2 with sg13_lv devices. It samples the input on the bottom plates of the
MSB half of a 4+4 split-array capacitor DAC of 5 um x 5 um MIM units. A compensation capacitor across
the unit bridge, drawn as a metal comb in the array, keeps the steps at the bridge boundaries true
after extraction. A resistively loaded NMOS preamplifier and a StrongARM latch with an SR latch
compare the two top plates, and synchronous SAR logic sets one bit per period of a 100 MHz bit clock,
so a conversion takes ten periods. Full scale is 1.6 V differential between references of 1.0 V and
0.2 V, one LSB is 6.25 mV, and the output is straight binary with the 127/128 transition at 0 V.
The converter needs no trim, and every figure below is before trim.

.. code-block:: text

    vinp ──TG──┐                             ┌─────────── comparator ───────────┐
               ├── cdac_p (MSB, term) ─ top_p ─ preamp ─ strongarm ─ sr_latch ──┼── comp ──┐
    vinn ──TG──┤   cdac_n  bridge, LSB  top_n                 ▲ clk_cmp         │          │
               │       ▲ drivers on vrefp and vrefn     ▲ top and mid reset switches       ▼
               │       └──────── gate buffers ◄──────────────────── sar_logic ◄── clk, rst_n
    vrefp, vrefn ── vcm_divider (vcm_top 0.65 V, vcm_mid 0.60 V)   data[7:0], valid ──►

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - ``vinp``, ``vinn``
     - analog in
     - differential input, 0.2 V to 1.0 V on each side, sampled at the falling clock edge F1
   * - ``vrefp``, ``vrefn``
     - analog in
     - references, 1.0 V and 0.2 V. The DAC drivers switch the bottom plates between them, and the
       common-mode divider hangs between them
   * - ``clk``
     - in
     - bit clock, 100 MHz, 50 % duty
   * - ``rst_n``
     - in
     - reset of the SAR logic, active low. Release it between a rising and a falling edge, and the
       next falling edge is the sampling instant of the first conversion
   * - ``data[7:0]``
     - out
     - result, straight binary, updated at the falling edge F0 that ends a conversion
   * - ``valid``
     - out
     - high for one clock period from the edge at which ``data`` updates
   * - ``vdd``
     - supply
     - 1.08 V to 1.32 V, for the comparator, the switch gate buffers and the logic
   * - ``vdd_tg``
     - supply
     - the same supply, for the TG gate buffers alone, so that their power can be told apart
   * - ``vss``
     - ground
     - substrate, dummies and the array's shields

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply ``vdd``, ``vdd_tg``
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - ``vrefp``
     -
     - 1.0
     -
     - V
   * - ``vrefn``
     -
     - 0.2
     -
     - V
   * - Reference source resistance
     -
     -
     - 50
     - ohm
   * - Input source resistance, each side
     -
     -
     - 100
     - ohm
   * - Input level, each side
     - 0.2
     -
     - 1.0
     - V
   * - Input common mode
     - 0.50
     - 0.60
     - 0.70
     - V
   * - Bit clock
     -
     - 100
     -
     - MHz
   * - Clock edges (10 % to 90 %)
     -
     - 0.1
     -
     - ns

The locked corners of the sign-off are typical (tt devices, 1.2 V, 27 C), slow (ss devices, 1.08 V,
-40 C, worst-case resistors and capacitors) and fast (ff devices, 1.32 V, 105 C, best-case resistors
and capacitors). The crossings between them (slow devices at 105 C or at 1.32 V, fast devices at
1.08 V or at -40 C, and each device corner with the opposite passives) are run on the short benches
outside CI, and the rows that they added are met in the CI run.

Common mode
-----------

The top plates reset to vcm_top, 0.65 V, and the mid nodes to vcm_mid, 0.60 V, the 9/16 and 8/16 taps
of an rppd divider between the references, so both are the same at every supply. The top-plate level
is a narrow window at 1.08 V. Below it the preamplifier's input pair and tail run out of headroom at
the slow corner, and above it a plate that rises within 60 mV of the supply on the MSB trial turns
its off PMOS reset switch on, which leaks the sampled charge at 105 C.

The input common mode moves the plates too, because the bottom plates are sampled at the input
level and then switched to the references, whose mean on the MSB half is 0.575 V. A higher input
common mode lowers the plates at every decision and eats the preamplifier's headroom. A lower one
raises them toward the supply. The whole converter was run on the input set at the corners that
bound each side of the window (``signoff sim`` of ``adc`` at the slow corner with ``--at input_cm``,
and at the fast corner with ``--at vdd=1.08``, every block but the extracted array as its schematic).
These runs are of commit b566999, before the first stages of the switch gate buffers were made
small, which moves no node level. The row at 0.60 V is the CI run named under the electrical
characteristics.

.. list-table::
   :header-rows: 1
   :widths: 22 28 25 25

   * - Input common mode
     - Corner
     - Preamp headroom (at least 50 mV)
     - Node margin below VDD (at least 60 mV)
   * - 0.50 V
     - fast devices, 1.08 V, 105 C
     -
     - 65.9 mV
   * - 0.55 V
     - fast devices, 1.08 V, 105 C
     -
     - 101 mV
   * - 0.60 V
     - slow, and fast at 1.08 V (CI run)
     - 110 mV (slow)
     - 128 mV (fast at 1.08 V)
   * - 0.65 V
     - slow, 1.08 V, -40 C
     - 81.3 mV
     - 125 mV
   * - 0.70 V
     - slow, 1.08 V, -40 C
     - 52.7 mV
     - 126 mV

Every one of these runs returned the ideal codes of the input set. The input common mode must
therefore stay between 0.50 V and 0.70 V, and the design is centred on 0.60 V, the mean of the
references.

Timing of one conversion
------------------------

A conversion takes ten periods of the bit clock. Its falling edges are F0 to F9 and its rising edges
R0 to R9, 10 ns apart. The comparator decides while the buffered clock is high, and the logic reads
it and moves the DAC at the falling edges, so the DAC has the 5 ns low half to settle and the
comparator the 5 ns high half to decide.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Edge
     - What happens
   * - F0
     - The result of the previous conversion is registered, ``data`` and ``valid`` update, and the MSB
       and termination drivers release to high impedance.
   * - F0 plus one buffer delay
     - The TGs and the top and mid reset switches close together, the LSB drivers move to their
       preset (1000 on the P side, 0111 on the N side), and tracking starts.
   * - F1
     - The top and mid reset switches open. This is the sampling instant.
   * - R2
     - The TGs open.
   * - F2
     - The MSB and termination drivers take the MSB trial code, with the termination units on vrefn.
   * - R3 to R9, then R0 of the next conversion
     - The comparator decides bits 7 to 0.
   * - F3 to F9
     - Bit k is registered and the trial of bit k - 1 is applied.

Tracking lasts about 9.5 ns. The result of the input sampled at F1 appears at the next F0, 90 ns
later, and a new result appears every 100 ns. The drivers release at F0 before the TGs and reset
switches close, because the gate buffers of the TGs and switches have one more stage than the
drivers'. The whole-circuit run measures that break-before-make gap at every corner.

Electrical characteristics
--------------------------

Every figure comes from one ``.ci/run`` of commit 29125ec on a clean clone, which ran ``signoff run``
on each configuration, unless its row names another run. Minimum and maximum are over the three
locked corners, typical is the typical corner. The source column says what was simulated:
*extracted* is the whole circuit or the CDAC with the array extracted from its layout (Magic,
capacitance only) and every other block as its schematic with junction areas and estimated wire
loads, *schematic* has no drawn block in it, and *model* is the behavioural model with its parameters
from block runs at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 7 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source and run
   * - Resolution
     -
     - 8
     -
     - bit
     -
   * - Conversion rate (bit clock / 10)
     -
     - 10
     -
     - MS/s
     -
   * - Full scale, differential
     -
     - 1.6
     -
     - V
     - vrefp - vrefn on each side
   * - SNDR, -0.5 dBFS at 4.978 MHz, worst of five seeds
     - 48.91
     - 49.15
     - 49.15
     - dB
     - model, ``model``; the minimum is the slow corner, 49.10 dB at fast
   * - SFDR, same input
     - 61.6
     - 64.0
     - 67.0
     - dB
     - model, ``model``
   * - ENOB, same input
     - 7.83
     - 7.87
     - 7.87
     - bit
     - model, ``model``
   * - DNL, every code
     - -0.07
     -
     - 0.08
     - LSB
     - model, ``make linearity`` at each corner on the same clone, seed 1; no missing code
   * - INL, every code, end-point line
     - -0.09
     -
     - 0.10
     - LSB
     - model, ``make linearity`` as above
   * - Code error on the input set, offset removed
     -
     - 0
     - 0
     - LSB
     - extracted, ``adc_extracted``; the raw codes are the ideal ones at every corner
   * - Bridge-boundary step error, no mismatch
     - 0.010
     - 0.014
     - 0.026
     - LSB
     - extracted, ``cdac_extracted``
   * - Bridge-boundary step error, 30 mismatch samples at 1.08 V, slow, -40 C
     -
     -
     - 0.17
     - LSB
     - extracted, ``cdac_steps`` (sample 13)
   * - Offset, \|mean\| + 3 sigma, 30 samples
     -
     - 12.0
     - 12.3
     - mV
     - schematic, ``comparator_offset`` at typical and at slow. Referred to the input through the
       top-plate wiring, about 16 % more
   * - Offset sigma, 30 samples
     -
     - 3.96
     -
     - mV
     - schematic, ``comparator_offset``
   * - Comparator decision, 3.1 mV
     - 0.30
     - 0.42
     - 0.72
     - ns
     - schematic, ``comparator_decision``
   * - Comparator input noise, estimate
     - 0.24
     - 0.27
     - 0.32
     - mV rms
     - schematic ``.noise``, in the ``model`` bench; the StrongARM's share is left out
   * - Sampling time constant, 0.2 V to 1.0 V, source included
     - 503
     - 587 to 650
     - 860
     - ps
     - extracted, ``model`` block run
   * - Spread of the sampling time constant, 0.2 V to 1.0 V
     - 35
     - 62
     - 114
     - ps
     - schematic, ``tg_switch``
   * - Sampled capacitance, each side (16 units)
     - 553
     - 613
     - 673
     - fF
     - the unit's capacitance at each corner, from the ``model`` block run
   * - Analog and reference power
     - 140
     - 189
     - 260
     - uW
     - extracted, ``adc``
   * - SAR logic power, typical Liberty corner, ``comp`` toggling in half the periods
     -
     - 491
     -
     - uW
     - OpenROAD flow, ``logic_flow``
   * - Break-before-make at F0
     - 0.279
     - 0.419
     - 0.672
     - ns
     - extracted, ``adc``; 0.239 ns at fast and 0.635 ns at slow with the routed logic's 1 ns delay and
       40 ps skew at the bridges
   * - Highest top or mid node below VDD
     - 123
     - 239
     - 368
     - mV
     - extracted, ``adc``; 128 mV at 1.08 V, fast, 105 C
   * - Preamplifier headroom at a decision, 1.08 V, slow, -40 C
     - 110
     -
     -
     - mV
     - extracted, ``adc``
   * - CDAC array area
     -
     - 27,300
     -
     - um2
     - layout
   * - SAR logic cell area
     -
     - 4,012
     -
     - um2
     - OpenROAD flow, ``logic_flow``

No row of the specification is unmet. The converter's own rows, from the architecture's budgets and
the design review's cases, are in the README with their figures.

Power and figure of merit
-------------------------

.. image:: power.png
   :width: 640

At the typical corner the analog half and the references draw 188.8 uW: 109.3 uW from ``vdd`` (the
comparator with its bias, the driver and reset-switch gate buffers and the clock buffer), 24.8 uW from
``vdd_tg`` (the TG gate buffers), 45.6 uW from ``vrefp``, and 9.1 uW that ``vrefn`` sinks. The routed
SAR logic draws 491 uW in the flow's power report, most of it the clock energy of its 49 registers.
With the model's ENOB of 7.87 bit at typical, the Walden figure of merit P / (2^ENOB x 10 MS/s) is
81 fJ per conversion step for the analog half and the references alone, and 290 fJ with the logic.

Behavioural model
-----------------

The spectrum and the linearity over every code take too long on the transistors, so they come from a
real-number SystemVerilog model of the analog half (``model/acabridge_model.sv``). It runs against the
real SAR logic, takes every gate signal from it and returns the comparator's decision. While a TG
conducts, each bottom plate follows its input through ``dv/dt = (vin - v)/tau(v)``, with tau read at
nine levels from 0.2 V to 1.0 V. Once the top and mid reset switches open, the charge on each top and
mid node is fixed, and every driver move is solved on the two-node network of its side: the MSB
groups and the termination unit on the top node, the LSB groups on the mid node, the bridge unit and
the compensation between them, and the wiring of each node to ground. The comparator decides at each
rising edge with its offset and a Gaussian noise draw, and kT/C noise is added on each node as the
reset switches open.

The model bench (``model``) takes every parameter from block runs at the corner being judged, through
the same device models and the same netlists as the other benches, with the CDAC extracted from the
drawn array:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Parameter
     - Block run
   * - Bit weights: each group's systematic unit error, the top-node and mid-node wiring, the
       bridge and its compensation
     - the extracted array with its real drivers, fitted to the carries from 128 to 127 down to 1 to
       0 made just after a reset, where the converter decides, and to the node steps
   * - Unit mismatch
     - the kit's cap_cmim law, 1 % over the square root of the area in um2, so 0.2 % for the
       5 um x 5 um unit, drawn for each of the 64 units from the seed
   * - Sampling time constant tau(v)
     - a transient of the 100 ohm source, the TGs and the CDAC together at each level
   * - Comparator offset
     - a bisection of the comparator at the plate level, nominal sample
   * - Comparator noise
     - ``.noise`` of the comparator with its StrongARM precharging, the preamplifier's integrated
       output noise over its low-frequency gain. This is an estimate: ngspice has no periodic noise
       analysis, and the StrongARM's own noise, which the preamplifier's gain divides, is left out
   * - Decision time
     - the comparator at 3.1 mV

The model converts a -0.5 dBFS sine at 4.978 MHz (bin 2039 of 4096, coherent) with five fixed seeds of
mismatch and noise, and the worst seed's SNDR is the figure. With every error at zero the model returns
the ideal codes of the input set, and its SNDR is 49.5 dB, the quantisation limit at -0.5 dBFS. On the
input set with mismatch and noise off, the model and the whole circuit give the same codes at every
corner (row ``model_agreement``, within 1 LSB).

SAR logic
---------

The SAR logic (``rtl/sar_logic.sv``) is a falling-edge phase counter with one register for every switch
gate, so no gate can glitch between two registered states, and one rising-edge register that opens
the TGs at R2. It is placed and routed by the stock OpenROAD flow on sg13g2_stdcell (``flow/run.sh``)
and timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 %
derate. Every time counts from the ``clk`` pin, because the comparator and the DAC see the bit clock
there too.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Constraint
     - Value
     - Origin
   * - Latest arrival of ``comp`` after a rising edge
     - 3.0 ns
     - the specification's comparator decision limit (the design decides in 0.72 ns at 1.08 V, slow,
       -40 C)
   * - Earliest arrival of ``comp``
     - 0 ns
     - the SR latch holds the last decision until the edge
   * - Latest output, from the clock edge
     - 1.0 ns
     - 4 ns of DAC settling, counted from the logic's output edge, inside the 5 ns low half
   * - Lag of a driver gate behind a TG or reset-switch gate at F0
     - 0.04 ns
     - the break-before-make gap, at least 0.1 ns, which is 0.24 ns at 1.32 V, fast, 105 C with this lag

The routed logic, from the ``logic_flow`` run of the CI run named above:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - 0.090 ns
     - 0.61 ns
   * - Worst hold slack
     - 0.006 ns
     - 0.026 ns
   * - Latest output after the clock edge
     - 0.910 ns
     - 0.394 ns
   * - Largest lag of a driver gate behind a switch gate
     - 0.034 ns
     - 0.015 ns
   * - Routing violations
     - 0
     - 0

The logic has 49 registers (synthesis merges the two gates of each driver, which are equal), 4,012 um2
of cells on a 143 um x 143 um die. The hold repair put one buffer on ``top_reset_n`` to keep the driver
gates within 0.04 ns of it. Whole-circuit runs with every logic output 1 ns after its clock edge and
the driver gates a further 40 ps late return the ideal codes at 1.08 V, slow, -40 C and keep the
break-before-make gap above 0.1 ns at the slow and fast corners (rows ``codes_routed_logic``,
``release_gap_routed_logic`` and ``release_gap_routed_logic_fast``).

Curves
------

The curves are drawn by ``scripts/datasheet_plots.py`` (``make datasheet-plots``) from the run folders
of the CI run named above, and the DNL and INL from ``make linearity`` at the slow corner on the same
clone.

The model's output spectrum at the worst corner (slow, 1.08 V, -40 C), worst of the five seeds. The
third harmonic, which the sampling time constant's spread over the input range sets, is the largest
spur.

.. image:: spectrum.png
   :width: 640

DNL and INL of every code from the model at the slow corner (a ramp of 32,768 conversions, about 128
for each code, with mismatch, kT/C and comparator noise of seed 1).

.. image:: linearity.png
   :width: 640

The input set on the whole circuit with the extracted array and on the model, at each corner. Each
input sits half an LSB from a transition: the MSB transition (127/128), the two nearest bridge
boundaries (111/112 and 143/144), and one input near each end of the range. Circuit and model give
the ideal codes at every corner.

.. image:: transfer.png
   :width: 720

The drawn CDAC array: 10 x 10 cap_cmim units of 5 um x 5 um, the 64 active units in the 8 x 8 core in
common centroid and a ring of 36 dummies, with the two Metal5 trim combs of the bridge compensation.

.. image:: cdac_layout.png
   :width: 640

Limitations
-----------

- The comparator noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis
  and its devices are silent in a transient. It holds the preamplifier's noise and leaves out the
  StrongARM's, which the preamplifier's gain of about 4.4 to 5.7 divides. In the model with every
  other error at zero, 0.5 mV rms of comparator noise costs 0.36 dB of SNDR.
- The model's top node has one linear wiring capacitance, so it gives the top plates' large swings on
  the MSB trial about 2 % off. The codes do not depend on it, because every decision is taken with the
  plates near their reset level, and the bit weights are fitted there.
- The SAR logic's power is the flow's estimate at the typical Liberty corner with ``comp`` toggling in
  half the clock periods. It was not simulated.
- The logic flow extracts one set of parasitics for both Liberty corners.
