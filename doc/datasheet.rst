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
A ``start`` pin gives conversions on demand or back to back, and between conversions the converter
stands by with its preamplifier and comparator clock off. The converter needs no trim, and every
figure below is before trim.

.. code-block:: text

    vinp ──TG──┐                             ┌─────────── comparator ───────────┐
               ├── cdac_p (MSB, term) ─ top_p ─ preamp ─ strongarm ─ sr_latch ──┼── comp ──┐
    vinn ──TG──┤   cdac_n  bridge, LSB  top_n        ▲ bias_on    ▲ clock_gate      │          │
               │       ▲ drivers on vrefp and vrefn     ▲ top and mid reset switches       ▼
               │       └──────── gate buffers ◄──────────────── sar_logic ◄── clk, rst_n, start
    vrefp, vrefn ── vcm_divider (vcm_top 0.65 V, vcm_mid 0.60 V)   data[7:0], valid, busy ──►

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
     - reset of the SAR logic, active low. Release it between a rising and a falling edge. The
       start-up count of 70 periods follows, and the first sampling instant is the 71st falling
       edge after the release
   * - ``start``
     - in
     - registered at a rising edge. High: convert, and keep converting back to back while it stays
       high. Low at the end of a conversion: stand by
   * - ``data[7:0]``
     - out
     - result, straight binary, updated at the falling edge F0 that ends a conversion
   * - ``valid``
     - out
     - high for one clock period from the edge at which ``data`` updates
   * - ``busy``
     - out
     - high from the registered ``start`` to the falling edge at which ``data`` updates, and through
       the start-up count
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
   * - Input common mode (full scale at 0.60 V only, see Common mode)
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
raises them toward the supply.

Each input must stay within 0.2 V to 1.0 V, so a full-scale input (±800 mV differential) needs an
input common mode of 0.60 V. A smaller signal allows the common mode to move as long as half the
differential swing plus the common mode's distance from 0.60 V stays within 0.4 V, for example
±600 mV at 0.50 V or at 0.70 V. The whole converter was run at the corners of that region
(``signoff sim`` of the ``adc`` bench at commit b7507e9 with ``--at input_cm``, ``input0`` and
``input7``, the extracted array and every other block as its schematic), at the two corners that
bound each side of the window:

.. list-table::
   :header-rows: 1
   :widths: 24 28 24 24

   * - Input common mode, swing
     - Node margin below VDD, 1.08 V, fast, 105 C (at least 60 mV)
     - Node margin, slow, 1.08 V, -40 C
     - Preamp headroom, slow (at least 50 mV)
   * - 0.50 V, ±600 mV
     - 101.9 mV
     - 85.0 mV
     - 204.8 mV
   * - 0.60 V, ±800 mV
     - 103.2 mV
     - 86.0 mV
     - 139.8 mV
   * - 0.70 V, ±600 mV
     - 119.9 mV
     - 114.2 mV
     - 74.8 mV

Every one of these runs returned the codes of its inputs (0 and 255 at full scale, 31 or 32 and 224
at ±600 mV, whose levels sit on a threshold). The design is centred on 0.60 V, the mean of the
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

Start-up, triggered conversions and standby
-------------------------------------------

After ``rst_n`` is released the logic runs a start-up count of 70 periods with the preamplifier's bias
on and the plates held on the common-mode taps. The taps settle with a time constant of 95.7 ns at
1.08 V, slow, -40 C (75 ns at typical, 63 ns fast), so the first sampling instant, 710 ns after the
release, comes 7.4 time constants later. During the count the logic takes no ``start`` and raises no
``valid``, and ``busy`` is high.

.. list-table::
   :header-rows: 1
   :widths: 14 28 28 30

   * - Mode
     - Entered
     - What runs
     - Timing
   * - continuous
     - ``start`` high at the end of a conversion or of the count
     - everything
     - one result every 10 periods (10 MS/s), as in the table above
   * - triggered
     - ``start`` registered high in standby
     - the bias at once, the comparator clock from the sampling instant on
     - sampling instant F1 at the 4th falling edge after the registered ``start``, ``data`` and
       ``valid`` at the 13th
   * - standby
     - ``start`` low at the F0 that ends a conversion, or at the end of the count
     - the common-mode divider, and the ``start`` register and clock root of the logic
     - the tracking state of phase 0: drivers of the MSB half released, TGs on, reset switches
       closed, LSB half on its preset

