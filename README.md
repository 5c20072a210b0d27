# acabridge

acabridge is an 8-bit, 10 MS/s fully differential SAR ADC for the analog input of a general-purpose
microcontroller, on IHP SG13G2 with sg13_lv devices. The input is sampled on the bottom plates of the
MSB half of a 4+4 split-array capacitor DAC. A compensation capacitor across the unit bridge keeps the
bridge-boundary steps true, a resistively loaded NMOS preamplifier and a StrongARM latch with an SR
latch compare the two top plates, and synchronous SAR logic sets one bit per cycle of a 100 MHz bit
clock. Full scale is 1.6 V differential between references of 1.0 V and 0.2 V, so one LSB is 6.25 mV,
and the output is straight binary. The capacitor array is drawn, and every bench simulates its
extracted netlist.

```
 vinp ──TG──┐                             ┌─────────── comparator ───────────┐
            ├── cdac_p (MSB, term) ─ top_p ─ preamp ─ strongarm ─ sr_latch ──┼── comp ──┐
 vinn ──TG──┤   cdac_n  bridge, LSB  top_n                 ▲ clk_cmp         │          │
            │       ▲ drivers on vrefp and vrefn     ▲ top and mid reset switches       ▼
            │       └──────── gate buffers ◄──────────────────── sar_logic ◄── clk, rst_n
 vrefp, vrefn ── vcm_divider (vcm_top 0.65 V, vcm_mid 0.60 V)   data[7:0], valid ──►
```

## Results

Every figure below comes from one `.ci/run` of commit 29125ec on a clean clone, which ran `signoff run`
on the three configurations in `signoff/`, and all three ended in `SIGNOFF PASS`. The CDAC array is its
extracted layout (Magic, capacitance only) in every bench, and every other block is its schematic,
with junction areas and estimated wire loads. The SNDR comes from the behavioural model, with its
parameters from block runs at the same corner. The worst value over the locked corners is given, with
the corner that gave it: typical is 1.2 V, 27 C, slow is 1.08 V, -40 C with worst-case passives, fast
is 1.32 V, 105 C with best-case passives. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has
minimum, typical and maximum of each figure and the curves.

| Row of the specification | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Codes of the input set, offset removed, typical | at most 1 LSB | 0 LSB (codes 3, 111, 112, 127, 128, 143, 144, 252) | typical | `adc` |
| Codes of the input set, offset removed, every corner | at most 1 LSB | 0 LSB, the ideal codes at every corner | all three | `adc` |
| Codes with the extracted CDAC | at most 1 LSB | 0 LSB, the ideal codes at every corner | all three | `adc_extracted` |
| Bridge-boundary step, extracted | at most 0.25 LSB | 0.026 LSB | slow | `cdac_extracted` |
| Bridge-boundary step, 30 mismatch samples | at most 0.5 LSB | 0.17 LSB | slow, sample 13 | `cdac_steps` |
| ADC offset, \|mean\| + 3 sigma, 30 samples | at most 25 mV | 12.0 mV | typical | `comparator_offset` |
| Comparator decision, 3.1 mV | at most 3 ns | 0.72 ns | slow | `comparator_decision` |
| SNDR near Nyquist, model | at least 46 dB | 48.91 dB (worst of five seeds; SFDR 61.6 dB, ENOB 7.83 bit) | slow | `model` |
| Analog and reference power | at most 400 uW | 189 uW, of which TG gate buffers 25 uW | typical | `adc` |
| Model agreement on the input set | at most 1 LSB | 0 LSB | all three | `model_agreement` |
| Logic bench around the model, failed checks | 0 | 0 (547 conversions, 6165 gate states) | | `logic_bench` |
| Reset test in Icarus, unknown outputs | 0 | 0 | | `logic_reset` |
| Setup slack of the routed logic, 5 % derate | at least 0 ns | 0.090 ns | slow Liberty corner | `logic_flow` |
| Hold slack of the routed logic, 5 % derate | at least 0 ns | 0.006 ns | slow Liberty corner | `logic_flow` |
| Routing violations | 0 | 0 | | `logic_flow` |
| SNDR (stretch) | at least 48 dB | 48.91 dB | slow | `model` |
| Offset sigma (stretch) | at most 4 mV | 3.96 mV | typical | `comparator_offset` |

