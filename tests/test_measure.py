import math
import subprocess
import sys
from pathlib import Path

import pytest

from acabridge import measure, post

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


# record reading

def test_values_are_read_by_name():
    values = measure.read_values("tpd = 1.2e-10 targ= 3 trig= 2\nv_code0 = -0.5\nV_CODE1 = 2e-3\n")
    assert values == {"v_code0": -0.5, "v_code1": 0.002}


def test_garbled_value_is_kept_as_missing():
    values = measure.read_values("offset_mv = nan\ngain = abc\n")
    assert values == {"offset_mv": None, "gain": None}
    with pytest.raises(measure.MeasurementError, match="offset_mv"):
        measure.need(values, ["offset_mv"])


def test_missing_value_fails():
    with pytest.raises(measure.MeasurementError, match="v_code3"):
        measure.need({"v_code0": 1.0}, ["v_code0", "v_code3"])


# bridge-boundary steps

def boundaries_from(steps, lsb=0.006):
    return {k: (0.1 * index, 0.1 * index + step * lsb) for index, (k, step) in enumerate(zip(measure.BOUNDARIES, steps))}


@pytest.mark.parametrize("steps", [(0.9, 1.0, 1.1), (1.1, 1.0, 0.9)])
def test_step_error_takes_the_largest_deviation_in_either_order(steps):
    error, signed = measure.step_error(0.0, 255 * 0.006, boundaries_from(steps))
    assert error == pytest.approx(0.1)
    assert [signed[k] for k in measure.BOUNDARIES] == pytest.approx(list(steps))


def test_all_short_steps_give_a_positive_figure():
    error, _ = measure.step_error(0.0, 255 * 0.006, boundaries_from((0.994, 0.994, 0.994)))
    assert error == pytest.approx(0.006)


def test_double_step_and_negative_step():
    assert measure.step_error(0.0, 1.53, boundaries_from((2.0, 1.0, 1.0)))[0] == pytest.approx(1.0)
    assert measure.step_error(0.0, 1.53, boundaries_from((-0.55, 1.05, 1.0)))[0] == pytest.approx(1.55)


def test_lsb_comes_from_the_same_run():
    # a DAC of half the gain with steps of half the size is exact
    error, _ = measure.step_error(0.0, 255 * 0.003, boundaries_from((1.0, 1.0, 1.0), lsb=0.003))
    assert error == pytest.approx(0.0, abs=1e-12)


def test_a_dac_that_does_not_move_fails():
    with pytest.raises(measure.MeasurementError):
        measure.step_error(0.2, 0.2, boundaries_from((1.0, 1.0, 1.0)))


def test_steps_record(capsys):
    assert post.main(["steps", str(CASES / "steps_record.log")]) == 0
    values = measure.read_values(capsys.readouterr().out)
    lsb = 1.49 / 255
    assert values["step_112_lsb"] == pytest.approx(0.0059 / lsb, rel=1e-5)
    assert values["step_error_lsb"] == pytest.approx(0.0059 / lsb - 1, rel=1e-4)


def test_garbled_steps_record_fails(capsys):
    assert post.main(["steps", str(CASES / "steps_garbled.log")]) == 1
    assert "v_code112" in capsys.readouterr().err


