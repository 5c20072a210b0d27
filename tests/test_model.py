import math
import subprocess
from pathlib import Path

import pytest

from acabridge import blocks, measure, model

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
ICARUS = ("vvp", "-n", str(ROOT / "build" / "model" / "convert.vvp"))


def ideal_parameters():
    values = {}
    for line in (CASES / "model_ideal.params").read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


# the model itself

@pytest.mark.parametrize("converter", [model.CONVERTER, ICARUS], ids=["verilator", "icarus"])
def test_ideal_model_gives_the_ideal_codes_of_the_input_set(tmp_path, converter):
    levels = tmp_path / "input_set.txt"
    levels.write_text("".join(f"{level}\n" for level in measure.INPUT_SET_MV))
    inputs, codes = model.convert(CASES / "model_ideal.params", 1, tmp_path / "codes.txt", "+input=dc",
                                  f"+dc_file={levels}", converter=converter)
    assert list(codes) == list(measure.IDEAL_CODES)
    assert list(inputs) == pytest.approx(list(measure.INPUT_SET_MV))


def test_model_stops_on_a_missing_parameter(tmp_path):
    parameters = ideal_parameters()
    del parameters["c_mid_ff"]
    path = tmp_path / "short.params"
    path.write_text("".join(f"{name} {value}\n" for name, value in parameters.items()))
    levels = tmp_path / "levels.txt"
    levels.write_text("0\n")
    with pytest.raises(model.ModelError, match="exit"):
        model.convert(path, 1, tmp_path / "codes.txt", "+input=dc", f"+dc_file={levels}")


def test_parameters_file_needs_every_name_and_no_other(tmp_path):
    parameters = ideal_parameters()
    model.write_parameters(tmp_path / "all.params", parameters)
    assert (tmp_path / "all.params").read_text().splitlines()[0] == "vrefp 1"
    with pytest.raises(model.ModelError, match="offset_mv"):
        model.write_parameters(tmp_path / "short.params", {k: v for k, v in parameters.items() if k != "offset_mv"})
    with pytest.raises(model.ModelError, match="gain"):
        model.write_parameters(tmp_path / "extra.params", {**parameters, "gain": 1.0})


def test_sndr_takes_the_worst_of_twenty_seeds_or_more():
    assert len(set(model.SEEDS)) == len(model.SEEDS) >= 20


# CDAC fit

CAPS = {"7": 300.0, "6": 151.0, "5": 77.0, "4": 38.0, "term": 38.5,
        "3": 305.0, "2": 152.0, "1": 77.5, "0": 38.2, "bridge": 44.0, "top": 180.0, "mid": 80.0}
SWING = 0.8


def record_of(caps, swing=SWING, mirror=1.0):
    """The CDAC deck's record for a linear network, the N side's steps scaled by mirror."""
    lines = {}

    def side_steps(side, raised):
        top_steps = {group: swing for group in raised if group in blocks.TOP_GROUPS}
        mid_steps = {group: swing for group in raised if group in blocks.MID_GROUPS}
        return blocks.solve(caps, top_steps, mid_steps)

    for state in range(7):
        raised = [blocks.NODE_STEPS[state]] if state else []
        top, mid = side_steps("p", raised)
        lines[f"top_p_{state}"], lines[f"mid_p_{state}"] = 0.65 + top, 0.6 + mid
        lines[f"top_n_{state}"], lines[f"mid_n_{state}"] = 0.65 - mirror * top, 0.6 - mirror * mid
    lines.update(bottom_p_0=0.2, bottom_p_1=0.2 + swing, bottom_n_0=0.2 + swing, bottom_n_1=0.2)
    for cycle, bit in enumerate(range(7, -1, -1)):
        lowered = {str(bit): -swing}
        raised = {str(lower): swing for lower in range(bit)}
        steps = {**lowered, **raised}
        top, _ = blocks.solve(caps, {g: v for g, v in steps.items() if g in blocks.TOP_GROUPS},
                              {g: v for g, v in steps.items() if g in blocks.MID_GROUPS})
        lines[f"carry_before_{cycle}"], lines[f"carry_after_{cycle}"] = 1e-4, 1e-4 + 2 * top
    top, _ = blocks.solve(caps, {"4": swing, "term": -swing}, {})
    lines["carry_before_8"], lines["carry_after_8"] = -2e-4, -2e-4 + 2 * top
    return "".join(f"{name} = {value:.12e}\n" for name, value in lines.items())


