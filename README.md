# acabridge

acabridge is an 8-bit, 10 MS/s fully differential SAR ADC for the analog input of a general-purpose
microcontroller, on IHP SG13G2 with sg13_lv devices. The input is sampled on the bottom plates of the
MSB half of a 4+4 split-array capacitor DAC. A compensation capacitor across the unit bridge keeps the
bridge-boundary steps true, a resistively loaded NMOS preamplifier and a StrongARM latch with an SR
latch compare the two top plates, and synchronous SAR logic sets one bit per cycle of a 100 MHz bit
clock. Full scale is 1.6 V differential between references of 1.0 V and 0.2 V, so one LSB is 6.25 mV,
and the output is straight binary.

```
 vinp ──TG──┐                             ┌─────────── comparator ───────────┐
            ├── cdac_p (MSB, term) ─ top_p ─ preamp ─ strongarm ─ sr_latch ──┼── comp ──┐
 vinn ──TG──┤   cdac_n  bridge, LSB  top_n                 ▲ clk_cmp         │          │
            │       ▲ drivers on vrefp and vrefn     ▲ top and mid reset switches       ▼
            │       └──────── gate buffers ◄──────────────────── sar_logic ◄── clk, rst_n
 vrefp, vrefn ── vcm_divider (vcm_top 0.85 V, vcm_mid)        data[7:0], valid ──►
```

## Results

Every figure below comes from one `signoff run signoff/acabridge.toml` of commit 2c087a5 on a clean
clone, on the schematic netlists (cells with junction areas and estimated wire loads, no layout). The
worst value over the locked corners is given, with the corner that gave it: typical is 1.2 V, 27 C,
slow is 1.08 V, -40 C with worst-case passives, fast is 1.32 V, 105 C with best-case passives. No
figure comes from an extracted layout or from the model yet.

| Row of the specification | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Codes of the input set, offset removed, typical | at most 1 LSB | 0 LSB (codes 3, 111, 112, 127, 128, 143, 144, 252) | typical | `adc` |
| Codes of the input set, offset removed, every corner | at most 1 LSB | 0 LSB | all three | `adc` |
| Bridge-boundary step, 30 mismatch samples | at most 0.5 LSB | 0.25 LSB | slow, sample 8 | `cdac_steps` |
| ADC offset, \|mean\| + 3 sigma, 30 samples | at most 25 mV | 11.7 mV | typical | `comparator_offset` |
| Comparator decision, 3.1 mV | at most 3 ns | 0.74 ns | slow | `comparator_decision` |
| Analog and reference power | at most 400 uW | 188 uW, of which TG gate buffers 25 uW | typical | `adc` |
| Offset sigma (stretch) | at most 4 mV | 3.86 mV | typical | `comparator_offset` |
| Bridge-boundary step, extracted | at most 0.25 LSB | not built yet | | |
| Codes with the extracted CDAC | at most 1 LSB | not built yet | | |
| SNDR near Nyquist, model (48 dB stretch) | at least 46 dB | not built yet | | |
| Model agreement | at most 1 LSB | not built yet | | |
| Logic bench, reset test, slack, routing | | not built yet | | |

The converter's own rows hold the architecture's budgets and the design review's cases:

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Raw codes off ideal, typical | 0 | 0 | typical | `adc` |
| Bit weights against binary | at most 25 % | 2.6 % | slow | `adc` |
| Driver with both devices on | 0 ns | 0 ns | all three | `adc` |
| MSB or termination driver on while tracking | 0 ns | 0 ns | all three | `adc` |
| Break-before-make at F0 | at least 0.1 ns | 0.152 ns | fast | `adc` |
| Mid node below VDD + 0.2 V | margin at least 0 V | 0.116 V | slow | `adc` |
| Sampling time-constant spread, 0.2 V to 1.0 V | at most 120 ps | 104 ps | slow | `tg_switch` |
| DAC settling 4 ns after a driver edge | at most 0.1 LSB | 0.056 LSB | fast | `cdac_settling` |
| Top-plate sampling error at F1 | at most 0.1 LSB | 0.004 LSB | typical | `cdac_tracking` |
| Top-plate drift over a 40 ns MSB trial | at most 0.05 LSB | 0.044 LSB | fast | `cdac_drift` |
| The same at 1.08 V, fast, 105 C | at most 0.05 LSB | 2.3 LSB, missed and open | fast at 1.08 V | `cdac_drift` |

