"""Post-processing of bench runs: reads the deck's log in $SIGNOFF_DIR and prints the figures.

    python3 -m acabridge.post adc|triggered|steps|decision|sampling|offset [LOG]
"""

import os
import sys
from pathlib import Path

from . import measure

# The tail's saturation voltage is the tail node level at which the replica's tail current has fallen
# 5 % below the straight line through its currents at the lowest tail level of the run's decisions and
# 0.1 V above it.
TAIL_FALL = 0.05
REPLICA_POINTS = 41

# input levels of the sampling deck, 0.2 V to 1.0 V in 0.1 V steps as in the model's run
SAMPLING_LEVELS = 9


def steps(values):
    names = ["v_code0", "v_code255"] + [f"v_code{k + offset}" for k in measure.BOUNDARIES for offset in (0, 1)]
    found = dict(zip(names, measure.need(values, names)))
    boundaries = {k: (found[f"v_code{k}"], found[f"v_code{k + 1}"]) for k in measure.BOUNDARIES}
    error, signed = measure.step_error(found["v_code0"], found["v_code255"], boundaries)
    lines = [f"step_error_lsb = {error:.6g}"]
    lines += [f"step_{k + 1}_lsb = {step:.6g}" for k, step in sorted(signed.items())]
    return lines


def decision(values):
    times = measure.need(values, ["decision_pos_ns", "decision_neg_ns"])
    return [f"decision_ns = {measure.worst_decision(times):.6g}"]


def offset(values):
    comparator, attenuation = measure.need(values, ["comparator_offset_mv", "attenuation"])
    return [f"offset_mv = {measure.input_referred(comparator, attenuation):.6g}"]


def sampling(values):
    sides = {side: measure.need(values, [f"tau_{side}_ps_{index}" for index in range(SAMPLING_LEVELS)])
             for side in "pn"}
    spread, _, spreads = measure.side_spreads(sides)
    lines = [f"tau_spread_ps = {spread:.6g}"]
    for side, (side_spread, least, most) in spreads.items():
        lines += [f"tau_spread_{side}_ps = {side_spread:.6g}", f"tau_min_{side}_ps = {least:.6g}",
                  f"tau_max_{side}_ps = {most:.6g}"]
    return lines


def _codes(values):
    conversions = len(measure.IDEAL_CODES)
    codes = [int(round(code)) for code in measure.need(values, [f"code_{index}" for index in range(conversions)])]
    error, offset = measure.code_error(codes)
    off = sum(code != ideal for code, ideal in zip(codes, measure.IDEAL_CODES))
    lines = [f"code_error_lsb = {error:.6g}", f"code_offset_lsb = {offset:.6g}", f"codes_off_ideal = {off}"]
    lines += [f"raw_code_{index} = {code}" for index, code in enumerate(codes)]

    voltages = [measure.need(values, [f"vtop_{8 * index + step}" for step in range(8)]) for index in range(conversions)]
    weights = measure.bit_weights(codes, voltages)
    lines.append(f"bit_weight_error_pct = {measure.weight_error_pct(weights):.6g}")
    lsb = sum(weights) / 255
    lines += [f"bit_{bit}_weight_lsb = {weight / lsb:.6g}" for bit, weight in enumerate(weights)]
    return lines


def _power(values):
    vdd, vrefp, vrefn = measure.need(values, ["level_vdd", "level_vrefp", "level_vrefn"])
    currents = measure.need(values, ["iavg_vdd", "iavg_tg", "iavg_vrefp", "iavg_vrefn"])
    shares = [measure.power_uw([(volts, current)]) for volts, current in zip((vdd, vdd, vrefp, vrefn), currents)]
    # a reference that sinks current burns power in its own buffer, so every share counts by its size
    lines = [f"power_uw = {sum(abs(share) for share in shares):.6g}"]
    lines += [f"{name}_power_uw = {share:.6g}" for name, share in zip(("supply", "tg_buffer", "vrefp", "vrefn"), shares)]
    return lines