def test_fit_returns_a_known_network():
    units = sum(CAPS[group] for group in {**blocks.TOP_GROUPS, **blocks.MID_GROUPS})
    c_unit = units / blocks.ARRAY_UNITS
    caps, figures = blocks.cdac_fit(record_of(CAPS), c_unit, 5.0)
    for name, value in CAPS.items():
        assert caps[name] == pytest.approx(value, rel=1e-6), name
    assert figures["cdac_fit_residual_lsb"] < 1e-6
    assert figures["bottom_swing_v"] == pytest.approx(SWING)
    lsb = sum(figures[f"bit_{bit}_weight_lsb"] for bit in range(8)) / 255
    assert lsb == pytest.approx(1.0)
    assert figures["bit_7_weight_lsb"] / figures["bit_4_weight_lsb"] == pytest.approx(300 / 38, rel=1e-6)


def test_fit_scale_follows_the_unit():
    units = sum(CAPS[group] for group in {**blocks.TOP_GROUPS, **blocks.MID_GROUPS})
    caps, _ = blocks.cdac_fit(record_of(CAPS), 2 * units / blocks.ARRAY_UNITS, 5.0)
    for name, value in CAPS.items():
        assert caps[name] == pytest.approx(2 * value, rel=1e-6), name


def test_fit_residual_shows_an_unequal_side():
    _, figures = blocks.cdac_fit(record_of(CAPS, mirror=1.02), 38.0, 5.0)
    # The termination unit's step is the largest of the node steps, and the N side takes 2 % more.
    top, _ = blocks.solve(CAPS, {"term": SWING}, {})
    lsb = figures["top_lsb_mv"] * 2e-3
    assert figures["cdac_fit_residual_lsb"] == pytest.approx(0.02 * 2 * top / lsb, rel=1e-3)


def test_fit_of_the_recorded_run():
    caps, figures = blocks.cdac_fit((CASES / "model_cdac.log").read_text(), 38.3, 5.8)
    assert figures["cdac_fit_residual_lsb"] < 0.2
    for bit in range(8):
        assert figures[f"bit_{bit}_weight_lsb"] == pytest.approx(2 ** bit, abs=0.05)
    assert 100 < caps["top"] < 300 and 50 < caps["mid"] < 120


def test_fit_fails_on_a_missing_or_garbled_value():
    text = (CASES / "model_cdac.log").read_text()
    with pytest.raises(blocks.BlockError, match="carry_after_3"):
        blocks.cdac_fit(text.replace("carry_after_3 =", "carry_after_3x ="), 38.3, 5.8)
    with pytest.raises(blocks.BlockError, match="mid_n_4"):
        blocks.cdac_fit(text.replace("mid_n_4 = ", "mid_n_4 = nan #"), 38.3, 5.8)


def test_fit_fails_on_a_step_the_wrong_way():
    with pytest.raises(blocks.BlockError, match="bottom plates"):
        blocks.cdac_fit(record_of(CAPS, swing=-SWING), 38.0, 5.0)
    text = record_of(CAPS)
    with pytest.raises(blocks.BlockError, match="group 4 on side n"):
        blocks.cdac_fit(text.replace("top_n_1 = ", "top_n_1 = 1"), 38.0, 5.0)


# sampling time constants

def test_time_constants_pair_each_level_with_the_mirrored_n_step():
    lines = [f"tau_p_ps_{index} = {100 + index}\ntau_n_ps_{index} = {300 + index}\n" for index in range(9)]
    taus = blocks.time_constants("".join(lines))
    # 0.2 V is the first P step and the last N step
    assert taus[0.2] == pytest.approx((100 + 308) / 2)
    assert taus[1.0] == pytest.approx((108 + 300) / 2)
    assert list(taus) == blocks.TAU_LEVELS
    assert blocks.level_name(0.2) == "tau_0p2" and blocks.level_name(1.0) == "tau_1p0"


