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


def worst_decision(times_ns):
    """The slower of the comparator decisions for the two input polarities."""
    if len(times_ns) != 2 or any(time <= 0 for time in times_ns):
        raise MeasurementError(f"need two positive decision times, not {times_ns}")
    return max(times_ns)


def time_constant_spread(taus):
    """Spread of the sampling time constant over the input levels: (max - min, min, max)."""
    if len(taus) < 2 or any(tau <= 0 for tau in taus):
        raise MeasurementError(f"need two or more positive time constants, not {taus}")
    return max(taus) - min(taus), min(taus), max(taus)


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
