import subprocess
import sys
from pathlib import Path

import pytest

from acabridge import measure
from test_measure import BIAS_A, adc_record, replica_curve

ROOT = Path(__file__).parents[1]


# ideal codes

@pytest.mark.parametrize("input_mv, code", [(-778.125, 3), (-103.125, 111), (-96.875, 112), (-3.125, 127),
                                             (3.125, 128), (96.875, 143), (103.125, 144), (778.125, 252)])
def test_ideal_codes_of_the_input_set(input_mv, code):
    assert measure.ideal_code(input_mv, 6.25) == code


def test_ideal_code_follows_the_lsb():
    # twice the LSB halves the distance from mid-scale
    assert measure.ideal_code(-103.125, 12.5) == 119
    assert measure.ideal_code(103.125, 12.5) == 136


def test_ideal_code_is_clamped_at_the_ends():
    assert measure.ideal_code(-900, 6.25) == 0
    assert measure.ideal_code(900, 6.25) == 255


@pytest.mark.parametrize("lsb", [0, -6.25])
def test_ideal_code_without_a_positive_lsb_fails(lsb):
    with pytest.raises(measure.MeasurementError):
        measure.ideal_code(3.125, lsb)


# codes of every valid conversion

INPUTS = [-778.125, 3.125, -3.125, 778.125]
CODES = [3, 128, 127, 252]


def test_right_codes_with_one_valid_each():
    assert measure.valid_codes_off_ideal(CODES, INPUTS, [1, 1, 1, 1], 4, 6.25) == (0, CODES)


@pytest.mark.parametrize("wrong", [0, 3])
def test_each_wrong_code_counts(wrong):
    codes = list(CODES)
    codes[wrong] += 1
    assert measure.valid_codes_off_ideal(codes, INPUTS, [1, 1, 1, 1], 4, 6.25)[0] == 1


def test_swapped_inputs_count_twice():
    assert measure.valid_codes_off_ideal(CODES, [3.125, -778.125, -3.125, 778.125], [1, 1, 1, 1], 4, 6.25)[0] == 2


def test_code_read_without_valid_counts():
    assert measure.valid_codes_off_ideal(CODES, INPUTS, [1, 0, 1, 1], 4, 6.25)[0] == 1


@pytest.mark.parametrize("pulses, off", [(5, 1), (3, 1), (6, 2), (0, 4)])
def test_extra_or_missing_valid_pulses_count(pulses, off):
    assert measure.valid_codes_off_ideal(CODES, INPUTS, [1, 1, 1, 1], pulses, 6.25)[0] == off


@pytest.mark.parametrize("codes, inputs, valid, pulses", [
    ([3, 128, 127], INPUTS, [1, 1, 1, 1], 4),
    (CODES, INPUTS, [1, 1, 1], 4),
    ([3, 128, 127, 256], INPUTS, [1, 1, 1, 1], 4),
    ([3, 128.5, 127, 252], INPUTS, [1, 1, 1, 1], 4),
    (CODES, INPUTS, [1, 1, 2, 1], 4),
    (CODES, INPUTS, [1, 1, 1, 1], 3.5),
    ([], [], [], 0),
])
def test_garbled_conversion_records_fail(codes, inputs, valid, pulses):
    with pytest.raises(measure.MeasurementError):
        measure.valid_codes_off_ideal(codes, inputs, valid, pulses, 6.25)


# tail current at the sampling instants

def test_interpolation_in_any_order():
    points = [(0.1, 1.0), (0.3, 3.0), (0.2, 2.0)]
    assert measure.interpolate(points, 0.25) == pytest.approx(2.5)
    assert measure.interpolate(points[::-1], 0.1) == pytest.approx(1.0)
    with pytest.raises(measure.MeasurementError):
        measure.interpolate(points, 0.31)


# replica tail in saturation from 0.1 V: 50 uA x (1 + 0.5 (v - 0.1)), 1 % more for each 20 mV
REPLICA_LEVELS = [0.1 + 0.02 * index for index in range(11)]
REPLICA_CURRENTS = [50e-6 * (1 + 0.5 * (level - 0.1)) for level in REPLICA_LEVELS]


