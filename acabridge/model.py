"""Benches of the behavioural model, with its parameters from block runs at the bench's corner.

    python3 -m acabridge.model sndr|agreement [FOLDER]
"""

import os
import subprocess
import sys
from pathlib import Path

from . import blocks, measure, spectrum

ROOT = blocks.ROOT
# the Verilator build; the Icarus one (vvp -n build/model/convert.vvp) takes the same arguments
CONVERTER = (str(ROOT / "build" / "model" / "convert"),)
CIRCUIT_DECK = ROOT / "benches" / "adc.sp"

# -0.5 dBFS at 4.978 MHz: bin 2039 of 4096 conversions at 10 MS/s
SAMPLES = 4096
SIGNAL_BIN = 2039
LEVEL_DBFS = -0.5
SEEDS = tuple(range(1, 21))

# in the order of the model's parameter table
PARAMETERS = (
    "vrefp", "vrefn", "vcm_top", "vcm_mid", "c_unit_ff",
    "unit_error_7", "unit_error_6", "unit_error_5", "unit_error_4",
    "unit_error_3", "unit_error_2", "unit_error_1", "unit_error_0",
    "unit_error_term", "unit_error_bridge", "c_top_ff", "c_mid_ff", "c_comp_ff",
    "unit_sigma", "mismatch",
    "tau_0p2", "tau_0p3", "tau_0p4", "tau_0p5", "tau_0p6", "tau_0p7", "tau_0p8", "tau_0p9", "tau_1p0",
    "offset_mv", "noise_mv", "decision_ns", "temp_c", "ktc",
)


class ModelError(RuntimeError):
    """A model run failed or gave a record that can't be used."""


def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    extra = sorted(set(parameters) - set(PARAMETERS))
    if missing or extra:
        raise ModelError(f"parameters missing: {missing}, unknown: {extra}")
    Path(path).write_text("".join(f"{name} {parameters[name]:.9g}\n" for name in PARAMETERS))


def convert(parameters_path, seed, out, *arguments, converter=CONVERTER):
    """Run the model once and return (inputs in mV, codes) of its record."""
    command = [*converter, f"+params={parameters_path}", f"+seed={seed}", *arguments, f"+out={out}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"the model could not start ({error}); make model builds it") from error
    Path(str(out) + ".log").write_text(done.stdout + done.stderr)
    if done.returncode:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise ModelError(f"the model stopped with exit {done.returncode}: {lines[-1] if lines else ''}")
    try:
        return spectrum.read_record(out)
    except spectrum.SpectrumError as error:
        raise ModelError(str(error)) from error


def sndr(folder):
    parameters, figures = blocks.run(folder / "blocks")
    parameters.update(mismatch=1, ktc=1)
    parameters_path = folder / "model.params"
    write_parameters(parameters_path, parameters)

    results = []
    for seed in SEEDS:
        _, codes = convert(parameters_path, seed, folder / f"sine_{seed}.txt", "+input=sine",
                           f"+samples={SAMPLES}", f"+bin={SIGNAL_BIN}", f"+dbfs={LEVEL_DBFS}")
        if len(codes) != SAMPLES:
            raise ModelError(f"seed {seed} gave {len(codes)} conversions, not {SAMPLES}")
        results.append(spectrum.figures(codes, SIGNAL_BIN))
    combined, index = spectrum.worst(results)

    lines = [f"sndr_db = {combined['sndr_db']:.4f}", f"sfdr_db = {combined['sfdr_db']:.4f}",
             f"enob = {combined['enob']:.4f}", f"worst_seed = {SEEDS[index]}"]
    for seed, result in zip(SEEDS, results):
        lines += [f"{name}_seed{seed} = {value:.4f}" for name, value in result.items()]
    lines += [f"{name} = {parameters[name]:.6g}" for name in PARAMETERS]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines


def circuit_codes(folder):
    """The whole circuit's raw codes of the input set, from the converter's deck at this corner."""
    header, netlist = os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")
    log = blocks.simulate(blocks.render(CIRCUIT_DECK, header, netlist), folder)
    names = [f"code_{index}" for index in range(len(measure.INPUT_SET_MV))]
    return [int(round(code)) for code in blocks.values_of(log, names)]


def agreement(folder):
    parameters, figures = blocks.run(folder / "blocks")
    parameters.update(mismatch=0, noise_mv=0, ktc=0)
    parameters_path = folder / "model.params"
    write_parameters(parameters_path, parameters)
    levels = folder / "input_set.txt"
    levels.write_text("".join(f"{level}\n" for level in measure.INPUT_SET_MV))
    _, model_codes = convert(parameters_path, 1, folder / "input_set_codes.txt", "+input=dc", f"+dc_file={levels}")
    if len(model_codes) != len(measure.INPUT_SET_MV):
        raise ModelError(f"the model gave {len(model_codes)} codes for {len(measure.INPUT_SET_MV)} inputs")
    circuit = circuit_codes(folder / "circuit")

    lines = [f"agreement_lsb = {max(abs(int(model) - real) for model, real in zip(model_codes, circuit))}"]
    lines.append("# model codes: " + " ".join(str(int(code)) for code in model_codes))
    lines.append("# circuit codes: " + " ".join(str(code) for code in circuit))
    lines += [f"model_code_{index} = {int(code)}" for index, code in enumerate(model_codes)]
    lines += [f"circuit_code_{index} = {code}" for index, code in enumerate(circuit)]
    lines += [f"{name} = {parameters[name]:.6g}" for name in PARAMETERS]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines


BENCHES = {"sndr": sndr, "agreement": agreement}


def main(argv):
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m acabridge.model {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    where = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    folder = Path(where)
    if not where or not folder.is_dir():
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = BENCHES[argv[0]](folder.resolve())
    except (blocks.BlockError, ModelError, measure.MeasurementError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
