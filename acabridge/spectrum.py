"""Spectrum figures of a coherently sampled sine from the converter's codes."""

import math
import re
from pathlib import Path

import numpy

BITS = 8
LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s*$")


class SpectrumError(ValueError):
    """The record can't give the figures."""


def read_record(path, bits=BITS):
    """(inputs in mV, codes) of a record with one conversion a line, 'input_mv code'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpectrumError(f"can't read {path}: {error}") from error
    inputs, codes = [], []
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            raise SpectrumError(f"{path}:{number}: not 'input_mv code': {line!r}")
        try:
            level = float(match.group(1))
            code = int(match.group(2))
        except ValueError as error:
            raise SpectrumError(f"{path}:{number}: not 'input_mv code': {line!r}") from error
        if not math.isfinite(level) or not 0 <= code < 2 ** bits:
            raise SpectrumError(f"{path}:{number}: input or code out of range: {line!r}")
        inputs.append(level)
        codes.append(code)
    if not codes:
        raise SpectrumError(f"{path} holds no conversion")
    return numpy.array(inputs), numpy.array(codes)


def figures(codes, signal_bin, bits=BITS):
    """SNDR, SFDR and ENOB of a sine that completes signal_bin periods in the record.

    The record must be coherent, so the sine falls in its own bin and no window is needed. Every
    other bin but DC counts as noise and distortion. Returns a dict of sndr_db, sfdr_db, enob and
    signal_dbfs (the sine's amplitude against a full-scale one of 2^(bits-1) codes).
    """
    codes = numpy.asarray(codes, dtype=float)
    count = len(codes)
    if count < 16 or not 0 < signal_bin < count / 2:
        raise SpectrumError(f"bin {signal_bin} of {count} samples is no sine below Nyquist")
    spectrum = numpy.fft.rfft(codes - codes.mean())
    power = numpy.abs(spectrum) ** 2
    # every bin below Nyquist stands for two of the full spectrum
    power[1:(count + 1) // 2] *= 2
    power[0] = 0.0
    signal = power[signal_bin]
    rest = power.copy()
    rest[signal_bin] = 0.0
    if signal == 0 or rest.sum() == 0:
        raise SpectrumError("the record has no signal or no noise at all")
    sndr = 10 * math.log10(signal / rest.sum())
    amplitude = 2 * math.sqrt(signal / 2) / count
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / rest.max()),
        "enob": (sndr - 1.76) / 6.02,
        "signal_dbfs": 20 * math.log10(amplitude / 2 ** (bits - 1)),
    }


def worst(results):
    """The worst of several runs' figures: each figure's lowest value, and the run that gave the lowest SNDR."""
    if not results:
        raise SpectrumError("no run to judge")
    index = min(range(len(results)), key=lambda run: results[run]["sndr_db"])
    combined = {name: min(result[name] for result in results) for name in ("sndr_db", "sfdr_db", "enob")}
    return combined, index
