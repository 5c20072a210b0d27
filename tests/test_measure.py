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


# node peaks

@pytest.mark.parametrize("order", [("top_n", "mid_n"), ("mid_n", "top_n")])
def test_node_margin_takes_the_highest_node_in_either_order(order):
    peaks = dict(zip(order, (1.01, 0.99) if order[0] == "mid_n" else (0.99, 1.01)))
    margin, node = measure.node_margin(1.08, peaks)
    assert margin == pytest.approx(0.07)
    assert node == "mid_n"


def test_node_above_the_supply_gives_a_negative_margin():
    assert measure.node_margin(1.08, {"top_p": 1.2, "top_n": 0.3})[0] == pytest.approx(-0.12)


def test_no_node_peaks_fail():
    with pytest.raises(measure.MeasurementError):
        measure.node_margin(1.08, {})


# tail saturation voltage and preamp headroom

BIAS_A = 8e-6


def replica_curve(tail_current=50e-6, knee=0.1, slope=0.0, step=0.01):
    """A tail that is linear in triode up to the knee and flat (or sloped, in 1/V) above it."""
    levels = [round(step * index, 6) for index in range(41)]
    currents = [BIAS_A + tail_current * min(level / knee, 1 + slope * (level - knee)) for level in levels]
    return levels, currents


def test_saturation_voltage_of_a_known_knee():
    levels, currents = replica_curve()
    # 5 % below 50 uA is 47.5 uA, which the triode line reaches at 0.095 V
    assert measure.saturation_voltage(levels, currents, BIAS_A, 0.25) == pytest.approx(0.095)
    levels, currents = replica_curve(knee=0.2)
    assert measure.saturation_voltage(levels, currents, BIAS_A, 0.3) == pytest.approx(0.19)


def test_saturation_voltage_counts_the_bias_branch_out():
    levels, currents = replica_curve()
    bias = 40e-6
    currents = [current - BIAS_A + bias for current in currents]
    assert measure.saturation_voltage(levels, currents, bias, 0.25) == pytest.approx(0.095)
    # the bias branch with the wrong sign reads 0.087 V, and left in it reads 0.091 V
    assert measure.saturation_voltage(levels, currents, -bias, 0.25) == pytest.approx(0.087)
    assert measure.saturation_voltage(levels, currents, 0.0, 0.25) == pytest.approx(0.091)


def test_output_conductance_in_saturation_is_not_lost_headroom():
    # with 0.5 /V of output conductance above the knee, the saturated line is 50 uA x (1 + 0.5 (v - 0.1)),
    # and the triode line falls 5 % below it at 0.0948 V. Against the current at 0.25 V alone, the
    # same 5 % would be reached at 0.1425 V, in saturation.
    levels, currents = replica_curve(slope=0.5)
    assert measure.saturation_voltage(levels, currents, BIAS_A, 0.25) == pytest.approx(0.9025 / 9.525)


def test_saturation_voltage_with_points_in_any_order():
    levels, currents = replica_curve()
    assert measure.saturation_voltage(levels[::-1], currents[::-1], BIAS_A, 0.25) == pytest.approx(0.095)


@pytest.mark.parametrize("reference", [-0.01, 0.35])
def test_tail_level_outside_the_sweep_fails(reference):
    levels, currents = replica_curve()
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        measure.saturation_voltage(levels, currents, BIAS_A, reference)


def test_replica_that_never_falls_fails():
    levels = [0.1, 0.2, 0.3, 0.4]
    with pytest.raises(measure.MeasurementError, match="never falls"):
        measure.saturation_voltage(levels, [58e-6] * 4, BIAS_A, 0.2)


def test_replica_with_no_current_fails():
    with pytest.raises(measure.MeasurementError):
        measure.saturation_voltage([0.1, 0.2], [BIAS_A, BIAS_A], BIAS_A, 0.15)


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_the_lowest_tail_in_either_order(order):
    plates = [0.64, 0.63, 0.66][::order]
    tails = [0.21, 0.19, 0.23][::order]
    headroom, index, plate, vgs = measure.preamp_headroom(plates, tails, 0.1)
    assert headroom == pytest.approx(0.09)
    assert (plate, vgs) == (pytest.approx(0.63), pytest.approx(0.44))
    assert index == 1