In standby the preamplifier's bias branch is open (a PMOS between the supply and the bias resistor)
and its bias node is pulled to vss, so the tail carries only leakage, and the comparator's clock is
stopped low by ``clock_gate``, a NAND and an inverter in front of its clock buffer. The divider stays
on, because its 1 pF taps would need several hundred nanoseconds to recover, so a triggered
conversion needs no new start-up count. When ``start`` is registered, ``bias_on`` rises at once and
the tail is within 1 % of its final current 4.6 ns later at the slow corner, well before the sampling
instant 35 ns later. ``compare_on`` changes only at falling edges, while the bit clock is low, so the
comparator sees whole pulses only (a gated pulse is within 4 ps of the bit clock's high time).

Electrical characteristics
--------------------------

Every figure comes from one ``.ci/run`` of commit b7507e9 on a clean clone, which ran ``signoff run``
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
     - start held high; triggered conversions take 13 periods from the registered start
   * - Full scale, differential
     -
     - 1.6
     -
     - V
     - vrefp - vrefn on each side
   * - SNDR, -0.5 dBFS at 4.978 MHz, worst of 20 seeds
     - 48.93
     - 48.98
     - 49.03
     - dB
     - model, ``model``; the minimum is the slow corner, and 48.70 dB at 1.08 V, fast, 105 C
   * - SFDR, same input
     - 62.5
     - 62.7
     - 65.8
     - dB
     - model, ``model``
   * - ENOB, same input
     - 7.83
     - 7.84
     - 7.85
     - bit
     - model, ``model``
   * - DNL, every code
     - -0.095
     -
     - 0.097
     - LSB
     - model, ``make linearity`` at each corner on the same commit, seed 1; no missing code
   * - INL, every code, end-point line
     - -0.080
     -
     - 0.100
     - LSB
     - model, ``make linearity`` as above
   * - Code error on the input set, offset removed
     -
     - 0
     - 0
     - LSB
     - extracted, ``adc`` and ``adc_extracted``; the raw codes are the ideal ones at every corner,
       the first after the start-up count and the one after a standby included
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
   * - Offset referred to the input, \|mean\| + 3 sigma, 30 samples
     -
     - 15.9
     - 15.9
     - mV
     - schematic comparator, attenuation from the extracted array, ``comparator_offset`` at typical
       and at slow (15.8 mV)
   * - Offset sigma referred to the input, 30 samples
     -
     - 5.24
     -
     - mV
     - as above; 3.84 mV at the comparator, over the 4 mV stretch row
   * - Attenuation from the input to the top plates
     - 0.715
     - 0.732
     - 0.748
     -
     - extracted array, ``comparator_offset``; the comparator's offset and noise count
       1/attenuation times at the input
   * - Comparator decision, 3.1 mV
     - 0.30
     - 0.42
     - 0.73
     - ns
     - schematic, ``comparator_decision``
   * - Comparator input noise at the top plates, estimate
     - 0.25
     - 0.29
     - 0.34
     - mV rms
     - schematic ``.noise`` of the preamplifier and the StrongARM's response to input pulses, in
       the ``model`` bench
   * - The same, referred to the input
     - 0.34
     - 0.40
     - 0.48
     - mV rms
     - as above, divided by the attenuation
   * - Sampling time constant, 0.2 V to 1.0 V, source included
     - 549
     - 624 to 702
     - 884
     - ps
     - extracted, ``model`` block run
   * - Spread of the sampling time constant, 0.2 V to 1.0 V, both sides
     - 47
     - 78
     - 109
     - ps
     - extracted, ``tg_switch``
   * - Sampled capacitance, each side (16 units)
     - 553
     - 613
     - 673
     - fF
     - the unit's capacitance at each corner, from the ``model`` block run
   * - Analog and reference power, continuous
     - 149
     - 202
     - 279
     - uW
     - extracted, ``adc``
   * - Analog supply current in standby (vdd, vdd_tg)
     -
     - 0.017
     - 1.39
     - uA
     - extracted, ``adc_extracted``; the divider's 12.7 uA flows from the references
   * - Analog and reference energy of a triggered conversion above standby
     - 15.1
     - 21.2
     - 29.9
     - pJ
     - extracted, ``adc_extracted``, from the registered start to 5 ns after the F0 that ends it
   * - Preamplifier tail at the sampling instant, off its final current
     -
     - 0.09
     - 0.13
     - %
     - extracted, ``adc_extracted``, every conversion
   * - Start-up time, release of the reset to the first sampling instant
     -
     - 710
     -
     - ns
     - 70 periods of the start-up count
   * - SAR logic power, typical Liberty corner, continuous
     -
     - 144
     -
     - uW
     - routed netlist, gate-level activity, ``logic_flow``
   * - SAR logic power, typical Liberty corner, standby
     -
     - 7.9
     -
     - uW
     - as above
   * - Break-before-make at F0
     - 0.344
     - 0.458
     - 0.673
     - ns
     - extracted, ``adc``; 0.264 ns at fast and 0.578 ns at slow with the routed logic's 1 ns
       delay, 40 ps skew and skew within a driver at the bridges
   * - Highest top or mid node below VDD
     - 94.6
     - 234
     - 356
     - mV
     - extracted, ``adc``; 111 mV at 1.08 V, fast, 105 C
   * - Preamplifier headroom at a decision, 1.08 V, slow, -40 C
     - 140
     -
     -
     - mV
     - extracted, ``adc``
   * - CDAC array area
     -
     - 27,271
     -
     - um2
     - layout
   * - SAR logic cell area
     -
     - 3,271
     -
     - um2
     - OpenROAD flow, ``logic_flow``

Every binding row of the specification is met. The offset-sigma stretch row is missed once the
offset is referred to the input, and stands in the open items. The converter's own rows, from the
architecture's budgets and the design review's cases, are in the README with their figures.

Power and figure of merit
-------------------------

.. image:: power.png
   :width: 640

At the typical corner and 10 MS/s the analog half and the references draw 201.6 uW: 111.4 uW from
``vdd`` (the comparator with its bias, the driver and reset-switch gate buffers and the clock buffer),
34.2 uW from ``vdd_tg`` (the TG gate buffers), 46.6 uW from ``vrefp``, and 9.4 uW that ``vrefn``
sinks. The routed SAR logic draws 144.2 uW, from OpenSTA's power of the routed netlist with the
activity of the self-checking bench run on it. OpenSTA adds a clock pin's unconditional
internal-power table to its conditional ones, so each flop and latch counts about twice its Liberty
clock energy, and that figure is high by that much. With the model's ENOB of 7.84 bit at typical,
the Walden figure of merit P / (2^ENOB x 10 MS/s) is 88 fJ per conversion step for the analog half
and the references alone, and 151 fJ with the logic.

In standby the analog supplies draw 0.017 uA, the common-mode divider 15.3 uW from the references and
the logic 7.9 uW, 23.2 uW in all. A triggered conversion takes 21.2 pJ from the analog supplies and
the references above the standby, and the logic about 13.6 pJ (its continuous power less its standby
power, over one conversion), so triggered conversions at a rate f draw about 23.2 uW + 34.8 pJ x f,
up to 7.7 MS/s, one conversion every 13 periods. The curve below is computed from those measured
figures, not simulated at each rate. The point at 10 MS/s is the measured power with ``start`` held
high (345.7 uW), which needs no wake-up between conversions.

.. image:: power_rate.png
   :width: 640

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
     - a bisection of the comparator at the plate level, nominal sample, at the top plates
   * - Comparator noise
     - ``.noise`` of the comparator with its StrongARM precharging, the preamplifier's integrated
       output noise over its low-frequency gain, and the StrongARM's share from its response to short
       input pulses through one decision, weighted by its input pair's channel noise and divided by
       the preamplifier's gain, added in power. This is an estimate: ngspice has no periodic noise
       analysis
   * - Decision time
     - the comparator at 3.1 mV

The model converts a -0.5 dBFS sine at 4.978 MHz (bin 2039 of 4096, coherent) with twenty fixed seeds
of mismatch and noise, and the worst seed's SNDR is the figure. With every error at zero the model returns
the ideal codes of the input set, and its SNDR is 49.5 dB, the quantisation limit at -0.5 dBFS. On the
input set with mismatch and noise off, the model and the whole circuit give the same codes at every
corner (row ``model_agreement``, within 1 LSB).

SAR logic
---------

The SAR logic (``rtl/sar_logic.sv``) keeps the trial code in the flops that drive the DAC, so the phase
of a conversion is read from them, and a small control register runs the start-up count, the standby
and the wake-up wait. One flop's two outputs serve a cross-side pair of gates (``p_on_n_p[i]`` with
``n_on_n[i]``, ``n_on_p[i]`` with ``p_on_n_n[i]``), which are complements in every state, and one flop
serves the four gates of an LSB bit, whose two gates on each side are always equal. Every register
group is clocked only at the edges at which it may change, through a latch and a NOR gate at the clock
root, and the control and result registers sit behind the kit's clock gates. In standby only the
``start`` register and the clock root see the bit clock. The logic is placed and routed by the stock
OpenROAD flow on sg13g2_stdcell (``flow/run.sh``) and timed at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate. Every time counts from the ``clk`` pin, because the
comparator and the DAC see the bit clock there too.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Constraint
     - Value
     - Origin
   * - Latest arrival of ``comp`` after a rising edge
     - 3.0 ns
     - the specification's comparator decision limit (the design decides in 0.73 ns at 1.08 V, slow,
       -40 C)
   * - Latest switch-gate output, from the clock edge
     - 1.0 ns
     - 4 ns of DAC settling, counted from the logic's output edge, inside the 5 ns low half
   * - Latest ``data``, ``valid`` and ``busy``, from the clock edge
     - 3.0 ns
     - the half period less 2 ns for the microcontroller's pads and setup
   * - Latest ``bias_on`` and ``compare_on``, from the clock edge
     - 4.0 ns
     - the half period less 1 ns for the enable's buffer and the clock gate's input
   * - Lag of a driver gate behind a TG or reset-switch gate at F0
     - 0.04 ns
     - the break-before-make gap, at least 0.1 ns
   * - Lead of the gate that turns a driver's device on over the gate that turns its other device off
     - 0.06 ns slow, 0.04 ns fast
     - the gate buffers' own gap, at least 94 ps and 67 ps for the single-unit drivers