def test_missing_record_fails():
    done = subprocess.run([sys.executable, "-m", "acabridge.post", "steps", str(CASES / "no_such.log")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0


# codes of the input set

def test_ideal_codes_have_no_error():
    assert measure.code_error(measure.IDEAL_CODES) == (0, 0)


def test_offset_is_removed():
    error, offset = measure.code_error([code + 2 for code in measure.IDEAL_CODES])
    assert (error, offset) == (0, 2)


def test_one_code_off():
    codes = list(measure.IDEAL_CODES)
    codes[3] -= 2
    error, offset = measure.code_error(codes)
    assert offset == pytest.approx(-0.25)
    assert error == pytest.approx(1.75)


def test_half_lsb_shift_of_the_old_dac_reads_as_one_lsb():
    # errors 0, 0, 0, 0, -1, -1, -1, -1 leave +-0.5 after the mean is removed
    codes = [code - (index >= 4) for index, code in enumerate(measure.IDEAL_CODES)]
    assert measure.code_error(codes) == (0.5, -0.5)


@pytest.mark.parametrize("codes", [[3, 111, 112], [3, 111, 112, 127, 128, 143, 144, 256], [3, 111, 112, 127.5, 128, 143, 144, 252]])
def test_bad_codes_fail(codes):
    with pytest.raises(measure.MeasurementError):
        measure.code_error(codes)


# power

def test_power_of_a_supply():
    assert measure.power_uw([(1.2, 100e-6)]) == pytest.approx(120)
    assert measure.power_uw([(1.2, 100e-6), (1.0, 20e-6)]) == pytest.approx(140)


# comparator decision and sampling time constant

@pytest.mark.parametrize("times", [(1.2, 2.5), (2.5, 1.2)])
def test_worst_decision_in_either_order(times):
    assert measure.worst_decision(times) == 2.5


def test_decision_that_never_came_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst_decision((1.2, -0.1))


@pytest.mark.parametrize("taus", [(40.0, 95.0, 60.0), (95.0, 40.0, 60.0), (60.0, 40.0, 95.0)])
def test_time_constant_spread_in_any_order(taus):
    assert measure.time_constant_spread(taus) == (55.0, 40.0, 95.0)


# bit weights

LSB_V = 0.0059


def top_voltages(codes, weights):
    return [[0.05 * index - 0.7 + sum(weights[bit] for bit in range(8) if trial >> bit & 1)
             for trial in measure.trial_codes(code)] for index, code in enumerate(codes)]


def test_trial_codes():
    assert measure.trial_codes(252) == [128, 192, 224, 240, 248, 252, 254, 253]
    assert measure.trial_codes(3) == [128, 64, 32, 16, 8, 4, 2, 3]


def test_binary_weights_are_found():
    weights = [LSB_V * 2 ** bit for bit in range(8)]
    found = measure.bit_weights(measure.IDEAL_CODES, top_voltages(measure.IDEAL_CODES, weights))
    assert found == pytest.approx(weights, rel=1e-9)
    assert measure.weight_error_pct(found) == pytest.approx(0, abs=1e-6)


def test_swapped_bits_are_caught():
    weights = [LSB_V * 2 ** bit for bit in range(8)]
    weights[5], weights[6] = weights[6], weights[5]
    found = measure.bit_weights(measure.IDEAL_CODES, top_voltages(measure.IDEAL_CODES, weights))
    assert measure.weight_error_pct(found) == pytest.approx(100)


def test_dead_bit_is_caught():
    weights = [LSB_V * 2 ** bit for bit in range(8)]
    weights[0] = 0.0
    found = measure.bit_weights(measure.IDEAL_CODES, top_voltages(measure.IDEAL_CODES, weights))
    assert measure.weight_error_pct(found) == pytest.approx(100)


def test_small_bridge_error_stays_small():
    weights = [LSB_V * 2 ** bit for bit in range(8)]
    weights[3] *= 1.02
    found = measure.bit_weights(measure.IDEAL_CODES, top_voltages(measure.IDEAL_CODES, weights))
    assert 1 < measure.weight_error_pct(found) < 3


def test_codes_that_never_clear_the_msb_fail():
    codes = (128, 140, 200, 252, 129, 130, 131, 250)
    weights = [LSB_V * 2 ** bit for bit in range(8)]
    with pytest.raises(measure.MeasurementError, match="do not fix"):
        measure.bit_weights(codes, top_voltages(codes, weights))


# whole-circuit record

def adc_record(codes=measure.IDEAL_CODES, gaps=(0.3, 0.25, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3), mids=(1.05, 0.98)):
    weights = [LSB_V * 2 ** bit for bit in range(8)]
    lines = [f"code_{index} = {code}" for index, code in enumerate(codes)]
    lines += [f"vtop_{8 * index + step} = {voltage:.9g}" for index, row in enumerate(top_voltages(codes, weights))
              for step, voltage in enumerate(row)]
    lines += ["level_vdd = 1.2", "level_vrefp = 1.0", "level_vrefn = 0.2",
              "iavg_vdd = 150e-6", "iavg_tg = 40e-6", "iavg_vrefp = 20e-6", "iavg_vrefn = -25e-6"]
    lines += [f"gap_ns_{index} = {gap}" for index, gap in enumerate(gaps)]
    lines += [f"mid_p_peak_v = {mids[0]}", f"mid_n_peak_v = {mids[1]}"]
    return "\n".join(lines) + "\n"


def run_adc(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    done = subprocess.run([sys.executable, "-m", "acabridge.post", "adc", str(log)], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, measure.read_values(done.stdout)


def test_adc_record(tmp_path):
    code, values = run_adc(tmp_path, adc_record())
    assert code == 0
    assert values["code_error_lsb"] == 0
    assert values["codes_off_ideal"] == 0
    assert values["bit_weight_error_pct"] == pytest.approx(0, abs=1e-4)
    assert values["power_uw"] == pytest.approx(180 + 48 + 20 + 5)
    assert values["tg_buffer_power_uw"] == pytest.approx(48)
    assert values["vrefn_power_uw"] == pytest.approx(-5)
    assert values["release_gap_ns"] == pytest.approx(0.25)
    assert values["mid_peak_v"] == pytest.approx(1.05)
    assert values["mid_margin_v"] == pytest.approx(0.35)


def test_adc_record_worst_in_either_order(tmp_path):
    gaps = (0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.25)
    code, values = run_adc(tmp_path, adc_record(gaps=gaps[::-1], mids=(0.98, 1.05)))
    assert code == 0
    assert values["release_gap_ns"] == pytest.approx(0.25)
    assert values["mid_peak_v"] == pytest.approx(1.05)


def test_adc_record_with_a_missing_conversion_fails(tmp_path):
    text = "\n".join(line for line in adc_record().splitlines() if not line.startswith("code_7 "))
    assert run_adc(tmp_path, text)[0] == 1


def test_adc_record_with_a_garbled_voltage_fails(tmp_path):
    assert run_adc(tmp_path, adc_record().replace("vtop_28 = ", "vtop_28 = x")) [0] == 1


def test_adc_record_counts_codes_off_ideal(tmp_path):
    codes = [code + 1 for code in measure.IDEAL_CODES]
    code, values = run_adc(tmp_path, adc_record(codes=codes))
    assert code == 0
    assert (values["code_error_lsb"], values["codes_off_ideal"]) == (0, 8)
