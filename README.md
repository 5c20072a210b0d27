# acabridge

acabridge is an 8-bit, 10 MS/s fully differential SAR ADC for the analog input of a general-purpose
microcontroller, on IHP SG13G2 with sg13_lv devices. The input is sampled on the bottom plates of the
MSB half of a 4+4 split-array capacitor DAC. A compensation capacitor across the unit bridge keeps the
bridge-boundary steps true, a resistively loaded NMOS preamplifier and a StrongARM latch with an SR
latch compare the two top plates, and synchronous SAR logic sets one bit per cycle of a 100 MHz bit
clock. Full scale is 1.6 V differential between references of 1.0 V and 0.2 V, so one LSB is 6.25 mV,
and the output is straight binary. A `start` pin gives conversions on demand or back to back, and
between conversions the converter stands by with its preamplifier and comparator clock off. The
capacitor array is drawn, and every bench simulates its extracted netlist.

```
 vinp ──TG──┐                             ┌─────────── comparator ───────────┐
            ├── cdac_p (MSB, term) ─ top_p ─ preamp ─ strongarm ─ sr_latch ──┼── comp ──┐
 vinn ──TG──┤   cdac_n  bridge, LSB  top_n        ▲ bias_on    ▲ clock_gate      │          │
            │       ▲ drivers on vrefp and vrefn     ▲ top and mid reset switches       ▼
            │       └──────── gate buffers ◄──────────────── sar_logic ◄── clk, rst_n, start
 vrefp, vrefn ── vcm_divider (vcm_top 0.65 V, vcm_mid 0.60 V)   data[7:0], valid, busy ──►
```

## Results

Every figure below comes from one `.ci/run` of commit b7507e9 on a clean clone, which ran `signoff run`
on the three configurations in `signoff/`. A second clean-clone run, of commit e025381 (the reset
test's bench command, the datasheet's plot script and documents since), gave the same figures, and its
verdicts were `SIGNOFF PASS` for `cdac` and `crossings` and `SIGNOFF OPEN` for `acabridge`, whose one
open item is the 100 uW goal on the logic's power (below). The CDAC array is its extracted layout (Magic, capacitance
only) in every bench, and every other block is its schematic, with junction areas and estimated wire
loads. The SNDR comes from the behavioural model, with its parameters from block runs at the same
corner. The worst value over the locked corners is given, with the corner that gave it: typical is
1.2 V, 27 C, slow is 1.08 V, -40 C with worst-case passives, fast is 1.32 V, 105 C with best-case
passives. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has minimum, typical and maximum of
each figure and the curves.

| Row of the specification | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Codes of the input set, offset removed, typical | at most 1 LSB | 0 LSB (codes 3, 111, 112, 127, 128, 143, 144, 252) | typical | `adc` |
| Codes of the input set, offset removed, every corner | at most 1 LSB | 0 LSB, the ideal codes at every corner | all three | `adc` |
| Codes with the extracted CDAC | at most 1 LSB | 0 LSB, the ideal codes at every corner | all three | `adc_extracted` |
| Bridge-boundary step, extracted | at most 0.25 LSB | 0.026 LSB | slow | `cdac_extracted` |
| Bridge-boundary step, 30 mismatch samples | at most 0.5 LSB | 0.17 LSB | slow, sample 13 | `cdac_steps` |
| ADC offset referred to the input, \|mean\| + 3 sigma, 30 samples | at most 25 mV | 15.9 mV | typical | `comparator_offset` |
| Comparator decision, 3.1 mV | at most 3 ns | 0.73 ns | slow | `comparator_decision` |
| SNDR near Nyquist, model | at least 46 dB | 48.93 dB (worst of 20 seeds; SFDR 62.5 dB, ENOB 7.83 bit) | slow | `model` |
| Analog and reference power | at most 400 uW | 202 uW, of which TG gate buffers 34 uW | typical | `adc` |
| Model agreement on the input set | at most 1 LSB | 0 LSB | all three | `model_agreement` |
| Logic bench around the model, failed checks | 0 | 0 (780 conversions, 19,637 gate states) | | `logic_bench` |
| Reset test in Icarus, unknown outputs | 0 | 0 | | `logic_reset` |
| Setup slack of the routed logic, 5 % derate | at least 0 ns | 0.000 ns (a clock-gate latch borrows time) | slow Liberty corner | `logic_flow` |
| Hold slack of the routed logic, 5 % derate (the driver-to-switch skew check; register to register 0.087 ns) | at least 0 ns | 0.055 ns | | `logic_flow` |
| Routing violations | 0 | 0 | | `logic_flow` |
| SNDR (stretch) | at least 48 dB | 48.93 dB | slow | `model` |
| Offset sigma referred to the input (stretch) | at most 4 mV | 5.24 mV, missed (3.84 mV at the comparator) | typical | `comparator_offset` |

