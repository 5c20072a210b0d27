import numpy
import pytest

from acabridge import linearity, spectrum
from pathlib import Path

CASES = Path(__file__).parent / "cases"
LSB = 6.25


def ramp(levels, samples=40000, low=-830.0, high=830.0):
    """A ramp through a converter whose transition T(k) is levels[k - 1], in mV."""
    inputs = numpy.linspace(low, high, samples)
    return inputs, numpy.searchsorted(numpy.asarray(levels), inputs, side="right")


def ideal_levels():
    return -800.0 + LSB * numpy.arange(1, 256)


def test_ideal_converter_is_flat():
    dnl, inl = linearity.dnl_inl(linearity.transitions(*ramp(ideal_levels())))
    assert len(dnl) == 254 and len(inl) == 255
    step = 1660.0 / 39999 / LSB
    assert numpy.abs(dnl).max() < 1.01 * step
    assert numpy.abs(inl).max() < 1.01 * step


def test_missing_code_and_wide_code():
    levels = ideal_levels()
    levels[100] = levels[99]          # T(101) = T(100): code 100 is missing and code 101 twice as wide
    levels[150] += LSB / 2            # T(151) half an LSB late: code 150 wide, code 151 narrow
    dnl, inl = linearity.dnl_inl(linearity.transitions(*ramp(levels)))
    tolerance = 0.02
    assert dnl[99] == pytest.approx(-1.0, abs=tolerance)     # code 100
    assert dnl[100] == pytest.approx(1.0, abs=tolerance)     # code 101
    assert dnl[149] == pytest.approx(0.5, abs=tolerance)     # code 150
    assert dnl[150] == pytest.approx(-0.5, abs=tolerance)    # code 151
    assert inl[100] == pytest.approx(-1.0, abs=tolerance)    # T(101) a whole LSB early
    assert inl[150] == pytest.approx(0.5, abs=tolerance)     # T(151) half an LSB late
    assert abs(inl[50]) < tolerance and abs(inl[200]) < tolerance


def test_end_points_set_the_lsb():
    dnl, inl = linearity.dnl_inl(linearity.transitions(*ramp(-790.0 + 6.0 * numpy.arange(1, 256))))
    assert numpy.abs(dnl).max() < 0.02 and numpy.abs(inl).max() < 0.02


def test_table_rows(tmp_path):
    dnl, inl = linearity.dnl_inl(linearity.transitions(*ramp(ideal_levels())))
    linearity.write_table(tmp_path / "dnl_inl.csv", dnl, inl)
    rows = (tmp_path / "dnl_inl.csv").read_text().splitlines()
    assert rows[0] == "code,dnl_lsb,inl_lsb"
    assert len(rows) == 256
    assert rows[1].startswith("1,") and rows[-1].startswith("255,,")


def test_uneven_ramp_fails():
    inputs, codes = spectrum.read_record(CASES / "model_ramp_uneven.txt")
    with pytest.raises(linearity.LinearityError, match="even rising ramp"):
        linearity.transitions(inputs, codes)
    inputs, codes = ramp(ideal_levels())
    with pytest.raises(linearity.LinearityError, match="even rising ramp"):
        linearity.transitions(inputs[::-1], codes[::-1])


def test_ramp_short_of_the_ends_fails():
    with pytest.raises(linearity.LinearityError, match="not 0 to 255"):
        linearity.transitions(*ramp(ideal_levels(), low=-700.0))
    with pytest.raises(linearity.LinearityError, match="not 0 to 255"):
        linearity.transitions(*ramp(ideal_levels(), high=700.0))


def test_mismatched_record_fails():
    inputs, codes = ramp(ideal_levels())
    with pytest.raises(linearity.LinearityError, match="each of"):
        linearity.transitions(inputs[:-1], codes)
