import math
from pathlib import Path

import numpy
import pytest

from acabridge import spectrum

CASES = Path(__file__).parent / "cases"
COUNT = 4096
BIN = 2039


def tone(amplitude, cycles, count=COUNT, phase=0.3):
    return amplitude * numpy.sin(2 * math.pi * cycles * numpy.arange(count) / count + phase)


def test_sine_with_a_known_harmonic():
    # a third harmonic 40 dB down, folded about Nyquist
    codes = 127.5 + tone(100, BIN) + tone(1, (3 * BIN) % COUNT)
    found = spectrum.figures(codes, BIN)
    assert found["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert found["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert found["enob"] == pytest.approx((40.0 - 1.76) / 6.02, abs=1e-6)


def test_sfdr_takes_the_largest_spur_and_sndr_all_of_them():
    codes = 127.5 + tone(100, BIN) + tone(1, 100) + tone(2, 1500)
    found = spectrum.figures(codes, BIN)
    assert found["sfdr_db"] == pytest.approx(20 * math.log10(100 / 2), abs=1e-6)
    assert found["sndr_db"] == pytest.approx(10 * math.log10(100 ** 2 / (1 + 4)), abs=1e-6)


def test_sine_with_known_noise():
    noise = numpy.random.default_rng(7).normal(0, 0.5, COUNT)
    found = spectrum.figures(127.5 + tone(100, BIN) + noise, BIN)
    assert found["sndr_db"] == pytest.approx(10 * math.log10(100 ** 2 / 2 / 0.25), abs=0.15)


def test_ideal_quantizer_at_the_bench_level():
    amplitude = 128 * 10 ** (-0.5 / 20)
    codes = numpy.clip(numpy.floor(128 + tone(amplitude, BIN)), 0, 255)
    found = spectrum.figures(codes, BIN)
    assert found["sndr_db"] == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.3)
    assert found["enob"] == pytest.approx(8 - 0.5 / 6.02, abs=0.05)
    assert found["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("signal_bin", [0, 2048, 5000])
def test_no_sine_below_nyquist_fails(signal_bin):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.figures(127.5 + tone(100, BIN), signal_bin)


def test_flat_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.figures(numpy.full(COUNT, 128), BIN)


@pytest.mark.parametrize("order", [(45.0, 47.0), (47.0, 45.0)])
def test_worst_of_runs_in_either_order(order):
    results = [{"sndr_db": sndr, "sfdr_db": 60.0 - sndr, "enob": sndr / 6} for sndr in order]
    combined, index = spectrum.worst(results)
    assert combined["sndr_db"] == 45.0
    assert results[index]["sndr_db"] == 45.0
    assert combined["sfdr_db"] == 13.0
    assert combined["enob"] == pytest.approx(7.5)


def test_record_is_read():
    inputs, codes = spectrum.read_record(CASES / "model_record.txt")
    assert list(inputs) == [-100.25, -96.875, 3.125]
    assert list(codes) == [111, 112, 128]


def test_garbled_empty_or_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match=":2:"):
        spectrum.read_record(CASES / "model_record_garbled.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spectrum.SpectrumError, match="no conversion"):
        spectrum.read_record(tmp_path / "empty.txt")
    (tmp_path / "range.txt").write_text("1.0 256\n")
    with pytest.raises(spectrum.SpectrumError, match="out of range"):
        spectrum.read_record(tmp_path / "range.txt")
    with pytest.raises(spectrum.SpectrumError, match="can't read"):
        spectrum.read_record(tmp_path / "missing.txt")