Every binding row of the specification is met. The stretch row on the offset sigma is missed once the
offset is referred to the input: the top plates pass the input to the comparator attenuated to 0.73
at typical (0.75 slow, 0.71 fast), because about 185 fF of comparator input and extracted wiring sit
on each top node beside the 16 sampled units, so the comparator's offset and noise count 1.37 times
at the input. It stands in `signoff/pending`, and the comparator pair or the top node's capacitance is
resized before the comparator is drawn.

The converter's own rows hold the architecture's budgets, the design review's cases and the crossed
corners that the locked corners leave out:

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Raw codes off ideal, typical | 0 | 0 | typical | `adc` |
| Raw codes off ideal, every valid conversion, reset at the end of the ramp and after a standby | 0 | 0 (11 conversions) | all three | `adc_extracted` |
| Analog supply current in standby (vdd, vdd_tg) | at most 1 uA | 0.017 uA | typical | `adc_extracted` |
| The same at 1.32 V, fast, 105 C | at most 10 uA | 1.39 uA | fast | `adc_extracted` |
| Preamp tail at the sampling instant, off its final current | at most 1 % | 0.13 % | slow | `adc_extracted` |
| Bit weights against binary | at most 25 % | 2.6 % | typical | `adc` |
| Driver with both devices on, continuous and over standby and wake | 0 ns | 0 ns | all three | `adc`, `adc_extracted` |
| MSB or termination driver on while tracking, the same | 0 ns | 0 ns | all three | `adc`, `adc_extracted` |
| Break-before-make at F0, every F0 including the one into standby | at least 0.1 ns | 0.344 ns | fast | `adc`, `adc_extracted` |
| Raw codes off ideal with the routed logic's delay (1 ns), skew (40 ps) and skew within a driver (60 ps) at the bridges | 0 | 0 | slow | `adc` |
| Break-before-make with the same | at least 0.1 ns | 0.578 ns | slow | `adc` |
| Driver with both devices on, the same | 0 ns | 0 ns | slow | `adc` |
| Break-before-make with 1 ns, 40 ps and 40 ps, fast | at least 0.1 ns | 0.264 ns | fast | `adc` |
| Driver with both devices on, the same, fast | 0 ns | 0 ns | fast | `adc` |
| Top and mid node peak below VDD | at least 60 mV | 94.6 mV | slow | `adc` |
| The same at 1.08 V, fast, 105 C | at least 60 mV | 111 mV | fast at 1.08 V | `adc` |
| Preamp headroom at a decision | at least 50 mV | 140 mV | slow | `adc` |
| Sampling time-constant spread, 0.2 V to 1.0 V, both sides over the tracking window | at most 120 ps | 109 ps | slow | `tg_switch` |
| DAC settling 4 ns after a driver edge | at most 0.1 LSB | 0.013 LSB | typical | `cdac_settling` |
| The same at 1.08 V, slow, 105 C | at most 0.1 LSB | 0.023 LSB | slow at 105 C | `cdac_settling` |
| Top-plate sampling error at F1 | at most 0.1 LSB | 0.035 LSB | fast | `cdac_tracking` |
| The same at 1.32 V, slow, -40 C | at most 0.1 LSB | 0.009 LSB | slow at 1.32 V | `cdac_tracking` |
| Top-plate drift over a 40 ns MSB trial | at most 0.05 LSB | 0.010 LSB | fast | `cdac_drift` |
| The same at 1.08 V, fast, 105 C | at most 0.05 LSB | 0.027 LSB | fast at 1.08 V | `cdac_drift` |
| The same at 1.08 V, slow, 105 C | at most 0.05 LSB | 0.005 LSB | slow at 105 C | `cdac_drift` |
| The same at 1.32 V, slow, -40 C | at most 0.05 LSB | 0.0009 LSB | slow at 1.32 V | `cdac_drift` |
| ADC offset referred to the input, \|mean\| + 3 sigma, 30 samples, slow | at most 25 mV | 15.8 mV | slow | `comparator_offset` |
| SNDR near Nyquist at 1.08 V, fast, 105 C, model | at least 46 dB | 48.70 dB | fast at 1.08 V | `model` |
| Routed logic's power, continuous conversion, gate-level activity | at most 150 uW (goal 100 uW) | 144.2 uW, goal missed | typical Liberty corner | `logic_flow` |
| Routed logic's power in standby | at most 10 uW | 7.9 uW | typical Liberty corner | `logic_flow` |
| Self-checking bench on the routed netlist, failed checks | 0 | 0 | | `logic_flow` |

