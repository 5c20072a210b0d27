"""Curves of the datasheet, drawn from the run folders of one signoff run and one make linearity.

    python3 scripts/datasheet_plots.py SPEC_FOLDER LINEARITY_CSV OUT_FOLDER

SPEC_FOLDER is the spec folder of `signoff run signoff/acabridge.toml` (bench/corner/ below it).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from acabridge import measure, spectrum  # noqa: E402

CORNERS = {"tt_1p20V_27C": "typical", "ss_1p08V_m40C": "slow", "ff_1p32V_105C": "fast"}
LSB_MV = 6.25
SIZE = (6.4, 3.4)


class PlotError(RuntimeError):
    """A run folder lacks what a curve needs."""


def figures_of(folder, log):
    path = folder / log
    if not path.is_file():
        raise PlotError(f"no {log} in {folder}")
    return measure.read_values(path.read_text())


def corner_folders(spec, bench):
    folders = {corner: spec / bench / corner for corner in CORNERS}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise PlotError(f"no run of {bench} at {', '.join(missing)}")
    return folders


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# Output spectrum of the worst seed at the worst corner
def plot_spectrum(spec, out):
    runs = {corner: figures_of(folder, "command.log") for corner, folder in corner_folders(spec, "model").items()}
    corner = min(runs, key=lambda name: runs[name]["sndr_db"])
    seed = int(runs[corner]["worst_seed"])
    _, codes = spectrum.read_record(spec / "model" / corner / f"sine_{seed}.txt")
    codes = numpy.asarray(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (2 ** 8 / 2) ** 2 * (len(codes) / 2) ** 2
    level = 10 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale)
    frequency = numpy.arange(len(power)) * 10.0 / len(codes)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], level[1:], linewidth=0.6, color="tab:blue")
    axes.set_xlim(0, 5)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    figures = runs[corner]
    axes.set_title(f"Model, {CORNERS[corner]} corner, seed {seed}, -0.5 dBFS at 4.978 MHz, 4096 samples", fontsize=9)
    axes.text(0.2, -15, f"SNDR {figures['sndr_db']:.2f} dB\nSFDR {figures['sfdr_db']:.1f} dB\n"
              f"ENOB {figures['enob']:.2f} bit", fontsize=8, va="top")
    axes.grid(linewidth=0.3)
    save(figure, out / "spectrum.png")
    return corner


# DNL and INL of every code
def plot_linearity(table, out):
    rows = numpy.genfromtxt(table, delimiter=",", names=True)
    if rows.size == 0 or "code" not in rows.dtype.names:
        raise PlotError(f"{table} holds no DNL and INL table")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    width = ~numpy.isnan(rows["dnl_lsb"])
    upper.plot(rows["code"][width], rows["dnl_lsb"][width], linewidth=0.7, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(rows["code"], rows["inl_lsb"], linewidth=0.7, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    for axes in (upper, lower):
        axes.axhline(0, color="black", linewidth=0.4)
        axes.set_ylim(-0.5, 0.5)
        axes.grid(linewidth=0.3)
    lower.set_xlim(0, 256)
    save(figure, out / "linearity.png")


# Codes of the input set, circuit and model, every corner, in windows of four LSB around each pair
def plot_transfer(spec, out):
    levels = numpy.array(measure.INPUT_SET_MV)
    centres = (-778.125, -100.0, 0.0, 100.0, 778.125)
    markers = {"tt_1p20V_27C": "o", "ss_1p08V_m40C": "s", "ff_1p32V_105C": "^"}
    shift = {"tt_1p20V_27C": -0.6, "ss_1p08V_m40C": 0.0, "ff_1p32V_105C": 0.6}
    count = len(levels)
    codes = {}
    for corner, folder in corner_folders(spec, "model_agreement").items():
        values = figures_of(folder, "command.log")
        codes[corner] = (measure.need(values, [f"circuit_code_{index}" for index in range(count)]),
                         measure.need(values, [f"model_code_{index}" for index in range(count)]))

    figure, panels = plt.subplots(1, len(centres), figsize=(7.2, 3.0), sharey=False)
    for axes, centre in zip(panels, centres):
        line = numpy.linspace(centre - 2 * LSB_MV, centre + 2 * LSB_MV, 401)
        axes.plot(line, numpy.floor(line / LSB_MV) + 128, color="grey", linewidth=0.8)
        near = numpy.abs(levels - centre) < 2 * LSB_MV
        for corner, (circuit, model) in codes.items():
            axes.plot(levels[near] + shift[corner], numpy.array(circuit)[near], markers[corner], markersize=7,
                      fillstyle="none", label=f"circuit, {CORNERS[corner]}")
            axes.plot(levels[near] + shift[corner], numpy.array(model)[near], markers[corner], markersize=3,
                      label=f"model, {CORNERS[corner]}")
        low = numpy.floor((centre - 2 * LSB_MV) / LSB_MV) + 128
        axes.set_ylim(low - 0.5, low + 4.5)
        axes.set_xlim(centre - 2 * LSB_MV, centre + 2 * LSB_MV)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
    panels[0].set_ylabel("Code")
    panels[2].set_xlabel("Differential input (mV); markers offset by 0.6 mV per corner to stay apart")
    panels[-1].legend(fontsize=6, loc="lower right")
    figure.suptitle("Input set: whole circuit with the extracted array, and the model", fontsize=9)
    save(figure, out / "transfer.png")


def logic_figures(spec):
    flows = sorted((spec / "logic_flow").glob("*/command.log"))
    if len(flows) != 1:
        raise PlotError(f"expected one logic_flow run under {spec}, found {len(flows)}")
    return measure.read_values(flows[0].read_text())


# Power at typical, analog and reference from the whole circuit, logic from its gate-level activity
def plot_power(spec, out):
    adc = figures_of(spec / "adc" / "tt_1p20V_27C", "post.log")
    shares = {
        "comparator, drivers'\ngates, switches": adc["supply_power_uw"],
        "TG gate\nbuffers": adc["tg_buffer_power_uw"],
        "vrefp": abs(adc["vrefp_power_uw"]),
        "vrefn": abs(adc["vrefn_power_uw"]),
    }
    shares["SAR logic\n(gate level)"] = logic_figures(spec)["logic_power_continuous_uw"]
    if any(value is None for value in shares.values()):
        raise PlotError("a power share is missing from the runs")

    figure, axes = plt.subplots(figsize=SIZE)
    names = list(shares)
    bars = axes.bar(names, [shares[name] for name in names], color=["tab:blue"] * 4 + ["tab:green"])
    for bar, name in zip(bars, names):
        axes.text(bar.get_x() + bar.get_width() / 2, bar.get_height(), f"{shares[name]:.1f}",
                  ha="center", va="bottom", fontsize=8)
    axes.set_ylabel("Power (uW)")
    axes.set_title(f"Typical, 1.2 V, 27 C, 10 MS/s: {sum(shares.values()):.0f} uW in all", fontsize=9)
    axes.tick_params(axis="x", labelsize=7)
    save(figure, out / "power.png")


# Total power against the rate of triggered conversions at typical, computed from the measured energy
# of one triggered conversion and the standby power of the analog half, the references and the logic
def plot_power_rate(spec, out):
    triggered = figures_of(spec / "adc_extracted" / "tt_1p20V_27C", "post.log")
    logic = logic_figures(spec)
    continuous = figures_of(spec / "adc" / "tt_1p20V_27C", "post.log")
    conversions_msps = 10.0
    logic_energy_pj = (logic["logic_power_continuous_uw"] - logic["logic_power_standby_uw"]) / conversions_msps
    standby_uw = triggered["standby_power_uw"] + logic["logic_power_standby_uw"]
    energy_pj = triggered["triggered_energy_pj"] + logic_energy_pj
    # a conversion from standby takes 13 periods from the registered start, and a faster rate keeps
    # start high, which runs back to back without the wake-up
    triggered_msps = conversions_msps * 10 / 13
    rates = numpy.linspace(0, triggered_msps, 101)
    totals = [measure.power_at_rate_uw(standby_uw, energy_pj, rate) for rate in rates]
    measured = continuous["power_uw"] + logic["logic_power_continuous_uw"]

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(rates, totals, color="tab:blue", label="triggered, computed")
    axes.plot([conversions_msps], [measured], "o", color="tab:red", label="start held high, measured")
    axes.set_xlim(0, conversions_msps * 1.04)
    axes.set_ylim(0, max(max(totals), measured) * 1.1)
    axes.set_xlabel("Conversion rate (MS/s)")
    axes.set_ylabel("Total power (uW)")
    axes.set_title(f"Typical, 1.2 V, 27 C: {standby_uw:.1f} uW in standby and {energy_pj:.1f} pJ a conversion",
                   fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(linewidth=0.3)
    save(figure, out / "power_rate.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    spec, table, out = Path(argv[0]), Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        corner = plot_spectrum(spec, out)
        plot_linearity(table, out)
        plot_transfer(spec, out)
        plot_power(spec, out)
        plot_power_rate(spec, out)
    except (PlotError, KeyError, measure.MeasurementError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"spectrum of the {CORNERS[corner]} corner; curves in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