def test_headroom_goes_negative_when_the_tail_leaves_saturation():
    assert measure.preamp_headroom([0.6], [0.08], 0.1)[0] == pytest.approx(-0.02)


def test_headroom_with_unequal_records_fails():
    with pytest.raises(measure.MeasurementError):
        measure.preamp_headroom([0.64, 0.63], [0.2], 0.1)


# whole-circuit record

def adc_record(codes=measure.IDEAL_CODES, gaps=(0.3, 0.25, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3),
               peaks=(0.99, 0.98, 0.97, 1.01), tails=None):
    weights = [LSB_V * 2 ** bit for bit in range(8)]
    lines = [f"code_{index} = {code}" for index, code in enumerate(codes)]
    lines += [f"vtop_{8 * index + step} = {voltage:.9g}" for index, row in enumerate(top_voltages(codes, weights))
              for step, voltage in enumerate(row)]
    lines += ["level_vdd = 1.2", "level_vrefp = 1.0", "level_vrefn = 0.2",
              "iavg_vdd = 150e-6", "iavg_tg = 40e-6", "iavg_vrefp = 20e-6", "iavg_vrefn = -25e-6"]
    lines += [f"gap_ns_{index} = {gap}" for index, gap in enumerate(gaps)]
    lines += [f"peak_{node} = {peak}" for node, peak in zip(("top_p", "top_n", "mid_p", "mid_n"), peaks)]
    tails = tails or [0.21] * 64
    lines += [f"vplate_{index} = 0.64" for index in range(64)]
    lines += [f"vtail_{index} = {tail}" for index, tail in enumerate(tails)]
    levels, currents = replica_curve()
    lines += [f"replica_tail_v_{index} = {level}" for index, level in enumerate(levels)]
    lines += [f"replica_supply_a_{index} = {current}" for index, current in enumerate(currents)]
    lines.append(f"replica_bias_a = {BIAS_A}")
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
    assert values["node_margin_mv"] == pytest.approx(190)
    assert values["mid_n_peak_v"] == pytest.approx(1.01)
    assert values["preamp_headroom_mv"] == pytest.approx(210 - 95)
    assert values["tail_vdsat_v"] == pytest.approx(0.095)
    assert values["pair_vgs_v"] == pytest.approx(0.43)


def test_adc_record_worst_in_either_order(tmp_path):
    gaps = (0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.25)
    tails = [0.21] * 64
    tails[3], tails[60] = 0.2, 0.22
    for order in (1, -1):
        code, values = run_adc(tmp_path, adc_record(gaps=gaps[::order], peaks=(1.02, 0.98, 0.97, 1.01)[::order],
                                                    tails=tails[::order]))
        assert code == 0
        assert values["release_gap_ns"] == pytest.approx(0.25)
        assert values["node_margin_mv"] == pytest.approx(180)
        assert values["headroom_decision"] == (3 if order == 1 else 60)
        # 5 % below the current at 0.2 V is still reached at 0.095 V on the flat curve
        assert values["preamp_headroom_mv"] == pytest.approx(200 - 95)


def test_adc_record_with_a_missing_conversion_fails(tmp_path):
    text = "\n".join(line for line in adc_record().splitlines() if not line.startswith("code_7 "))
    assert run_adc(tmp_path, text)[0] == 1


def test_adc_record_with_a_garbled_voltage_fails(tmp_path):
    assert run_adc(tmp_path, adc_record().replace("vtop_28 = ", "vtop_28 = x")) [0] == 1


@pytest.mark.parametrize("name", ["peak_mid_n", "vtail_63", "replica_tail_v_40", "replica_bias_a"])
def test_adc_record_without_a_node_peak_or_a_headroom_input_fails(tmp_path, name):
    text = "\n".join(line for line in adc_record().splitlines() if not line.startswith(name + " "))
    assert run_adc(tmp_path, text)[0] == 1


def test_adc_record_with_a_garbled_replica_point_fails(tmp_path):
    assert run_adc(tmp_path, adc_record().replace("replica_supply_a_12 = ", "replica_supply_a_12 = nan#"))[0] == 1


def test_adc_record_counts_codes_off_ideal(tmp_path):
    codes = [code + 1 for code in measure.IDEAL_CODES]
    code, values = run_adc(tmp_path, adc_record(codes=codes))
    assert code == 0
    assert (values["code_error_lsb"], values["codes_off_ideal"]) == (0, 8)
