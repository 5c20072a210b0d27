"""Block runs at one corner that give the behavioural model its parameters.

    python3 -m acabridge.blocks FOLDER     (inside a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, parasitics

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# groups of the model's CDAC: units of each, on the top node and on the mid node
TOP_GROUPS = {"7": 8, "6": 4, "5": 2, "4": 1, "term": 1}
MID_GROUPS = {"3": 8, "2": 4, "1": 2, "0": 1}
ARRAY_UNITS = sum(TOP_GROUPS.values()) + sum(MID_GROUPS.values())

# the CDAC deck's node-step states after the base state, and the bit each one raises
NODE_STEPS = {1: "4", 2: "term", 3: "3", 4: "2", 5: "1", 6: "0"}
TAU_LEVELS = [round(0.2 + 0.1 * index, 1) for index in range(9)]

ERROR_LINES = re.compile(r"^\s*(error|fatal)|timestep too small|simulation interrupted|no such vector|"
                         r"warning from checkvalid|is not available", re.IGNORECASE)


class BlockError(RuntimeError):
    """A block run failed or gave what the model can't use."""


# decks and runs

def render(deck, header, netlist, params=None):
    """Deck text with the corner's header and the cells after its title line, $ROOT filled in."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck} is empty")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name}={value}" for name, value in (params or {}).items()]
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return "\n".join(head) + "\n" + body + "\n"


def simulate(text, folder):
    """Run one deck with ngspice in folder and return its log; any error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BlockError(f"ngspice could not start: {error}") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR_LINES.search(line)]
    if done.returncode or bad:
        raise BlockError(f"ngspice failed in {folder}: {(bad or [f'exit {done.returncode}'])[0]}")
    return log


def values_of(log, names):
    try:
        return measure.need(measure.read_values(log), names)
    except measure.MeasurementError as error:
        raise BlockError(str(error)) from error


# netlist and kit

def unit_size(netlist_text):
    """(w, l) in metres of the cdac subcircuit's cap_cmim units, which must all be of one size (to 1 nm)."""
    sizes = set()
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == parasitics.CELL
        elif word == ".ends":
            inside = False
        elif inside and "cap_cmim" in fields:
            named = dict(field.split("=", 1) for field in fields if "=" in field)
            try:
                sizes.add(tuple(round(parasitics.value(named[key]) * 1e9) for key in ("w", "l")))
            except (KeyError, parasitics.NetlistError) as error:
                raise BlockError(f"cap_cmim without a readable w and l: {line.strip()}") from error
    if not sizes:
        raise BlockError("no cap_cmim unit in the cdac subcircuit")
    if len(sizes) > 1:
        raise BlockError(f"cap_cmim units of {len(sizes)} sizes in the cdac subcircuit")
    width, length = sizes.pop()
    return width * 1e-9, length * 1e-9


