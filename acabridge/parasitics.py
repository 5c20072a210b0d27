"""Capacitances of the extracted CDAC array, from the flat netlist that Magic writes for the cdac cell.

    python3 -m acabridge.parasitics [NETLIST]
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "cdac"
SIDES = ("p", "n")
GROUNDS = {"vss", "0", "gnd", "untied_substrate", "substrate"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(ValueError):
    """The netlist does not hold what the figures need."""


def bit_lines(side):
    return [f"bot_{side}{bit}" for bit in range(7, -1, -1)] + [f"term_{side}"]


def value(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = match.group(2).lower()
    if scale and scale[0] not in UNITS:
        raise NetlistError(f"unknown scale in {text}")
    return float(match.group(1)) * (UNITS[scale[0]] if scale else 1.0)


def read(text):
    """(ports, {frozenset of two nets: F}, {(top plate, bottom plate): units}) of the cdac subcircuit."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports, capacitances, units = None, defaultdict(float), defaultdict(int)
    inside = False
    for line in lines:
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            inside = fields[1] == CELL
            if inside:
                ports = fields[2:]
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if word.startswith("c") and len(fields) == 4:
            first, second = fields[1], fields[2]
            if first != second:
                capacitances[frozenset((first, second))] += value(fields[3])
        elif word.startswith("x") and "cap_cmim" in fields:
            units[(fields[1], fields[2])] += 1
        elif word.startswith("r") and len(fields) == 4 and {fields[1], fields[2]} <= GROUNDS:
            continue
        else:
            raise NetlistError(f"line not understood: {line}")
    if ports is None:
        raise NetlistError(f"no subcircuit {CELL}")
    return ports, dict(capacitances), dict(units)


def between(capacitances, first, seconds):
    return sum(farads for nets, farads in capacitances.items() if first in nets and nets - {first} <= seconds)


def figures(text):
    """Figures in fF: mid to top, mid to vss, and the worst bit line to either top node, per side.

    Magic extracts each unit's own fringe, from its top plate onto the margin of its bottom plate,
    as a wire capacitance beside the cap_cmim (about 0.54 fF a unit). It grows with the unit count
    and scales every weight alike, so where a bit line has units on a top node we take off the top
    node's average per unit. The rest, and all of a bit line's capacitance to a top node it has no
    unit on, adds to that bit alone at 0.42 LSB per fF.
    """
    ports, capacitances, units = read(text)
    wanted = [f"{node}_{side}" for node in ("top", "mid") for side in SIDES] + ["vss"]
    wanted += [line for side in SIDES for line in bit_lines(side)]
    missing = [net for net in wanted if net not in ports]
    if missing:
        raise NetlistError(f"ports missing: {', '.join(missing)}")
    known = set(ports) | GROUNDS
    strays = sorted({net for nets in capacitances for net in nets} - known)
    if strays:
        raise NetlistError(f"capacitance to nets that are no port: {', '.join(strays)}")
    if not units:
        raise NetlistError("no cap_cmim units")

    lines = [line for side in SIDES for line in bit_lines(side)]
    per_unit = {}
    for side in SIDES:
        top = f"top_{side}"
        count = sum(units.get((top, line), 0) for line in lines)
        if count == 0:
            raise NetlistError(f"no unit on {top}")
        per_unit[top] = sum(capacitances.get(frozenset((top, line)), 0.0) for line in lines if units.get((top, line))) / count

    result = {}
    for side in SIDES:
        mid, top = f"mid_{side}", f"top_{side}"
        result[f"mid_to_top_{side}_ff"] = capacitances.get(frozenset((mid, top)), 0.0) * 1e15
        result[f"mid_to_vss_{side}_ff"] = between(capacitances, mid, GROUNDS) * 1e15
        worst, where = 0.0, None
        for line in bit_lines(side):
            for node in ("top_p", "top_n"):
                excess = capacitances.get(frozenset((line, node)), 0.0) - units.get((node, line), 0) * per_unit[node]
                if where is None or abs(excess) > abs(worst):
                    worst, where = excess, (line, node)
        result[f"bit_to_top_{side}_ff"] = abs(worst) * 1e15
        result[f"bit_to_top_{side}_signed_ff"] = worst * 1e15
        result[f"bit_to_top_{side}_where"] = f"{where[0]}-{where[1]}"
        result[f"unit_fringe_{side}_ff"] = per_unit[top] * 1e15
    result["bit_to_top_ff"] = max(result[f"bit_to_top_{side}_ff"] for side in SIDES)
    return result


def main(argv):
    if argv:
        path = Path(argv[0])
    elif "SIGNOFF_NETLIST" in os.environ:
        path = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        print("no netlist: give its path or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        found = figures(path.read_text())
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        if name.endswith("_where"):
            print(f"# worst of side {name[-7]}: {number}")
        else:
            print(f"{name} = {number:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