The routed logic, from the ``logic_flow`` run of the CI run named above:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Worst setup slack, both corners
     - 0.000 ns (a clock-gate latch borrows time)
   * - Worst hold slack, both corners (the driver-to-switch skew check)
     - 0.055 ns
   * - Worst register-to-register hold slack
     - 0.087 ns
   * - Latest switch-gate output, slow and fast
     - 0.932 ns and 0.407 ns
   * - Latest ``data``, ``valid``, ``busy`` and enable output
     - 1.525 ns
   * - Lag of a driver gate behind a switch gate, slow and fast
     - -0.047 ns and -0.015 ns (the drivers lead)
   * - Lead within a driver, slow and fast
     - 0.049 ns and 0.023 ns
   * - Routing violations
     - 0
   * - Registers
     - 33 flops, 4 latches and 2 clock gates
   * - Power at the typical Liberty corner, continuous and standby
     - 144.2 uW and 7.9 uW
   * - Self-checking bench on the routed netlist (780 conversions), failed checks
     - 0

Whole-circuit runs with every logic output 1 ns after its clock edge, the driver gates a further
40 ps late and the two gates of each driver 60 ps apart in the order that eats the gate buffers' gap
return the ideal codes at 1.08 V, slow, -40 C, keep the break-before-make gap above 0.1 ns at the
slow and fast corners (40 ps apart there) and never have both devices of a driver on.