def mismatch_law(text):
    """Relative sigma of a 1 um2 cap_cmim, from the kit's mismatch model of the cap_cmim subcircuit.

    The kit draws cap_carea_mm = agauss(1, A, 1) and scales the capacitor by
    1 + (cap_carea_mm - 1)/sqrt(area in um2), so a unit of area S has a sigma of A/sqrt(S).
    """
    body = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", text, re.IGNORECASE | re.DOTALL)
    if not body:
        raise BlockError("no cap_cmim subcircuit in the kit's mismatch model")
    draw = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body.group(1))
    scale = re.search(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", body.group(1).replace(" ", ""))
    if not draw or not scale:
        raise BlockError("the kit's cap_cmim mismatch law is not of the form read here")
    return float(draw.group(1))


def unit_sigma(width, length, models=MODELS):
    path = Path(models) / "capacitors_mod_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"can't read the kit's capacitor mismatch model: {error}") from error
    return mismatch_law(text) / math.sqrt(width * length * 1e12)


# CDAC fit

def solve(caps, top_steps, mid_steps):
    """Top and mid node steps of one side of the model's CDAC for bottom-plate steps in volts."""
    top_total = sum(caps[group] for group in TOP_GROUPS) + caps["bridge"] + caps["top"]
    mid_total = sum(caps[group] for group in MID_GROUPS) + caps["bridge"] + caps["mid"]
    top_charge = sum(caps[group] * step for group, step in top_steps.items())
    mid_charge = sum(caps[group] * step for group, step in mid_steps.items())
    determinant = top_total * mid_total - caps["bridge"] ** 2
    top = (top_charge * mid_total + mid_charge * caps["bridge"]) / determinant
    mid = (mid_charge * top_total + top_charge * caps["bridge"]) / determinant
    return top, mid


def cdac_fit(values, c_unit_ff, c_comp_ff):
    """Capacitances of the model's CDAC network from the CDAC deck's record.

    The carries give each bit's weight where the converter decides, with the plates near their
    reset level: bit k less all bits below it. The small node steps give the ratio of the mid
    node's step to the top node's, which is Cb/C_mid_total for a top-node group and
    C_top_total/Cb for a mid-node group. Steps fix only ratios of capacitance, so the scale is
    set by giving the array's 31 units a mean error of zero.
    Returns (caps in fF by group and "bridge", "top", "mid", figures of the fit).
    """
    names = [f"{node}_{side}_{state}" for state in range(7) for node in ("top", "mid") for side in "pn"]
    names += ["bottom_p_0", "bottom_p_1", "bottom_n_0", "bottom_n_1"]
    names += [f"carry_{when}_{cycle}" for cycle in range(9) for when in ("before", "after")]
    found = dict(zip(names, values_of(values, names)))
    swing = ((found["bottom_p_1"] - found["bottom_p_0"]) + (found["bottom_n_0"] - found["bottom_n_1"])) / 2
    if swing <= 0:
        raise BlockError(f"the bit-4 bottom plates did not move between the references ({swing:.4g} V)")

    # node steps, each side counted in the direction of its own bottom-plate step
    steps = {}
    for state, group in NODE_STEPS.items():
        for side in "pn":
            sign = 1 if side == "p" else -1
            top = (found[f"top_{side}_{state}"] - found[f"top_{side}_0"]) * sign
            mid = (found[f"mid_{side}_{state}"] - found[f"mid_{side}_0"]) * sign
            if top <= 0 or mid <= 0:
                raise BlockError(f"raising group {group} on side {side} did not raise its nodes")
            steps[(group, side)] = (top, mid)
    top_ratios = [mid / top for (group, _), (top, mid) in steps.items() if group in TOP_GROUPS]
    mid_pairs = [(top, mid) for (group, _), (top, mid) in steps.items() if group in MID_GROUPS]
    bridge_over_mid = sum(top_ratios) / len(top_ratios)
    top_over_bridge = sum(top * mid for top, mid in mid_pairs) / sum(top * top for top, _ in mid_pairs)
    if not 0 < bridge_over_mid < 1 < top_over_bridge:
        raise BlockError(f"node step ratios out of range: {bridge_over_mid:.4g}, {top_over_bridge:.4g}")

    # bit weights, differential volts for a full step, from the carries
    carries = [found[f"carry_after_{cycle}"] - found[f"carry_before_{cycle}"] for cycle in range(9)]
    weights = {}
    for bit in range(8):
        carry = carries[7 - bit]
        weights[str(bit)] = sum(weights[str(lower)] for lower in range(bit)) - carry
    weights["term"] = weights["4"] - carries[8]
    if any(weight <= 0 for weight in weights.values()):
        raise BlockError(f"a bit weight is not positive: {weights}")

    # capacitances: top-node groups carry their weight as it is, mid-node groups through the bridge
    scale = (sum(weights[group] for group in TOP_GROUPS)
             + sum(weights[group] for group in MID_GROUPS) / bridge_over_mid) / (2 * swing * ARRAY_UNITS * c_unit_ff)
    caps = {group: weights[group] / (2 * swing * scale) for group in TOP_GROUPS}
    caps.update({group: weights[group] / (2 * swing * scale * bridge_over_mid) for group in MID_GROUPS})
    caps["bridge"] = 1 / (scale * (top_over_bridge - bridge_over_mid))
    caps["top"] = top_over_bridge * caps["bridge"] - sum(caps[group] for group in TOP_GROUPS) - caps["bridge"]
    caps["mid"] = caps["bridge"] / bridge_over_mid - sum(caps[group] for group in MID_GROUPS) - caps["bridge"]
    if caps["top"] <= 0 or caps["mid"] <= 0 or caps["bridge"] <= c_comp_ff:
        raise BlockError(f"the fitted network is not physical: {caps}")

    # the model's own steps against the run's
    lsb = sum(weights[str(bit)] for bit in range(8)) / 255
    deviations = []
    for bit in range(8):
        top_steps = {str(bit): -swing} if str(bit) in TOP_GROUPS else {}
        mid_steps = {str(bit): -swing} if str(bit) in MID_GROUPS else {}
        for lower in range(bit):
            (top_steps if str(lower) in TOP_GROUPS else mid_steps)[str(lower)] = swing
        top, _ = solve(caps, top_steps, mid_steps)
        deviations.append(abs(2 * top - carries[7 - bit]) / lsb)
    top, _ = solve(caps, {"4": swing, "term": -swing}, {})
    deviations.append(abs(2 * top - carries[8]) / lsb)
    mid_errors = []
    for (group, side), (top_run, mid_run) in steps.items():
        where = {group: swing}
        top, mid = solve(caps, where if group in TOP_GROUPS else {}, where if group in MID_GROUPS else {})
        deviations.append(abs(top - top_run) * 2 / lsb)
        mid_errors.append(abs(mid - mid_run) / mid_run)
    figures = {
        "cdac_fit_residual_lsb": max(deviations),
        "cdac_fit_mid_residual_pct": max(mid_errors) * 100,
        "bottom_swing_v": swing,
        "top_lsb_mv": lsb / 2 * 1e3,
    }
    figures.update({f"bit_{bit}_weight_lsb": weights[str(bit)] / lsb for bit in range(8)})
    figures["term_weight_lsb"] = weights["term"] / lsb
    return caps, figures


# sampling, comparator

def level_name(level):
    return f"tau_{level:.1f}".replace(".", "p")


def time_constants(log):
    """{level in V: sampling time constant in ps}, the mean of the P side at that level and the N side."""
    names = [f"tau_{side}_ps_{index}" for index in range(len(TAU_LEVELS)) for side in "pn"]
    found = dict(zip(names, values_of(log, names)))
    taus = {}
    for index, level in enumerate(TAU_LEVELS):
        pair = (found[f"tau_p_ps_{index}"], found[f"tau_n_ps_{len(TAU_LEVELS) - 1 - index}"])
        if any(tau <= 0 for tau in pair):
            raise BlockError(f"a time constant at {level} V is not positive: {pair}")
        taus[level] = sum(pair) / 2
    return taus


LOAD_NOISE = re.compile(r"^onoise_total_n\.xcomp\.xpreamp\.(xrload[pn])\.(.+?)\s*=\s*(\S+)\s*$")

BOLTZMANN = 1.380649e-23
# Channel noise factor of the StrongARM's input pair, the short-channel figure rather than 2/3.
CHANNEL_NOISE_GAMMA = 1.0
LATCH_TILES = 20
# tiles whose pair carries under this share of its largest gm are left out of the noise sum: the
# pair is still off there, and its small weight comes through the gate overlap, not the channel
LATCH_GM_FLOOR = 0.01
# the tiles must hold this share of the weight of a step, or they missed part of the integration
LATCH_COVERAGE = (0.9, 1.1)


def comparator_noise(log):
    """(preamp noise estimate in mV rms at its input, preamp gain, preamp output level in V,
    {load resistor: largest output noise entry in V})."""
    estimate, gain, level = values_of(log, ["preamp_noise_mv_estimate", "preamp_gain", "preamp_output_v"])
    loads = {"xrloadp": [], "xrloadn": []}
    for line in log.splitlines():
        match = LOAD_NOISE.match(line.strip())
        if match:
            try:
                loads[match.group(1)].append(float(match.group(3)))
            except ValueError as error:
                raise BlockError(f"garbled noise entry: {line.strip()}") from error
    for name, entries in loads.items():
        if not entries:
            raise BlockError(f"no noise entry of the preamp load {name}")
        if not max(entries) > 0:
            raise BlockError(f"the preamp load {name} makes no noise in .noise")
    if not estimate > 0 or not gain > 1:
        raise BlockError(f"preamp noise estimate {estimate:.4g} mV with a gain of {gain:.4g}")
    if not 0 < level < 2:
        raise BlockError(f"preamp output level of {level:.4g} V")
    return estimate, gain, level, {name: max(entries) for name, entries in loads.items()}


def strongarm_noise(log, temp_c):
    """StrongARM noise estimate at its own input: (rms in V, effective window in s, tile coverage).

    A tile's weight is the output difference that a pulse of its width moves, per volt-second at one
    input, and the step weight that of a lasting input difference, per volt. The input pair's channel
    noise of 4kT*gamma*gm, referred to its gate, is white with a density of 4kT*gamma/gm, so each tile
    adds 4kT*gamma/gm * weight^2 * width to the output variance, which the step weight refers back to
    the input.
    """
    names = ["step_weight", "tile_s"] + [f"tile_weight_{tile}" for tile in range(LATCH_TILES)]
    names += [f"pair_gm_{tile}" for tile in range(LATCH_TILES)]
    found = dict(zip(names, values_of(log, names)))
    step, width = found["step_weight"], found["tile_s"]
    if not step > 0 or not width > 0:
        raise BlockError(f"StrongARM step weight {step:.4g} with tiles of {width:.4g} s")
    weights = [found[f"tile_weight_{tile}"] for tile in range(LATCH_TILES)]
    gms = [found[f"pair_gm_{tile}"] for tile in range(LATCH_TILES)]
    coverage = sum(weights) * width / step
    if not LATCH_COVERAGE[0] <= coverage <= LATCH_COVERAGE[1]:
        raise BlockError(f"the StrongARM's tiles hold {coverage:.3g} of its step weight")
    largest = max(gms)
    if not largest > 0:
        raise BlockError("the StrongARM's input pair never conducts")
    density = 4 * BOLTZMANN * (temp_c + 273.15) * CHANNEL_NOISE_GAMMA
    variance = sum(density / gm * weight ** 2 * width for weight, gm in zip(weights, gms)
                   if gm > LATCH_GM_FLOOR * largest)
    window = step ** 2 / (sum(weight ** 2 for weight in weights) * width)
    return math.sqrt(variance) / step, window, coverage


def noise_shares(preamp_mv, latch_v, gain):
    """(StrongARM share in mV at the comparator's input, both shares added in power).

    The StrongARM's noise at its own input counts through the preamp's gain.
    """
    strongarm = latch_v / gain * 1e3
    return strongarm, math.hypot(preamp_mv, strongarm)


# all block runs of one corner

def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    try:
        return float(text)
    except ValueError as error:
        raise BlockError(f"SIGNOFF_{name.upper()} is not set to a number ({text!r})") from error


def run(folder, header=None, netlist=None):
    """Run every block at the corner of the header and return (model parameters, other figures)."""
    folder = Path(folder)
    header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"no corner header or netlist at '{path}'")
    netlist_text = netlist.read_text()
    width, length = unit_size(netlist_text)
    try:
        extracted = parasitics.figures(netlist_text)
    except parasitics.NetlistError as error:
        raise BlockError(f"the CDAC netlist can't be read: {error}") from error
    c_comp = (extracted["mid_to_top_p_ff"] + extracted["mid_to_top_n_ff"]) / 2

    benches = ROOT / "benches"
    cdac_log = simulate(render(benches / "model_cdac.sp", header, netlist, {"unit_w": width, "unit_l": length}),
                        folder / "cdac")
    c_unit, vcm_top, vcm_mid = values_of(cdac_log, ["c_unit_ff", "vcm_top", "vcm_mid"])
    caps, figures = cdac_fit(cdac_log, c_unit, c_comp)
    taus = time_constants(simulate(render(benches / "model_tau.sp", header, netlist), folder / "tau"))
    offset, attenuation = values_of(simulate(render(benches / "comparator_offset.sp", header, netlist),
                                             folder / "offset"), ["comparator_offset_mv", "attenuation"])
    decision_log = simulate(render(benches / "comparator_decision.sp", header, netlist), folder / "decision")
    decision = measure.worst_decision(values_of(decision_log, ["decision_pos_ns", "decision_neg_ns"]))
    preamp_noise, gain, level, loads = comparator_noise(simulate(render(benches / "model_noise.sp", header, netlist),
                                                                 folder / "noise"))
    latch_log = simulate(render(benches / "model_latch.sp", header, netlist, {"latch_level": level}), folder / "latch")
    latch_noise, window, coverage = strongarm_noise(latch_log, corner_value("temp"))
    strongarm, noise = noise_shares(preamp_noise, latch_noise, gain)

    parameters = {"vrefp": corner_value("vrefp"), "vrefn": corner_value("vrefn"),
                  "vcm_top": vcm_top, "vcm_mid": vcm_mid, "c_unit_ff": c_unit}
    for group, units in {**TOP_GROUPS, **MID_GROUPS}.items():
        parameters[f"unit_error_{group}"] = caps[group] / (units * c_unit) - 1
    parameters["unit_error_bridge"] = (caps["bridge"] - c_comp) / c_unit - 1
    parameters.update({"c_top_ff": caps["top"], "c_mid_ff": caps["mid"], "c_comp_ff": c_comp,
                       "unit_sigma": unit_sigma(width, length)})
    parameters.update({level_name(level): tau for level, tau in taus.items()})
    # The model applies offset and noise at the top plates, so it takes the comparator's own figures.
    parameters.update({"offset_mv": offset, "noise_mv": noise, "decision_ns": decision,
                       "temp_c": corner_value("temp")})

    # the same figures at the converter's input
    figures["attenuation"] = attenuation
    figures["offset_input_mv"] = measure.input_referred(offset, attenuation)
    figures["preamp_noise_mv_estimate"] = preamp_noise
    figures["strongarm_noise_mv_estimate"] = strongarm
    figures["comparator_noise_mv_estimate"] = noise
    figures["input_noise_mv_estimate"] = measure.input_referred(noise, attenuation)
    figures["strongarm_window_ps"] = window * 1e12
    figures["strongarm_tile_coverage"] = coverage
    figures["preamp_gain"] = gain
    figures.update({f"{name[1:]}_noise_uv": entry * 1e6 for name, entry in loads.items()})
    spread, _, _ = measure.time_constant_spread(list(taus.values()))
    figures["tau_spread_ps"] = spread
    figures["unit_area_um2"] = width * length * 1e12
    return parameters, figures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m acabridge.blocks FOLDER", file=sys.stderr)
        return 2
    try:
        parameters, figures = run(argv[0])
    except (BlockError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in {**parameters, **figures}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