def test_time_constants_of_the_recorded_run_and_their_failures():
    text = (CASES / "model_tau.log").read_text()
    taus = blocks.time_constants(text)
    assert all(500 < tau < 700 for tau in taus.values())
    with pytest.raises(blocks.BlockError, match="tau_n_ps_5"):
        blocks.time_constants(text.replace("tau_n_ps_5", "tau_n_ps_x"))
    with pytest.raises(blocks.BlockError, match="not positive"):
        blocks.time_constants(text.replace("tau_p_ps_3 = ", "tau_p_ps_3 = -"))


# comparator noise

def test_noise_estimate_and_load_resistors():
    estimate, gain, level, loads = blocks.comparator_noise((CASES / "model_noise.log").read_text())
    assert estimate == pytest.approx(0.24136, rel=1e-4)
    assert gain == pytest.approx(4.3314, rel=1e-4)
    assert level == pytest.approx(0.90125, rel=1e-4)
    assert loads["xrloadp"] == pytest.approx(4.1817e-4, rel=1e-4)


def test_silent_load_resistors_fail():
    lines = []
    for line in (CASES / "model_noise.log").read_text().splitlines():
        if "xrloadn" in line:
            line = line.split("=")[0] + "= 0.0000000000e+00"
        lines.append(line)
    with pytest.raises(blocks.BlockError, match="xrloadn makes no noise"):
        blocks.comparator_noise("\n".join(lines))


def test_missing_load_resistors_fail():
    text = "".join(line + "\n" for line in (CASES / "model_noise.log").read_text().splitlines()
                   if "xrloadp" not in line)
    with pytest.raises(blocks.BlockError, match="no noise entry of the preamp load xrloadp"):
        blocks.comparator_noise(text)


def test_garbled_noise_entry_fails():
    text = (CASES / "model_noise.log").read_text().replace("nr1_body thermal noise = 3.31", "nr1_body thermal noise = x3.31")
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.comparator_noise(text)


@pytest.mark.parametrize("name", ["preamp_noise_mv_estimate", "preamp_output_v"])
def test_noise_record_without_a_figure_fails(name):
    text = "".join(line + "\n" for line in (CASES / "model_noise.log").read_text().splitlines()
                   if not line.startswith(name))
    with pytest.raises(blocks.BlockError, match=name):
        blocks.comparator_noise(text)


def latch_record(weights, gms, step=100.0, width=8e-12):
    lines = [f"step_weight = {step}", f"tile_s = {width}"]
    lines += [f"tile_weight_{tile} = {weight}" for tile, weight in enumerate(weights)]
    lines += [f"pair_gm_{tile} = {gm}" for tile, gm in enumerate(gms)]
    return "\n".join(lines) + "\n"


def flat_window(on_tiles, gm=2e-3, off_gm=1e-12, step=100.0, width=8e-12):
    """Weights of a decision that integrates evenly over on_tiles tiles, then ignores its input."""
    weight = step / (on_tiles * width)
    weights = [0.0] * 2 + [weight] * on_tiles + [0.0] * (blocks.LATCH_TILES - 2 - on_tiles)
    gms = [off_gm] * 2 + [gm] * on_tiles + [gm / 10] * (blocks.LATCH_TILES - 2 - on_tiles)
    return weights, gms


def test_strongarm_noise_of_an_even_window():
    # white noise of 4kT/gm over a window T, read by its mean: sigma^2 = 4kT/(gm T)
    sigma, window, coverage = blocks.strongarm_noise(latch_record(*flat_window(5)), 26.85)
    assert sigma == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.0 / (2e-3 * 40e-12)), rel=1e-6)
    assert window == pytest.approx(40e-12)
    assert coverage == pytest.approx(1.0)


def test_strongarm_noise_falls_with_a_longer_window_and_more_gm():
    short, _, _ = blocks.strongarm_noise(latch_record(*flat_window(4)), 27)
    long, _, _ = blocks.strongarm_noise(latch_record(*flat_window(16)), 27)
    assert long == pytest.approx(short / 2, rel=1e-6)
    strong, _, _ = blocks.strongarm_noise(latch_record(*flat_window(4, gm=8e-3)), 27)
    assert strong == pytest.approx(short / 2, rel=1e-6)


def test_tiles_where_the_pair_is_off_add_no_noise():
    weights, gms = flat_window(5)
    weights[0] = 0.02 * weights[2]
    quiet, _, _ = blocks.strongarm_noise(latch_record(*flat_window(5)), 27)
    with_overlap, _, _ = blocks.strongarm_noise(latch_record(weights, gms), 27)
    assert with_overlap == pytest.approx(quiet, rel=1e-6)


