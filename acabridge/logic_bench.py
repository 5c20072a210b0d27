"""Logic bench: the SAR logic and the ideal model compiled with Icarus and run in the run folder.

    python3 -m acabridge.logic_bench [RUN_FOLDER]
    python3 -m acabridge.logic_bench --netlist 6_final.v --vcd activity.vcd RUN_FOLDER

The second form runs the same bench on the routed netlist with the kit's cell models, without
delays, and writes the logic's activity over the bench's power windows.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ["benches/logic_bench.sv", "model/acabridge_model.sv"]
SOURCES = BENCH + ["rtl/sar_logic.sv"]
PARAMETERS = "benches/logic_bench.params"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
RESULT = re.compile(r"failures = (\d+)")
WINDOW = re.compile(r"power window (\w+) (\S+) (\S+)")


class BenchError(RuntimeError):
    """The simulation did not run to its result."""


def failures(log):
    """Failed checks, from the one result line of the bench's log."""
    lines = [line.strip() for line in log.splitlines() if re.match(r"\s*failures\b", line)]
    if len(lines) != 1:
        raise BenchError(f"the log holds {len(lines)} result lines, not one")
    match = RESULT.fullmatch(lines[0])
    if not match:
        raise BenchError(f"result line not understood: {lines[0]}")
    return int(match.group(1))


def windows(log):
    """{name: (from, to)} in ns of the power windows that the bench printed."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("power window"):
            continue
        match = WINDOW.fullmatch(line.strip())
        if not match:
            raise BenchError(f"power window not understood: {line.strip()}")
        name, start, end = match.groups()
        try:
            start, end = float(start), float(end)
        except ValueError:
            raise BenchError(f"power window not understood: {line.strip()}") from None
        if name in found:
            raise BenchError(f"power window {name} given twice")
        if not 0 <= start < end:
            raise BenchError(f"power window {name} runs from {start} to {end} ns")
        found[name] = (start, end)
    return found


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("set PDK_ROOT to find the kit's cell models")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise BenchError(f"no cell models at {', '.join(missing)}")
    return models


def run(folder, netlist=None, vcd=None):
    """Compile and run the bench, and return its log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "logic_bench.vvp"

    options = ["-g2012", "-I", str(ROOT / "model")]
    sources = [str(ROOT / source) for source in (SOURCES if netlist is None else BENCH)]
    if netlist is not None:
        if not Path(netlist).is_file():
            raise BenchError(f"no netlist {netlist}")
        sources += [str(netlist), *map(str, cell_models())]
    compiled = subprocess.run(["iverilog", *options, "-o", str(binary), *sources], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}:\n{compiled.stderr[-2000:]}")

    arguments = [f"+params={ROOT / PARAMETERS}"]
    if vcd is not None:
        arguments.append(f"+vcd={Path(vcd).resolve()}")
    simulated = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    log = simulated.stdout + simulated.stderr
    (folder / "logic_bench.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr[-2000:]}")
    if vcd is not None and not Path(vcd).is_file():
        raise BenchError(f"the bench wrote no activity to {vcd}")
    return simulated.stdout


def main(arguments):
    parser = argparse.ArgumentParser(description="Run the SAR logic bench in Icarus.")
    parser.add_argument("folder", nargs="?", type=Path)
    parser.add_argument("--netlist", type=Path, help="routed netlist in place of the RTL")
    parser.add_argument("--vcd", type=Path, help="activity over the power windows")
    options = parser.parse_args(arguments)
    folder = options.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print("give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        log = run(folder, options.netlist, options.vcd)
        print(log, end="")
        failures(log)
        if options.vcd is not None:
            windows(log)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