Four goals hold the flow's figures within the budgets that the routed-logic rows apply at the
bridges: its latest switch-gate output is 0.932 ns after the clock edge (at most 1 ns), a releasing
driver gate leads the switch gates by 15 ps (a lag of at most 40 ps), and within a driver the gate that
turns a device on leads the one that turns the other device off by 49 ps at the slow Liberty corner
(at most 60 ps) and 23 ps at the fast one (at most 40 ps). The goal of 100 uW on the logic's power in
continuous conversion is missed and stands in `signoff/pending`: its four attempts are in the design
notes. Note that OpenSTA's `report_power` adds a clock pin's unconditional internal-power table to its
conditional ones, so every flop and latch of the routed logic counts about twice its Liberty clock
energy, and the figure is high by that much. The planted faults, a shorted preamp bias
(`decision_time`), a TG NMOS typed ten times too long (`sndr`, 42.1 dB at the slow corner in a copy), swapped
bridge routes in the layout (LVS), a termination driver released one edge late (`logic_bench`), `valid`
left out of the reset (`logic_reset`) and a start-up count of 5 in place of 70 (`logic_bench`), are
each caught.

The passive crossings (slow devices with best-case resistors and capacitors, fast devices with
worst-case ones) are corners of `signoff/crossings.toml`, whose seven short rows were all met in the
same run, the closest being a time-constant spread of 103.6 ps (slow devices, best-case
passives) and an offset of 16.8 mV (referred to the input) over 30 samples. The drawn array's own configuration,
`signoff/cdac.toml`, passed DRC, LVS and extraction, and its worst bit line couples 0.011 fF to a top
node beyond its units' own plate fringe, against 0.1 fF. Each supply and temperature crossing of every
short bench is in [doc/crossings.rst](doc/crossings.rst), from one `make crossings`, all within their
rows.

One `adc` run (1.6 us of transient, the start-up count and eight conversions, with the logic in
d_cosim) takes about 10 to 12 minutes of one core in CI, and one `adc_extracted` run (2.3 us, with the
standby and the triggered conversions) about 14 minutes. CI runs twelve whole-circuit runs (`adc`,
`adc_extracted`, `model_agreement` and the routed-logic rows). The model bench takes about 2.5 minutes
at each corner, and the logic flow with its gate-level run and power read-back about 3.5 minutes. The
whole CI run (`.ci/run` on a clean clone with an empty HOME, set-up included) took 34 minutes on 8
cores with nothing else on the machine, of which `make test` took 2042 s, and the second one, of
commit e025381, 39 minutes (`make test` 2337 s), with the sixth planted fault in it.

## Common mode