def test_final_current_is_taken_at_each_instants_level():
    levels = [0.2, 0.25]
    finals = [50e-6 * 1.05, 50e-6 * 1.075]
    worst, index, found = measure.tail_settling(finals, levels, REPLICA_LEVELS, REPLICA_CURRENTS)
    assert found == pytest.approx(finals)
    assert worst == pytest.approx(0, abs=1e-9)
    # the same currents against one final current would read 2.4 % apart
    assert measure.tail_settling([finals[1]], [0.2], REPLICA_LEVELS, REPLICA_CURRENTS)[0] == pytest.approx(2.381, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_tail_settling_takes_the_worst_instant_in_either_order(order):
    levels = [0.2, 0.2, 0.2]
    final = 50e-6 * 1.05
    currents = [final * 0.97, final, final * 1.01][::order]
    worst, index, _ = measure.tail_settling(currents, levels, REPLICA_LEVELS, REPLICA_CURRENTS)
    assert worst == pytest.approx(3)
    assert index == (0 if order == 1 else 2)
    currents = [final * 1.02, final, final * 0.995][::order]
    worst, index, _ = measure.tail_settling(currents, levels, REPLICA_LEVELS, REPLICA_CURRENTS)
    assert worst == pytest.approx(2)
    assert index == (0 if order == 1 else 2)


def test_half_a_tail_reads_fifty_percent():
    final = 50e-6 * 1.05
    assert measure.tail_settling([final / 2], [0.2], REPLICA_LEVELS, REPLICA_CURRENTS)[0] == pytest.approx(50)


@pytest.mark.parametrize("currents, levels, replica_levels", [
    ([50e-6], [0.05], REPLICA_LEVELS),
    ([50e-6], [0.35], REPLICA_LEVELS),
    ([50e-6, 50e-6], [0.2], REPLICA_LEVELS),
    ([], [], REPLICA_LEVELS),
    ([50e-6], [0.2], REPLICA_LEVELS[:-1]),
])
def test_tail_records_that_do_not_fit_fail(currents, levels, replica_levels):
    with pytest.raises(measure.MeasurementError):
        measure.tail_settling(currents, levels, replica_levels, REPLICA_CURRENTS)


def test_replica_without_current_fails():
    with pytest.raises(measure.MeasurementError, match="no current"):
        measure.tail_settling([1e-6], [0.2], REPLICA_LEVELS, [0.0] * len(REPLICA_LEVELS))


# whole-circuit record with the standby and the triggered conversions

TRIGGERED_INPUTS = [3.125, -3.125, 778.125]
TRIGGERED_CODES = [128, 127, 252]


def triggered_record(codes=TRIGGERED_CODES, valid_high=(1,) * 11, pulses=11, tails=None,
                     standby=(0.4e-6, 0.05e-6, 12.5e-6, -12.5e-6),
                     triggered=(50.4e-6, 5.05e-6, 22.5e-6, -12.5e-6)):
    text = adc_record()
    lines = [line for line in text.splitlines() if not line.startswith("iavg_")]
    conversions = len(measure.IDEAL_CODES) + len(codes)
    lines.append(f"conversions = {conversions}")
    lines += [f"code_{8 + index} = {code}" for index, code in enumerate(codes)]
    lines += [f"input_mv_{index} = {level}" for index, level in enumerate(list(measure.INPUT_SET_MV) + TRIGGERED_INPUTS)]
    lines += [f"valid_high_{index} = {high}" for index, high in enumerate(valid_high)]
    lines.append(f"valid_pulses = {pulses}")
    lines += [f"gap_ns_{index} = 0.3" for index in range(8, conversions)]
    lines += [f"standby_{name} = {current}" for name, current in zip(("vdd", "tg", "vrefp", "vrefn"), standby)]
    lines.append("triggered_window_ns = 130")
    lines += [f"triggered_{name} = {current}" for name, current in zip(("vdd", "tg", "vrefp", "vrefn"), triggered)]
    levels, _ = replica_curve()
    lines += [f"replica_tail_a_{index} = {50e-6 * min(level / 0.1, 1)}" for index, level in enumerate(levels)]
    tails = tails or [50e-6] * conversions
    lines += [f"tail_f1_a_{index} = {current}" for index, current in enumerate(tails)]
    lines += [f"tail_f1_v_{index} = 0.2" for index in range(conversions)]
    return "\n".join(lines) + "\n"


def run_triggered(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    done = subprocess.run([sys.executable, "-m", "acabridge.post", "triggered", str(log)], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, measure.read_values(done.stdout)


def test_triggered_record(tmp_path):
    code, values = run_triggered(tmp_path, triggered_record())
    assert code == 0
    assert values["code_error_lsb"] == 0
    assert values["valid_codes_off_ideal"] == 0
    assert values["ideal_code_9"] == 127
    assert values["raw_code_10"] == 252
    assert values["standby_current_ua"] == pytest.approx(0.45)
    assert values["standby_vrefp_ua"] == pytest.approx(12.5)
    assert values["tail_settling_pct"] == pytest.approx(0, abs=1e-9)
    assert values["tail_final_ua_3"] == pytest.approx(50)
    assert values["release_gap_ns"] == pytest.approx(0.25)
    assert "power_uw" not in values
    # 1.2 V x 50 uA + 1.2 V x 5 uA + 1.0 V x 10 uA above the standby, over 130 ns
    assert values["triggered_energy_pj"] == pytest.approx(9.88)
    assert values["standby_power_uw"] == pytest.approx(0.54 + 12.5 + 2.5)


def test_triggered_record_catches_a_code_and_a_tail(tmp_path):
    tails = [50e-6] * 11
    tails[8] = 49.4e-6
    code, values = run_triggered(tmp_path, triggered_record(codes=[127, 127, 252], tails=tails))
    assert code == 0
    assert values["valid_codes_off_ideal"] == 1
    assert values["tail_settling_pct"] == pytest.approx(1.2)
    assert values["tail_settling_conversion"] == 8


def test_triggered_record_counts_a_valid_in_the_start_up_count(tmp_path):
    code, values = run_triggered(tmp_path, triggered_record(pulses=12))
    assert (code, values["valid_codes_off_ideal"]) == (0, 1)


@pytest.mark.parametrize("name", ["conversions", "code_10", "input_mv_9", "valid_high_8", "valid_pulses",
                                  "standby_tg", "triggered_vrefp", "triggered_window_ns", "tail_f1_a_10", "tail_f1_v_0", "replica_tail_a_40", "gap_ns_10"])
def test_triggered_record_without_a_figure_fails(tmp_path, name):
    text = "\n".join(line for line in triggered_record().splitlines() if not line.startswith(name + " "))
    assert run_triggered(tmp_path, text)[0] == 1


def test_triggered_record_with_a_garbled_current_fails(tmp_path):
    assert run_triggered(tmp_path, triggered_record().replace("standby_vdd = ", "standby_vdd = nan"))[0] == 1


def test_triggered_record_shorter_than_the_input_set_fails(tmp_path):
    assert run_triggered(tmp_path, triggered_record().replace("conversions = 11", "conversions = 7"))[0] == 1


# energy of one conversion above the standby

def test_conversion_energy_counts_each_source_by_its_size():
    # the sinking reference's extra 10 uA at 0.2 V counts as 2 uW, like a sourced one
    energy = measure.conversion_energy_pj([1.2, 0.2], [100e-6, -22.5e-6], [0.0, -12.5e-6], 100)
    assert energy == pytest.approx((120e-6 + 2e-6) * 100e-9 * 1e12)


def test_conversion_energy_scales_with_the_window():
    once = measure.conversion_energy_pj([1.2], [10e-6], [1e-6], 100)
    assert measure.conversion_energy_pj([1.2], [10e-6], [1e-6], 200) == pytest.approx(2 * once)
    assert once == pytest.approx(1.08)


@pytest.mark.parametrize("levels, during, standing, window", [([1.2], [1e-6], [], 100), ([], [], [], 100),
                                                               ([1.2], [1e-6], [0.0], 0)])
def test_conversion_energy_with_missing_sources_or_no_window_fails(levels, during, standing, window):
    with pytest.raises(measure.MeasurementError):
        measure.conversion_energy_pj(levels, during, standing, window)


# power at a conversion rate

def test_power_at_rate_adds_the_energy_of_each_conversion():
    assert measure.power_at_rate_uw(15.0, 35.0, 0) == pytest.approx(15.0)
    assert measure.power_at_rate_uw(15.0, 35.0, 1.0) == pytest.approx(50.0)
    assert measure.power_at_rate_uw(15.0, 35.0, 10.0) == pytest.approx(365.0)


@pytest.mark.parametrize("standby, energy, rate", [(-1.0, 35.0, 1.0), (15.0, -35.0, 1.0), (15.0, 35.0, -1.0)])
def test_power_at_rate_with_a_negative_input_fails(standby, energy, rate):
    with pytest.raises(measure.MeasurementError):
        measure.power_at_rate_uw(standby, energy, rate)
