from pathlib import Path

import pytest

from acabridge import measure, post

CASES = Path(__file__).parent / "cases"


# a figure at the comparator, referred to the converter's input

@pytest.mark.parametrize("at_comparator, at_input", [(3.0, 4.0), (-3.0, -4.0), (0.0, 0.0)])
def test_comparator_offset_is_divided_by_the_attenuation(at_comparator, at_input):
    assert measure.input_referred(at_comparator, 0.75) == pytest.approx(at_input, abs=1e-12)


def test_referral_grows_as_the_attenuation_falls():
    assert measure.input_referred(3.0, 0.6) == pytest.approx(5.0)
    assert measure.input_referred(3.0, 0.6) > measure.input_referred(3.0, 0.75) > 3.0


@pytest.mark.parametrize("attenuation", [0.0, -0.75, 1.0 / 0.75, float("nan")])
def test_attenuation_that_is_no_share_of_charge_fails(attenuation):
    with pytest.raises(measure.MeasurementError, match="attenuation"):
        measure.input_referred(3.0, attenuation)


def test_offset_record(capsys):
    assert post.main(["offset", str(CASES / "offset_record.log")]) == 0
    values = measure.read_values(capsys.readouterr().out)
    assert values == {"offset_mv": pytest.approx(-3.0125 / 0.75, rel=1e-6)}


@pytest.mark.parametrize("name", ["comparator_offset_mv", "attenuation"])
def test_offset_record_without_a_figure_fails(tmp_path, capsys, name):
    text = "".join(line + "\n" for line in (CASES / "offset_record.log").read_text().splitlines()
                   if not line.startswith(name))
    (tmp_path / "run.log").write_text(text)
    assert post.main(["offset", str(tmp_path / "run.log")]) == 1
    assert name in capsys.readouterr().err


def test_offset_record_with_a_garbled_attenuation_fails(tmp_path, capsys):
    text = (CASES / "offset_record.log").read_text().replace("attenuation = 0.75", "attenuation = 0.75x")
    (tmp_path / "run.log").write_text(text)
    assert post.main(["offset", str(tmp_path / "run.log")]) == 1
    assert "attenuation" in capsys.readouterr().err


# sampling time constant on both sides

LOW = [700.0 + 3 * index for index in range(post.SAMPLING_LEVELS)]
HIGH = [700.0 + (60.0 if index == 4 else 5 * index % 40) for index in range(post.SAMPLING_LEVELS)]


@pytest.mark.parametrize("order", ["pn", "np"])
def test_worse_side_spread_in_either_order(order):
    taus = dict(zip(order, (LOW, HIGH)))
    spread, side, spreads = measure.side_spreads(taus)
    assert spread == pytest.approx(60.0)
    assert side == order[1]
    assert spreads[order[0]] == (pytest.approx(24.0), 700.0, pytest.approx(724.0))


def test_sides_at_different_levels_or_one_side_alone_fail():
    with pytest.raises(measure.MeasurementError, match="levels"):
        measure.side_spreads({"p": LOW, "n": HIGH[:-1]})
    with pytest.raises(measure.MeasurementError, match="both sides"):
        measure.side_spreads({"p": LOW})


def sampling_record(p_taus, n_taus):
    return "".join(f"tau_p_ps_{index} = {p}\ntau_n_ps_{index} = {n}\n"
                   for index, (p, n) in enumerate(zip(p_taus, n_taus)))


def test_sampling_record(tmp_path, capsys):
    (tmp_path / "run.log").write_text(sampling_record(HIGH, LOW))
    assert post.main(["sampling", str(tmp_path / "run.log")]) == 0
    values = measure.read_values(capsys.readouterr().out)
    assert values["tau_spread_ps"] == pytest.approx(60.0)
    assert values["tau_spread_p_ps"] == pytest.approx(60.0)
    assert values["tau_spread_n_ps"] == pytest.approx(24.0)
    assert values["tau_max_n_ps"] == pytest.approx(724.0)


@pytest.mark.parametrize("name", ["tau_n_ps_8", "tau_p_ps_0"])
def test_sampling_record_without_a_level_fails(tmp_path, capsys, name):
    text = "".join(line + "\n" for line in sampling_record(HIGH, LOW).splitlines() if not line.startswith(name + " "))
    (tmp_path / "run.log").write_text(text)
    assert post.main(["sampling", str(tmp_path / "run.log")]) == 1
    assert name in capsys.readouterr().err