The top plates reset to vcm_top, 0.65 V, the 9/16 tap of a divider between the references, and the
mid nodes to vcm_mid, 0.60 V, the 8/16 tap, so both are the same at every corner. The window for
vcm_top at 1.08 V is narrow. Its floor is the preamp's headroom at 1.08 V, slow, -40 C, where the
plate level at a decision must clear the input pair's gate-source voltage with body effect and the
tail's saturation voltage (the tail runs at gm/ID of about 21). Its ceiling comes from the PMOS reset
switches, whose gate and n-well sit at VDD while they are off. A plate moves up to 0.35 V above its
reset level on the MSB trial, and within about 60 mV of VDD the off switch starts to conduct and the
sampled charge drifts (2.3 LSB at 1.08 V, fast, 105 C with the first cut's 0.85 V). At 0.65 V the
plates sit at 0.63 to 0.65 V at the decisions once the start-up count has let the taps settle.

Each input must stay within 0.2 V to 1.0 V, so a full-scale input (±800 mV differential) needs an
input common mode of 0.60 V, the mean of the references. A smaller signal allows the common mode to
move as long as half the differential swing plus the common mode's distance from 0.60 V stays within
0.4 V, for example ±600 mV at 0.50 V or 0.70 V. The whole converter was run at the corners of that
region (`signoff sim` of the `adc` bench at commit b7507e9 with `--at input_cm`, `input0` and
`input7`, every block but the extracted array as its schematic):

| Input common mode, swing | Node margin, 1.08 V, fast, 105 C | Node margin, slow | Preamp headroom, slow |
|---|---|---|---|
| 0.50 V, ±600 mV | 101.9 mV | 85.0 mV | 204.8 mV |
| 0.60 V, ±800 mV | 103.2 mV | 86.0 mV | 139.8 mV |
| 0.70 V, ±600 mV | 119.9 mV | 114.2 mV | 74.8 mV |

Every run is within the node-peak row (at least 60 mV) and the headroom budget (at least 50 mV), and
each returned the codes of its inputs (0 and 255 at full scale, 31 or 32 and 224 at ±600 mV, whose
levels sit on a threshold).

## Layout

![The drawn CDAC array](doc/cdac_layout.png)

`layout/cdac.py` draws the array with gdstk as a 10 x 10 grid of 5 um x 5 um cap_cmim units: the 64
active units in the 8 x 8 core and a ring of 36 dummies tied to vss, with a substrate tap ring under
the outer guard. Each side's top-node units and mid-node units take columns of their own (P top in
columns 0 and 7, N top in 1 and 6, N mid in 2 and 5, P mid in 3 and 4), so every group and every bit
of two or more units has its centroid at the array's centre. Each column has its own TopMetal1 strap,
and a vss track runs between neighbouring straps of different nets. The bridge is turned, with its
Metal5 plate on the mid node. Bit lines leave on Metal3 under vss Metal4 to buses of equal length
below the array.

Two Metal5 combs trim the bridge compensation: 12 fingers from each mid node to its top node and 2
from each mid node to vss. They were set from the extracted boundary steps at 1.08 V, slow, -40 C,
where one mid-to-top finger moves every step by about -0.11 LSB and one vss finger by +0.033 LSB.
The extraction gives 5.7 and 5.8 fF from the mid nodes to their top nodes and 70 and 72 fF from the
mid nodes to vss, and the steps read 1.026, 1.001 and 0.997 LSB at codes 112, 128 and 144 at the slow
corner (`cdac_extracted` in the CI run above). The array is about 27,300 um2.

## Interface

The analog core (`cells/adc_core.spice`) takes the SAR logic's gate signals and its two enables, and
returns the comparator's decision. The logic (`rtl/sar_logic.sv`) runs on the 100 MHz bit clock.

| Port | Direction | Meaning |
|---|---|---|
| `vinp`, `vinn` | in | differential input, 0.2 V to 1.0 V on each side, common mode 0.6 V at full scale |
| `vrefp`, `vrefn` | in | references, 1.0 V and 0.2 V |
| `clk` | in | bit clock, 100 MHz |
| `rst_n` | in | logic reset, active low, released away from a falling clock edge |
| `start` | in | registered at a rising edge: convert, and keep converting while it stays high |
| `vdd`, `vdd_tg`, `vss` | supply | 1.08 V to 1.32 V; `vdd_tg` feeds only the TG gate buffers |
| `data[7:0]` | out | result, straight binary, updated at the falling edge that ends a conversion |
| `valid` | out | high for one clock period after `data` updates |
| `busy` | out | high from the registered `start` to the falling edge at which `data` updates, and through the start-up count |

Inside the core, `bias_on` switches the preamp's bias branch (a PMOS in series with its resistor and
an NMOS that pulls the bias node to vss) and `compare_on` passes the bit clock to the comparator
through the `clock_gate` cell (a NAND and an inverter). Both come from the logic.

