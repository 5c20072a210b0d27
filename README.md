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

RESULTS_TABLE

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
| `cells/` | one SPICE subcircuit per block. `comparator.spice` and `adc_core.spice` are parents, included by the decks |
| `rtl/sar_logic.sv` | the SAR logic, and `sar_logic_cosim.sv`, its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per figure group |
| `acabridge/` | the measurements that turn bench records into figures (`post.py`, `measure.py`) |
| `scripts/tables.py` | builds the gm/ID, delay and switch-resistance tables in `tables/` from ngspice sweeps |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the open items |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |
