"""Plain ngspice runs on the IHP SG13G2 models, for the sizing tables."""

import os
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt_1p20V_27C": {"process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2, "temp": 27},
    "ss_1p08V_m40C": {"process": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.08, "temp": -40},
    "ff_1p32V_105C": {"process": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.32, "temp": 105},
}


class SimulationError(RuntimeError):
    pass


def header(corner):
    """Model sections, temperature and vdd of one corner."""
    point = CORNERS[corner]
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{point['process']}",
        f".lib {models}/cornerRES.lib res_{point['res']}",
        f".lib {models}/cornerCAP.lib cap_{point['cap']}",
        f".temp {point['temp']}",
        f".param vdd={point['vdd']}",
    ]) + "\n"


def run(deck, folder):
    """Run one deck in folder and return its log. Any error line or a non-zero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode or bad:
        raise SimulationError(f"ngspice failed in {folder}: {(bad or [f'exit {done.returncode}'])[0]}")
    return log


def columns(path, names):
    """Read a wrdata file whose vectors share one scale: {name: [values]} with the scale under 'x'."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 * len(names) for row in rows):
        raise SimulationError(f"{path} does not hold {len(names)} vectors")
    table = {"x": [float(row[0]) for row in rows]}
    for index, name in enumerate(names):
        table[name] = [float(row[2 * index + 1]) for row in rows]
    return table