Curves
------

The curves are drawn by ``scripts/datasheet_plots.py`` (``make datasheet-plots``) from the run folders
of the CI run named above, and the DNL and INL from ``make linearity`` at the slow corner on the same
clone.

The model's output spectrum at the worst corner (slow, 1.08 V, -40 C), worst of the twenty seeds. The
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

Total power against the rate of triggered conversions is under Power and figure of merit.

The drawn CDAC array: 10 x 10 cap_cmim units of 5 um x 5 um, the 64 active units in the 8 x 8 core in
common centroid and a ring of 36 dummies, with the two Metal5 trim combs of the bridge compensation.

.. image:: cdac_layout.png
   :width: 640

Limitations
-----------

- The comparator noise is an estimate from ``.noise`` and from the StrongARM's response to input
  pulses, because ngspice has no periodic noise analysis and its devices are silent in a transient.
- The offset sigma referred to the input, 5.24 mV at typical, misses the specification's 4 mV stretch
  row. The comparator pair or the top node's capacitance is to be resized before the comparator is
  drawn.
- The model's top node has one linear wiring capacitance, so it gives the top plates' large swings on
  the MSB trial about 2 % off. The codes do not depend on it, because every decision is taken with the
  plates near their reset level, and the bit weights are fitted there.
- The SAR logic's power comes from a zero-delay gate-level simulation, so glitches are not counted,
  and OpenSTA counts each flop's and latch's clock energy about twice. The 100 uW goal for continuous
  conversion is missed.
- The logic flow extracts one set of parasitics for both Liberty corners.
- Only the CDAC array is drawn. The comparator, the switches and the clock gate are schematics with
  estimated wire loads.
