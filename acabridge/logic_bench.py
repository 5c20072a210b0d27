"""Logic bench: the SAR logic and the ideal model compiled with Icarus and run in the run folder.

    python3 -m acabridge.logic_bench [RUN_FOLDER]
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/logic_bench.sv", "model/acabridge_model.sv", "rtl/sar_logic.sv"]
PARAMETERS = "benches/logic_bench.params"
RESULT = re.compile(r"failures = (\d+)")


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


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "logic_bench.vvp"

    sources = [str(ROOT / source) for source in SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary), *sources], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}:\n{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(binary), f"+params={ROOT / PARAMETERS}"],
                               capture_output=True, text=True, cwd=folder)
    (folder / "logic_bench.log").write_text(simulated.stdout + simulated.stderr)
    print(simulated.stdout, end="")
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr}")
    return failures(simulated.stdout)


def main(arguments):
    if arguments:
        folder = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        run(folder)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