def test_strongarm_noise_of_the_recorded_run():
    sigma, window, coverage = blocks.strongarm_noise((CASES / "model_latch.log").read_text(), -40)
    assert sigma == pytest.approx(0.3447e-3, rel=0.01)
    assert 40e-12 < window < 70e-12
    assert 0.95 < coverage < 0.96


def test_tiles_that_miss_the_integration_fail():
    weights, gms = flat_window(5)
    weights[3] = 0.0
    with pytest.raises(blocks.BlockError, match="step weight"):
        blocks.strongarm_noise(latch_record(weights, gms), 27)


@pytest.mark.parametrize("name", ["tile_weight_7", "pair_gm_19", "step_weight", "tile_s"])
def test_latch_record_without_a_figure_fails(name):
    text = "".join(line + "\n" for line in latch_record(*flat_window(5)).splitlines() if not line.startswith(name + " "))
    with pytest.raises(blocks.BlockError, match=name):
        blocks.strongarm_noise(text, 27)


@pytest.mark.parametrize("shares", [(0.24, 0.35e-3, 4.4), (0.08, 0.35e-3, 1.5)])
def test_shares_add_in_power(shares):
    preamp, latch, gain = shares
    strongarm, total = blocks.noise_shares(preamp, latch, gain)
    assert strongarm == pytest.approx(latch / gain * 1e3)
    assert total == pytest.approx(math.sqrt(preamp ** 2 + (latch / gain * 1e3) ** 2))
    assert max(preamp, strongarm) < total < preamp + strongarm


# kit and netlist

LAW = """.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""


def test_mismatch_law_scales_with_the_unit_area(tmp_path):
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(LAW.replace("0.01", "0.02"))
    assert blocks.unit_sigma(5e-6, 5e-6, tmp_path) == pytest.approx(0.004)
    assert blocks.unit_sigma(4e-6, 1e-6, tmp_path) == pytest.approx(0.01)


def test_mismatch_law_of_another_form_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="form"):
        blocks.mismatch_law(LAW.replace("sqrt(l*w*1e12)", "(l*w*1e12)"))
    with pytest.raises(blocks.BlockError, match="no cap_cmim"):
        blocks.mismatch_law(LAW.replace("cap_cmim", "cap_other"))
    with pytest.raises(blocks.BlockError, match="can't read"):
        blocks.unit_sigma(5e-6, 5e-6, tmp_path)


@pytest.mark.skipif(not (blocks.MODELS / "capacitors_mod_mismatch.lib").is_file(), reason="the kit is not installed")
def test_mismatch_law_of_the_kit():
    assert blocks.unit_sigma(5e-6, 5e-6) == pytest.approx(0.002)


NETLIST = """.subckt tg_switch a b
xc a b cap_cmim w=9u l=9u
.ends
.subckt cdac top_p top_n
X0 top_p bot_p7 cap_cmim l=5u w=5u
X1 vss vss cap_cmim w=5e-6 l=5u
C0 top_p vss 1f
.ends
"""


def test_unit_size_of_the_cdac_alone():
    assert blocks.unit_size(NETLIST) == (pytest.approx(5e-6), pytest.approx(5e-6))
    with pytest.raises(blocks.BlockError, match="2 sizes"):
        blocks.unit_size(NETLIST.replace("w=5e-6", "w=6u"))
    with pytest.raises(blocks.BlockError, match="no cap_cmim"):
        blocks.unit_size(NETLIST.replace("cdac", "other"))


def test_render_puts_the_corner_after_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/cells/x.spice\n.end\n")
    text = blocks.render(deck, "/h/header.spice", "/n/cells.spice", {"unit_w": 5e-6})
    assert text.splitlines()[:4] == ["title line", ".include /h/header.spice", ".include /n/cells.spice",
                                     ".param unit_w=5e-06"]
    assert f".include {ROOT}/cells/x.spice" in text


def test_simulation_error_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="ngspice failed"):
        blocks.simulate("broken deck\nr1 a 0 {missing}\n.control\ntran 1n 2n\n.endc\n.end\n", tmp_path)


def test_bench_without_a_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    done = subprocess.run(["python3", "-m", "acabridge.model", "sndr", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no corner header or netlist" in done.stderr