Every row of the specification is met, so `signoff/pending` lists nothing, and none needed the
record of three attempts that a row out of reach would carry. `signoff run --release`, run on each
configuration in the clean clone of commit 4281330 after its CI run, ended in `SIGNOFF PASS` for
`cdac`, `acabridge` and `crossings`, with the same checks passed as in CI: the whole specification
stands for a release.

The converter's own rows hold the architecture's budgets, the design review's cases and the crossed
corners that the locked corners leave out:

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Raw codes off ideal, typical | 0 | 0 | typical | `adc` |
| Bit weights against binary | at most 25 % | 2.5 % | typical | `adc` |
| Driver with both devices on | 0 ns | 0 ns | all three | `adc` |
| MSB or termination driver on while tracking | 0 ns | 0 ns | all three | `adc` |
| Break-before-make at F0 | at least 0.1 ns | 0.279 ns | fast | `adc` |
| Raw codes off ideal with the routed logic's delay (1 ns) and skew (40 ps) at the bridges | 0 | 0 | slow | `adc` |
| Break-before-make with the routed logic's delay and skew | at least 0.1 ns | 0.635 ns | slow | `adc` |
| The same, fast | at least 0.1 ns | 0.239 ns | fast | `adc` |
| Top and mid node peak below VDD | at least 60 mV | 123 mV | slow | `adc` |
| The same at 1.08 V, fast, 105 C | at least 60 mV | 128 mV | fast at 1.08 V | `adc` |
| Preamp headroom at a decision | at least 50 mV | 110 mV | slow | `adc` |
| Sampling time-constant spread, 0.2 V to 1.0 V | at most 120 ps | 114 ps | slow | `tg_switch` |
| DAC settling 4 ns after a driver edge | at most 0.1 LSB | 0.012 LSB | typical | `cdac_settling` |
| The same at 1.08 V, slow, 105 C | at most 0.1 LSB | 0.021 LSB | slow at 105 C | `cdac_settling` |
| Top-plate sampling error at F1 | at most 0.1 LSB | 0.036 LSB | fast | `cdac_tracking` |
| The same at 1.32 V, slow, -40 C | at most 0.1 LSB | 0.006 LSB | slow at 1.32 V | `cdac_tracking` |
| Top-plate drift over a 40 ns MSB trial | at most 0.05 LSB | 0.009 LSB | fast | `cdac_drift` |
| The same at 1.08 V, fast, 105 C | at most 0.05 LSB | 0.026 LSB | fast at 1.08 V | `cdac_drift` |
| The same at 1.08 V, slow, 105 C | at most 0.05 LSB | 0.004 LSB | slow at 105 C | `cdac_drift` |
| The same at 1.32 V, slow, -40 C | at most 0.05 LSB | 0.0005 LSB | slow at 1.32 V | `cdac_drift` |
| ADC offset, \|mean\| + 3 sigma, 30 samples, slow | at most 25 mV | 12.3 mV | slow | `comparator_offset` |

Two goals hold the flow's figures within the budgets that the routed-logic rows apply at the bridges:
its latest output is 0.910 ns after the clock edge (at most 1 ns) and a driver gate lags a switch gate
by 0.034 ns at most (at most 0.04 ns). The planted faults, a shorted preamp bias (`decision_time`), a
TG NMOS typed ten times too long (`sndr`, 42.9 dB at the slow corner), swapped bridge routes in the
layout (LVS), a termination driver released one edge late (`logic_bench`) and `valid` left out of the
reset (`logic_reset`), were each caught.

The passive crossings (slow devices with best-case resistors and capacitors, fast devices with
worst-case ones) are corners of `signoff/crossings.toml`, whose seven short rows were all met in the
same run, the closest being a time-constant spread of 108 ps (slow devices, best-case passives) and an
offset of 12.6 mV over 30 samples. The drawn array's own configuration, `signoff/cdac.toml`, passed
DRC, LVS and extraction, and its worst bit line couples 0.011 fF to a top node beyond its units' own
plate fringe, against 0.1 fF. Each supply and temperature crossing of every short bench is in
[doc/crossings.rst](doc/crossings.rst), from one `make crossings`, all within their rows.

