"""Figures of the acabridge benches, computed from what the decks print."""

import math
import re

INPUT_SET_MV = (-778.125, -103.125, -96.875, -3.125, 3.125, 96.875, 103.125, 778.125)
IDEAL_CODES = (3, 111, 112, 127, 128, 143, 144, 252)
BOUNDARIES = (111, 127, 143)
LSB_MV = 6.25


class MeasurementError(ValueError):
    """The record does not hold what the figure needs."""


def read_values(text):
    """{name: last value} of the lines 'name = value'. A value that is no finite number is kept as None."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or not value or " " in value:
            continue
        try:
            number = float(value)
        except ValueError:
            number = None
        found[name.lower()] = number if number is not None and math.isfinite(number) else None
    return found


def need(values, names):
    """The values of names, in order; a missing or garbled one is an error."""
    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise MeasurementError(f"missing or garbled: {', '.join(missing)}")
    return [values[name] for name in names]


def step_error(v_zero, v_full, boundary_voltages):
    """Bridge-boundary step error in LSB.

    boundary_voltages maps k to (V(k), V(k+1)), the settled differential top-plate voltages. The LSB is
    (V(255) - V(0)) / 255 from the same run. Returns (max |step - 1|, {k: step in LSB, signed}).
    """
    lsb = (v_full - v_zero) / 255
    if lsb == 0:
        raise MeasurementError("V(255) equals V(0), so the DAC did not move")
    steps = {k: (upper - lower) / lsb for k, (lower, upper) in boundary_voltages.items()}
    if not steps:
        raise MeasurementError("no boundary step")
    return max(abs(step - 1) for step in steps.values()), steps


def code_error(codes, ideal=IDEAL_CODES):
    """Largest |code - ideal| after the mean of (code - ideal) is removed, in LSB. Returns (error, offset)."""
    if len(codes) != len(ideal):
        raise MeasurementError(f"{len(codes)} codes for {len(ideal)} inputs")
    if any(code != int(code) or not 0 <= code <= 255 for code in codes):
        raise MeasurementError(f"codes out of range: {codes}")
    differences = [code - target for code, target in zip(codes, ideal)]
    offset = sum(differences) / len(differences)
    return max(abs(difference - offset) for difference in differences), offset


def power_uw(supplies):
    """Power drawn from sources given as (volts, mean current in A flowing out of the source's + terminal)."""
    return sum(volts * current for volts, current in supplies) * 1e6


def conversion_energy_pj(levels, window_currents, standby_currents, window_ns):
    """Energy of one conversion above the standby, from the mean currents of each source over a window
    that holds the whole conversion and over the standby. A reference that sinks current burns power
    in its own buffer, so each source counts by the size of its power, as in the power row."""
    if not len(levels) == len(window_currents) == len(standby_currents) or not levels:
        raise MeasurementError("need one level, one window current and one standby current for each source")
    if window_ns <= 0:
        raise MeasurementError(f"the window must be positive, not {window_ns} ns")
    excess = sum(abs(volts * during) - abs(volts * standing)
                 for volts, during, standing in zip(levels, window_currents, standby_currents))
    return excess * window_ns * 1e3


def power_at_rate_uw(standby_uw, energy_pj, rate_msps):
    """Mean power of conversions at a given rate: the standby power and the energy of each conversion
    above it (1 pJ at 1 MS/s is 1 uW)."""
    if standby_uw < 0 or energy_pj < 0 or rate_msps < 0:
        raise MeasurementError(f"negative standby power, energy or rate: {standby_uw}, {energy_pj}, {rate_msps}")
    return standby_uw + energy_pj * rate_msps


def worst_decision(times_ns):
    """The slower of the comparator decisions for the two input polarities."""
    if len(times_ns) != 2 or any(time <= 0 for time in times_ns):
        raise MeasurementError(f"need two positive decision times, not {times_ns}")
    return max(times_ns)


def input_referred(at_top_plates, attenuation):
    """A comparator figure (offset or noise) referred to the converter's input.

    The top plates carry the input's difference scaled by the attenuation, the sampled units' share
    of the top node, so a figure at the comparator counts 1/attenuation times at the input.
    """
    if not 0 < attenuation <= 1:
        raise MeasurementError(f"an attenuation of {attenuation} from the input to the top plates is not a "
                               "share of charge")
    return at_top_plates / attenuation


def time_constant_spread(taus):
    """Spread of the sampling time constant over the input levels: (max - min, min, max)."""
    if len(taus) < 2 or any(tau <= 0 for tau in taus):
        raise MeasurementError(f"need two or more positive time constants, not {taus}")
    return max(taus) - min(taus), min(taus), max(taus)


def side_spreads(taus_by_side):
    """Spread of the sampling time constant on each side, and the larger one.

    taus_by_side maps each side to its time constants over the same input levels.
    Returns (largest spread, its side, {side: (spread, min, max)}).
    """
    if len(taus_by_side) < 2:
        raise MeasurementError(f"need the time constants of both sides, not {sorted(taus_by_side)}")
    if len({len(taus) for taus in taus_by_side.values()}) != 1:
        raise MeasurementError("the sides have time constants at different numbers of levels")
    spreads = {side: time_constant_spread(taus) for side, taus in taus_by_side.items()}
    side = max(spreads, key=lambda name: spreads[name][0])
    return spreads[side][0], side, spreads


def trial_codes(code):
    """The eight trial codes of a conversion that ends in code, from the MSB trial down to bit 0."""
    codes = []
    for bit in range(7, -1, -1):
        above = code & ~((1 << (bit + 1)) - 1) & 0xFF
        codes.append(above | (1 << bit))
    return codes


def bit_weights(codes, top_voltages):
    """Fit the differential top-plate weight of each bit from the settled voltage before each decision.

    top_voltages[j][n] is v(top_p) - v(top_n) before the n-th decision of conversion j (n = 0 for bit 7).
    Each conversion has its own input term, so V = a_j + sum of the trial code's bit weights.
    Returns the weights of bits 0..7 in volts.
    """
    import numpy

    if len(codes) != len(top_voltages) or any(len(row) != 8 for row in top_voltages):
        raise MeasurementError("need eight top-plate voltages for each code")
    rows, targets = [], []
    for index, (code, voltages) in enumerate(zip(codes, top_voltages)):
        for trial, voltage in zip(trial_codes(int(code)), voltages):
            row = [0.0] * (len(codes) + 8)
            row[index] = 1.0
            for bit in range(8):
                row[len(codes) + bit] = float(trial >> bit & 1)
            rows.append(row)
            targets.append(voltage)
    matrix = numpy.array(rows)
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError(f"the codes {list(codes)} do not fix every bit weight")
    solution = numpy.linalg.lstsq(matrix, numpy.array(targets), rcond=None)[0]
    return [float(weight) for weight in solution[len(codes):]]


def weight_error_pct(weights):
    """Largest deviation of a bit weight from its binary share of the full scale, in percent."""
    total = sum(weights)
    if total == 0:
        raise MeasurementError("the bit weights add up to zero")
    lsb = total / 255
    return max(abs(weight / (lsb * 2 ** bit) - 1) for bit, weight in enumerate(weights)) * 100


def node_margin(vdd, peaks):
    """Margin of the highest node below the supply: (vdd - highest peak, name of that node).

    peaks maps a node's name to its largest voltage over the run.
    """
    if not peaks:
        raise MeasurementError("no node peaks")
    node = max(peaks, key=peaks.get)
    return vdd - peaks[node], node


def saturation_voltage(levels, currents, bias_current, reference_level, fraction=0.05, span=0.1):
    """Drain level at which the tail current has fallen by fraction below its saturated line.

    levels and currents are points of a replica swept through the edge of saturation: its tail node
    voltage and the current that its supply delivers, which is the tail current plus bias_current.
    The saturated line runs through the tail current at reference_level and at reference_level + span,
    so the output conductance that the tail has in saturation is not taken for lost headroom. Points
    may come in any order, and the current is interpolated linearly between them.
    """
    if len(levels) != len(currents) or len(levels) < 2:
        raise MeasurementError("need two or more replica points, each with a level and a current")
    points = sorted(zip(levels, (current - bias_current for current in currents)))
    if not points[0][0] <= reference_level <= reference_level + span <= points[-1][0]:
        raise MeasurementError(f"the replica sweep does not cover {reference_level:.4g} V to "
                               f"{reference_level + span:.4g} V")

    def current_at(level):
        for (low, low_current), (high, high_current) in zip(points, points[1:]):
            if low <= level <= high:
                if high == low:
                    return low_current
                return low_current + (high_current - low_current) * (level - low) / (high - low)
        raise MeasurementError(f"no replica point near {level:.4g} V")

    reference_current = current_at(reference_level)
    if reference_current <= 0:
        raise MeasurementError("the replica tail carries no current at the tail level")
    slope = (current_at(reference_level + span) - reference_current) / span

    def shortfall(level, current):
        return current - (1 - fraction) * (reference_current + slope * (level - reference_level))

    below = [point for point in points if point[0] < reference_level] + [(reference_level, reference_current)]
    for (low, low_current), (high, high_current) in zip(reversed(below[:-1]), reversed(below[1:])):
        low_short, high_short = shortfall(low, low_current), shortfall(high, high_current)
        if low_short <= 0 <= high_short:
            if high_short == low_short:
                return low
            return high - (high - low) * high_short / (high_short - low_short)
    raise MeasurementError(f"the replica tail current never falls by {fraction:.0%} within the sweep")


def preamp_headroom(plates, tails, vdsat):
    """Worst preamp headroom over the decisions: the plate level less the pair's gate-source voltage
    and the tail's saturation voltage.

    plates and tails are the top plates' common mode and the preamp's tail node at each decision. The
    pair's gate-source voltage, body effect included, is the plate level less the tail node voltage.
    Returns (headroom, index of that decision, its plate level, its gate-source voltage).
    """
    if len(plates) != len(tails) or not plates:
        raise MeasurementError("need a plate level and a tail level at each decision")
    rows = [(plate - (plate - tail) - vdsat, index, plate, plate - tail)
            for index, (plate, tail) in enumerate(zip(plates, tails))]
    return min(rows)


def ideal_code(input_mv, lsb_mv):
    """The code that an ideal converter gives for a differential input, with 127/128 at 0 V."""
    if lsb_mv <= 0:
        raise MeasurementError(f"the LSB must be positive, not {lsb_mv} mV")
    return min(255, max(0, math.floor(input_mv / lsb_mv) + 128))


def valid_codes_off_ideal(codes, inputs_mv, valid_high, valid_pulses, lsb_mv):
    """Conversions of a run that missed their ideal code.

    codes, inputs_mv and valid_high hold, for each conversion that the run expects, the code read
    after its end, the input applied at its sampling instant and whether valid was high when the code
    was read. A code read while valid was low counts as off, and so does each valid pulse that the run
    has too many or too few. Returns (count, [ideal code of each conversion]).
    """
    if not codes or not len(codes) == len(inputs_mv) == len(valid_high):
        raise MeasurementError("need a code, an input and a valid level for each conversion")
    if any(code != int(code) or not 0 <= code <= 255 for code in codes):
        raise MeasurementError(f"codes out of range: {codes}")
    if valid_pulses != int(valid_pulses) or valid_pulses < 0 or any(high not in (0, 1) for high in valid_high):
        raise MeasurementError(f"valid must be counted in whole pulses and read as 0 or 1, not {valid_pulses} and {valid_high}")
    ideal = [ideal_code(level, lsb_mv) for level in inputs_mv]
    missed = sum(code != target or not high for code, target, high in zip(codes, ideal, valid_high))
    return missed + abs(int(valid_pulses) - len(codes)), ideal


def interpolate(points, x):
    """Linear interpolation in (x, y) points given in any order; x outside them is an error."""
    points = sorted(points)
    if len(points) < 2 or not points[0][0] <= x <= points[-1][0]:
        raise MeasurementError(f"{x:.4g} lies outside the points")
    for (low, low_y), (high, high_y) in zip(points, points[1:]):
        if low <= x <= high:
            return low_y if high == low else low_y + (high_y - low_y) * (x - low) / (high - low)
    raise MeasurementError(f"no points around {x:.4g}")


def tail_settling(currents, levels, replica_levels, replica_currents):
    """Largest deviation of the preamp tail from its final current at the sampling instants, in percent.

    currents and levels are the tail's drain current and its drain (tail node) voltage at each
    sampling instant. The final current at a level is that of a replica tail whose bias has been on
    throughout, read from its curve of current against tail node voltage, so a sampling instant at
    another plate level is not taken for an unsettled bias. Returns (worst |deviation| in percent,
    index of that instant, [final current at each instant]).
    """
    if not currents or len(currents) != len(levels):
        raise MeasurementError("need a tail current and a tail level at each sampling instant")
    if len(replica_levels) != len(replica_currents):
        raise MeasurementError("need a replica current at each replica level")
    curve = list(zip(replica_levels, replica_currents))
    finals = [interpolate(curve, level) for level in levels]
    if any(final <= 0 for final in finals):
        raise MeasurementError("the replica tail carries no current at a sampling instant's level")
    deviations = [abs(current / final - 1) * 100 for current, final in zip(currents, finals)]
    worst = max(range(len(deviations)), key=deviations.__getitem__)
    return deviations[worst], worst, finals
