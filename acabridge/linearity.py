"""DNL and INL of the behavioural model from the code histogram of a slow ramp.

    python3 -m acabridge.linearity PARAMETERS OUT_FOLDER [SEED]
"""

import sys
from pathlib import Path

import numpy

from . import model, spectrum

BITS = 8
# about 128 conversions a code, from below code 0's upper edge to above code 255's lower edge
RAMP_SAMPLES = 32768
RAMP_FROM_MV = -820.0
RAMP_TO_MV = 820.0


class LinearityError(ValueError):
    """The ramp's record can't give the figures."""


def transitions(inputs, codes, bits=BITS):
    """Transition levels T(1) .. T(2^bits - 1) in the units of inputs, from a ramp's code histogram.

    The inputs must step evenly upwards, one conversion each. T(k), the lowest input of code k, lies
    where the number of conversions below code k ends, half a step before the next input.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    codes = numpy.asarray(codes)
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise LinearityError("need a level and a code for each of three or more conversions")
    steps = numpy.diff(inputs)
    step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if step <= 0 or numpy.abs(steps - step).max() > 1e-3 * step + 1e-9:
        raise LinearityError("the inputs are no even rising ramp")
    top = 2 ** bits - 1
    if codes.min() != 0 or codes.max() != top:
        raise LinearityError(f"the ramp reaches codes {codes.min()} to {codes.max()}, not 0 to {top}")
    below = numpy.array([numpy.count_nonzero(codes < code) for code in range(1, top + 1)])
    return inputs[0] - step / 2 + step * below


def dnl_inl(levels):
    """(DNL of codes 1 .. 2^bits - 2, INL of codes 1 .. 2^bits - 1) in LSB from the transition levels.

    The LSB and the straight line come from the end points, T(1) and T(2^bits - 1). A code's INL is
    the distance of its lower transition from that line, and a missing code has a DNL of -1.
    """
    levels = numpy.asarray(levels, dtype=float)
    if len(levels) < 3:
        raise LinearityError("need three or more transition levels")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise LinearityError("the end points give no positive LSB")
    dnl = numpy.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - numpy.arange(len(levels))
    return dnl, inl


def write_table(path, dnl, inl):
    rows = ["code,dnl_lsb,inl_lsb"]
    for index, error in enumerate(inl):
        width = f"{dnl[index]:.5f}" if index < len(dnl) else ""
        rows.append(f"{index + 1},{width},{error:.5f}")
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m acabridge.linearity PARAMETERS OUT_FOLDER [SEED]", file=sys.stderr)
        return 2
    parameters, folder = Path(argv[0]), Path(argv[1])
    seed = int(argv[2]) if len(argv) == 3 else 1
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not parameters.is_file():
            raise LinearityError(f"no parameters file at {parameters}")
        inputs, codes = model.convert(parameters.resolve(), seed, folder.resolve() / "ramp.txt", "+input=ramp",
                                      f"+samples={RAMP_SAMPLES}", f"+from_mv={RAMP_FROM_MV}", f"+to_mv={RAMP_TO_MV}")
        dnl, inl = dnl_inl(transitions(inputs, codes))
    except (LinearityError, model.ModelError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(folder / "dnl_inl.csv", dnl, inl)
    print(f"dnl_max_lsb = {dnl.max():.4f}")
    print(f"dnl_min_lsb = {dnl.min():.4f}")
    print(f"inl_max_lsb = {inl.max():.4f}")
    print(f"inl_min_lsb = {inl.min():.4f}")
    print(f"missing_codes = {int(numpy.count_nonzero(dnl <= -1 + 1e-9))}")
    print(f"# table in {folder / 'dnl_inl.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