A conversion runs as follows. At the falling edge F0 the MSB and termination drivers release, and
one buffer delay later the TGs and the top and mid reset switches close. The reset switches open at
F1, the sampling instant, and the TGs at the next rising edge. At F2 the MSB trial is applied, the
comparator decides on each rising edge from R3 on, and each falling edge registers one bit and applies
the next trial. The input is sampled on the 15 MSB units and the termination unit of each side, while
the LSB half holds a preset (1000 on the P side, 0111 on the N side), so the thresholds fall at
(code - 128) x 6.25 mV.

## Modes

After `rst_n` is released the logic runs a start-up count of 70 bit periods with the preamp's bias on
and the plates held on the common-mode taps, so that the taps charge to their levels. The taps'
slowest time constant is 95.7 ns at 1.08 V, slow, -40 C, and the first sampling instant comes 710 ns
after the release, 7.4 time constants later. During the count the logic takes no `start` and raises
no `valid`, and `busy` is high.

| Mode | Entered | What runs | Timing |
|---|---|---|---|
| continuous | `start` high at the end of a conversion or of the count | everything | one result every 10 periods (10 MS/s), exactly as before the mode was added |
| triggered | `start` registered high in standby | the bias at once, the comparator clock from the sampling instant | sampling instant at the 4th falling edge after the registered `start` (35 ns for the bias to settle), `data` at the 13th |
| standby | `start` low at the falling edge that ends a conversion, or at the end of the count | the divider and the `start` flop and clock root of the logic | the plates sit on the taps in the tracking state of phase 0, with the bias and the comparator clock off |

The divider stays on in standby, because its 1 pF taps would take several hundred nanoseconds to
recover, so a triggered conversion needs no new start-up count. A `start` held high for one rising
edge gives one conversion, and a `start` held high gives conversions back to back.

## Power

At typical (1.2 V, 27 C), from the CI run named under Results. The analog half and the references
come from the whole circuit with the extracted array (`adc` for continuous conversion, the standby and
the triggered conversion of `adc_extracted`), and the logic from OpenSTA's power of the routed netlist
with the activity of the self-checking bench run on it (`logic_flow`).

| Share | Continuous, 10 MS/s | Standby |
|---|---|---|
| `vdd`: comparator, drivers' and switches' gate buffers, bias | 111.4 uW | 0.01 uW |
| `vdd_tg`: TG gate buffers | 34.2 uW | 0.01 uW |
| `vrefp` and `vrefn`: DAC charge and the common-mode divider | 55.9 uW | 15.3 uW |
| Analog half and references | 201.6 uW | 15.3 uW |
| SAR logic, gate-level activity | 144.2 uW | 7.9 uW |
| Total | 345.7 uW | 23.2 uW |

A triggered conversion takes 21.2 pJ from the analog supplies and the references above their standby
draw (the bias wakes 3.5 periods before the sampling instant), and the logic about 13.6 pJ, the
difference between its continuous and standby power over one conversion. The total power of
triggered conversions at a rate f is therefore about 23.2 uW + 34.8 pJ x f, 58 uW at 1 MS/s, up to
7.7 MS/s (one conversion every 13 periods). Above that, `start` held high gives 10 MS/s at 345.7 uW.
This curve is computed from those measured figures, not simulated at each rate:

![Total power against the rate of triggered conversions](doc/power_rate.png)

With the model's ENOB of 7.84 bit at typical, the Walden figure of merit P / (2^ENOB x 10 MS/s) is
88 fJ per step for the analog half and references alone and 151 fJ per step with the logic.

## Using it

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, Netgen and KLayout (which `signoff` runs for
DRC, LVS and extraction), Yosys and OpenROAD with the stock OpenROAD flow scripts at `$FLOW_HOME`
(platform ihp-sg13g2), GNU make, Python 3 with venv, and the IHP SG13G2 PDK under `$PDK_ROOT`. The venv
takes pytest, numpy, gdstk and matplotlib from the package registry. Two commands do all the set-up on
a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the logic library and the CDAC layout, and runs the whole converter at typical (1.2 V, 27 C) on the input set, printing the eight codes and every figure of the run |
| `make test` | builds everything from source, runs the Python tests, and runs `signoff run` whole on each configuration in `signoff/` (`cdac.toml`, `acabridge.toml`, `crossings.toml`) |