The comparator sees the DAC through about 100 fF of extracted wiring on each top node, so its input
is about 14 % smaller than the top-plate charge alone would give. The thresholds do not move, because
the input and the DAC share that attenuation, but the comparator's offset and noise count about 16 %
more at the converter's input than the comparator rows state.

One whole-circuit run with the extracted array (`adc`, about 1 us of transient with the logic in
d_cosim) takes about 5 to 6 minutes of one core in CI, which runs twelve such runs (`adc`,
`adc_extracted`, `model_agreement` and the routed-logic rows). The model bench takes about 1.5 minutes
at each corner and the logic flow about 2 minutes. The whole CI run (`.ci/run` on a clean clone with
an empty HOME, set-up included) took 15 minutes 49 seconds on 8 cores with nothing else on the
machine, of which `make test` took 949 s. A second clean-clone run, of commit 4281330 (documents, the
redrawn crossings table and the print of an empty open-items list since), gave the same table of
figures and the same three `SIGNOFF PASS` verdicts in 16 minutes 7 seconds (CI took 967 s).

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
| `make flow` | the SAR logic through the stock OpenROAD flow into `build/flow`, with its slack, routing, area and power |
| `make reset-test` | the Icarus reset test of the SAR logic |
| `make datasheet-plots` | redraws the datasheet's curves from a finished `signoff run` and `make linearity` |
| `make crossings` | the short benches at every supply, temperature and passive crossing (outside CI, about 4 minutes on 7 cores) |
| `make tables`, `make cosim` | the sizing tables, and the d_cosim library |

`signoff sim signoff/acabridge.toml BENCH --corner CORNER` runs one bench at one corner.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block. `comparator.spice`, `dac_core.spice` (the CDAC with its switches, drivers and gate buffers) and `adc_core.spice` are parents, included by the decks. `cdac.spice` holds the array's units alone, the LVS schematic of the drawn array |
| `layout/` | `cdac.py`, the gdstk script of the array, and `plot.py`, which draws its picture |
| `rtl/sar_logic.sv` | the SAR logic, and `sar_logic_cosim.sv`, its d_cosim wrapper |
| `model/` | the real-number model of the analog half (`acabridge_model.sv`), its conversion testbench with the SAR logic (`convert_tb.sv`) and the wiring that it shares with the logic bench (`converter.svh`) |
| `flow/` | the OpenROAD flow of the SAR logic: `run.sh`, its settings (`config.mk` and three Tcl hooks), the SDC and the Tcl that reads the results back |
| `benches/` | ngspice testbenches, one per figure group, the model's block decks (`model_*.sp`), the logic bench (`logic_bench.sv`) and the reset test (`logic_reset.sv`) |
| `acabridge/` | the measurements that turn bench records, the extracted netlist and the flow's reports into figures (`post.py`, `measure.py`, `parasitics.py`, `flow_report.py`), the model's block runs and benches (`blocks.py`, `model.py`), its FFT (`spectrum.py`) and linearity (`linearity.py`), and the logic bench's runner (`logic_bench.py`) |
| `scripts/` | `tables.py` builds the gm/ID, delay and switch-resistance tables in `tables/` from ngspice sweeps, and `datasheet_plots.py` draws the datasheet's curves |
| `signoff/` | the sign-off configurations (`acabridge.toml` for the converter, `cdac.toml` for the drawn array, `crossings.toml` for the passive crossings), the files that `acabridge.toml` includes (`common/circuit.toml` with the cells and benches that the converter's two configurations share, `common/model.toml` and `common/logic.toml`), the copy of the locked limits, and the open items |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.rst`) with its curves, the design review table (`design_review.rst`), the design notes (`design_notes.rst`), each failure met with its cause and fix, the crossings table (`crossings.rst`) and the layout picture |