def _margins(values, conversions):
    gaps = measure.need(values, [f"gap_ns_{index}" for index in range(conversions)])
    lines = [f"release_gap_ns = {min(gaps):.6g}"]

    [vdd] = measure.need(values, ["level_vdd"])
    nodes = ("top_p", "top_n", "mid_p", "mid_n")
    peaks = dict(zip(nodes, measure.need(values, [f"peak_{node}" for node in nodes])))
    margin, _ = measure.node_margin(vdd, peaks)
    lines.append(f"node_margin_mv = {margin * 1e3:.6g}")
    lines += [f"{name}_peak_v = {peak:.6g}" for name, peak in peaks.items()]

    decisions = 8 * len(measure.IDEAL_CODES)
    plates = measure.need(values, [f"vplate_{index}" for index in range(decisions)])
    tails = measure.need(values, [f"vtail_{index}" for index in range(decisions)])
    levels = measure.need(values, [f"replica_tail_v_{index}" for index in range(REPLICA_POINTS)])
    currents = measure.need(values, [f"replica_supply_a_{index}" for index in range(REPLICA_POINTS)])
    [bias] = measure.need(values, ["replica_bias_a"])
    vdsat = measure.saturation_voltage(levels, currents, bias, min(tails), TAIL_FALL)
    headroom, index, plate, vgs = measure.preamp_headroom(plates, tails, vdsat)
    lines += [f"preamp_headroom_mv = {headroom * 1e3:.6g}", f"headroom_decision = {index}",
              f"plate_level_v = {plate:.6g}", f"pair_vgs_v = {vgs:.6g}", f"tail_vdsat_v = {vdsat:.6g}",
              f"plate_level_mean_v = {sum(plates) / len(plates):.6g}"]
    return lines


def adc(values):
    return _codes(values) + _power(values) + _margins(values, len(measure.IDEAL_CODES))


def triggered(values):
    """The continuous figures of adc less its power (the run stands by after the input set), and the
    figures of every conversion, the standby and the wake-up."""
    [count] = measure.need(values, ["conversions"])
    if count != int(count) or count < len(measure.IDEAL_CODES):
        raise measure.MeasurementError(f"the run counts {count} conversions, fewer than the input set")
    conversions = range(int(count))
    lines = _codes(values) + _margins(values, len(conversions))

    vrefp, vrefn = measure.need(values, ["level_vrefp", "level_vrefn"])
    lsb_mv = 2 * (vrefp - vrefn) / 256 * 1e3
    codes = [int(round(code)) for code in measure.need(values, [f"code_{index}" for index in conversions])]
    inputs = measure.need(values, [f"input_mv_{index}" for index in conversions])
    valid = [int(round(high)) for high in measure.need(values, [f"valid_high_{index}" for index in conversions])]
    [pulses] = measure.need(values, ["valid_pulses"])
    off, ideal = measure.valid_codes_off_ideal(codes, inputs, valid, pulses, lsb_mv)
    lines.append(f"valid_codes_off_ideal = {off}")
    lines += [f"raw_code_{index} = {code}" for index, code in enumerate(codes) if index >= len(measure.IDEAL_CODES)]
    lines += [f"ideal_code_{index} = {target}" for index, target in enumerate(ideal)]

    supplies = measure.need(values, ["standby_vdd", "standby_tg", "standby_vrefp", "standby_vrefn"])
    lines.append(f"standby_current_ua = {(supplies[0] + supplies[1]) * 1e6:.6g}")
    lines += [f"standby_{name}_ua = {current * 1e6:.6g}" for name, current in zip(("vdd", "tg", "vrefp", "vrefn"), supplies)]

    [vdd, window_ns] = measure.need(values, ["level_vdd", "triggered_window_ns"])
    during = measure.need(values, ["triggered_vdd", "triggered_tg", "triggered_vrefp", "triggered_vrefn"])
    energy = measure.conversion_energy_pj([vdd, vdd, vrefp, vrefn], during, supplies, window_ns)
    standby_power = sum(abs(volts * current) for volts, current in zip([vdd, vdd, vrefp, vrefn], supplies))
    lines += [f"triggered_energy_pj = {energy:.6g}", f"standby_power_uw = {standby_power * 1e6:.6g}"]

    currents = measure.need(values, [f"tail_f1_a_{index}" for index in conversions])
    levels = measure.need(values, [f"tail_f1_v_{index}" for index in conversions])
    replica_levels = measure.need(values, [f"replica_tail_v_{index}" for index in range(REPLICA_POINTS)])
    replica_currents = measure.need(values, [f"replica_tail_a_{index}" for index in range(REPLICA_POINTS)])
    worst, index, finals = measure.tail_settling(currents, levels, replica_levels, replica_currents)
    lines += [f"tail_settling_pct = {worst:.6g}", f"tail_settling_conversion = {index}"]
    lines += [f"tail_f1_ua_{index} = {current * 1e6:.6g}" for index, current in enumerate(currents)]
    lines += [f"tail_final_ua_{index} = {final * 1e6:.6g}" for index, final in enumerate(finals)]
    return lines


FIGURES = {"adc": adc, "triggered": triggered, "steps": steps, "decision": decision, "sampling": sampling,
           "offset": offset}


def main(argv):
    if not argv or argv[0] not in FIGURES:
        print(f"usage: python3 -m acabridge.post {{{'|'.join(FIGURES)}}} [LOG]", file=sys.stderr)
        return 2
    if len(argv) > 1:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("no log: give its path or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = FIGURES[argv[0]](measure.read_values(log.read_text()))
    except (OSError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