`.ci/run` installs what it uses and calls `make test`, then prints the open items.

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every
check that failed is listed in `signoff/pending` with its reason. While the design is open, that list
holds every row that is not met and every part of the specification that is not built yet.

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws the array into `build/layout/cdac.gds` |
| `make plot` | redraws `doc/cdac_layout.png` (it needs `$PYTHON_EXE` with the klayout module) |
| `make model` | builds the behavioural model with the SAR logic, with Verilator (`build/model/convert`, which the benches run) and Icarus (`build/model/convert.vvp`, for the unit tests) |
| `make linearity LINEARITY_CORNER=ss_1p08V_m40C` | the model's DNL and INL over every code at one corner, from its block runs there, into `build/linearity/CORNER/dnl_inl.csv` |
| `make flow` | the SAR logic through the stock OpenROAD flow into `build/flow`, with its slack, routing and area, the logic bench on the routed netlist, and the power from that run's activity |
| `make reset-test` | the Icarus reset test of the SAR logic, which stops with an error on any unknown output |
| `make datasheet-plots` | redraws the datasheet's curves from a finished `signoff run` and `make linearity` |
| `make crossings` | the short benches at every supply, temperature and passive crossing (outside CI, about 10 minutes on 7 cores) |
| `make tables`, `make cosim` | the sizing tables, and the d_cosim library |

`signoff sim signoff/acabridge.toml BENCH --corner CORNER` runs one bench at one corner.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, `clock_gate.spice` for the comparator's gated clock among them. `comparator.spice`, `dac_core.spice` (the CDAC with its switches, drivers and gate buffers) and `adc_core.spice` are parents, included by the decks. `cdac.spice` holds the array's units alone, the LVS schematic of the drawn array |
| `layout/` | `cdac.py`, the gdstk script of the array, and `plot.py`, which draws its picture |
| `rtl/sar_logic.sv` | the SAR logic, and `sar_logic_cosim.sv`, its d_cosim wrapper |
| `model/` | the real-number model of the analog half (`acabridge_model.sv`), its conversion testbench with the SAR logic (`convert_tb.sv`) and the wiring that it shares with the logic bench (`converter.svh`) |
| `flow/` | the OpenROAD flow of the SAR logic: `run.sh` (the flow, the logic bench on the routed netlist and the power read-back), its settings (`config.mk` and its Tcl hooks), the SDC with the check within each driver (`driver_pairs.sdc`), and the Tcl that loads the routed logic (`routed.tcl`) and reads its timing (`report.tcl`) and power (`power.tcl`) back |
| `benches/` | ngspice testbenches, one per figure group: the whole converter (`adc.sp`, and `adc_triggered.sp` with the standby and triggered conversions, which share the circuit in `adc_circuit.inc` and the figures in `adc_figures.inc`), the model's block decks (`model_*.sp`), the logic bench (`logic_bench.sv`) and the reset test (`logic_reset.sv`) |
| `acabridge/` | the measurements that turn bench records, the extracted netlist and the flow's reports into figures (`post.py`, `measure.py`, `parasitics.py`, `flow_report.py`), the model's block runs and benches (`blocks.py`, `model.py`), its FFT (`spectrum.py`) and linearity (`linearity.py`), and the logic bench's runner (`logic_bench.py`) |
| `scripts/` | `tables.py` builds the gm/ID, delay and switch-resistance tables in `tables/` from ngspice sweeps, and `datasheet_plots.py` draws the datasheet's curves |
| `signoff/` | the sign-off configurations (`acabridge.toml` for the converter, `cdac.toml` for the drawn array, `crossings.toml` for the passive crossings), the files that `acabridge.toml` includes (`common/circuit.toml` with the cells and benches that the converter's two configurations share, `common/model.toml` and `common/logic.toml`), the copy of the locked limits, and the open items |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.rst`) with its curves, the design review table (`design_review.rst`), the design notes (`design_notes.rst`), each failure met with its cause and fix, the crossings table (`crossings.rst`) and the layout picture |