The sampling time constant at 1.08 V, slow, -40 C runs from 526 ps to 631 ps over the input range,
with its peak at 0.6 V, from the `tg_switch` bench on the schematic.

One whole-circuit run (`adc`, about 1 us of transient with the logic in d_cosim) takes 3.3 minutes of
one core at typical when run alone, and about 4 minutes while the rest of CI shares the machine. The
whole CI run (`.ci/run` on a clean clone with an empty HOME, set-up included) took 5 minutes 38 seconds
on 8 cores.

## Interface

The analog core (`cells/adc_core.spice`) takes the SAR logic's gate signals and returns the
comparator's decision. The logic (`rtl/sar_logic.sv`) runs on the 100 MHz bit clock and gives one
result every ten clock periods.

| Port | Direction | Meaning |
|---|---|---|
| `vinp`, `vinn` | in | differential input, 0.2 V to 1.0 V on each side, common mode 0.6 V |
| `vrefp`, `vrefn` | in | references, 1.0 V and 0.2 V |
| `clk` | in | bit clock, 100 MHz |
| `rst_n` | in | logic reset, active low, released away from a falling clock edge |
| `vdd`, `vdd_tg`, `vss` | supply | 1.08 V to 1.32 V; `vdd_tg` feeds only the TG gate buffers |
| `data[7:0]` | out | result, straight binary, updated at the falling edge that ends a conversion |
| `valid` | out | high for one clock period after `data` updates |

The conversion runs as follows. At the falling edge F0 the MSB and termination drivers release, and
one buffer delay later the TGs and the top and mid reset switches close. The reset switches open at
F1, the sampling instant, and the TGs at the next rising edge. At F2 the MSB trial is applied, the
comparator decides on each rising edge from R3 on, and each falling edge registers one bit and applies
the next trial. The input is sampled on the 15 MSB units and the termination unit of each side, while
the LSB half holds a preset (1000 on the P side, 0111 on the N side), so the thresholds fall at
(code - 128) x 6.25 mV.

## Using it

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with XSPICE and d_cosim, Verilator, GNU make, Python 3 with venv, and the IHP SG13G2 PDK under
`$PDK_ROOT`. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the logic library and runs the whole converter at typical (1.2 V, 27 C) on the input set, printing the eight codes and every figure of the run |
| `make test` | builds everything from source, runs the Python tests, and runs `signoff run signoff/acabridge.toml` whole |

`.ci/run` installs what it uses and calls `make test`, then prints the open items.

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every
check that failed is listed in `signoff/pending` with its reason. While the design is open, that list
holds every row that is not met and every part of the specification that is not built yet.

Other targets: `make tables` rebuilds the sizing tables, `make cosim` the d_cosim library, and
`signoff sim signoff/acabridge.toml BENCH --corner CORNER` runs one bench at one corner.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block. `comparator.spice`, `dac_core.spice` (the CDAC with its switches, drivers and gate buffers) and `adc_core.spice` are parents, included by the decks |
| `rtl/sar_logic.sv` | the SAR logic, and `sar_logic_cosim.sv`, its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per figure group |
| `acabridge/` | the measurements that turn bench records into figures (`post.py`, `measure.py`) |
| `scripts/tables.py` | builds the gm/ID, delay and switch-resistance tables in `tables/` from ngspice sweeps |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the open items |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table (`design_review.rst`) and the design notes (`design_notes.rst`), each failure met with its cause and fix |
