import subprocess
import sys
from pathlib import Path

import pytest

from acabridge import parasitics

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
NETLIST = (CASES / "cdac_parasitics.spice").read_text()


def figures(text=NETLIST):
    return parasitics.figures(text)


# known answers of the stand-in netlist

def test_mid_node_capacitances():
    found = figures()
    assert found["mid_to_top_p_ff"] == pytest.approx(1.2)
    assert found["mid_to_vss_p_ff"] == pytest.approx(45.0)
    assert found["mid_to_top_n_ff"] == pytest.approx(2.5)
    assert found["mid_to_vss_n_ff"] == pytest.approx(30.0)


def test_units_own_fringe_is_taken_per_unit():
    # top_p: 2.0 fF over four units; top_n: 2.08 fF over four units
    found = figures()
    assert found["unit_fringe_p_ff"] == pytest.approx(0.5)
    assert found["unit_fringe_n_ff"] == pytest.approx(0.52)


def test_worst_bit_line_of_each_side():
    # P: bot_p5 to top_n (0.09) beats bot_p3 to top_p (0.06) and bot_p6 at exactly its share
    # N: bot_n6 is 0.06 over its share of top_n, bot_n7 0.04 under it, bot_n1 0.03 to top_p
    found = figures()
    assert found["bit_to_top_p_ff"] == pytest.approx(0.09)
    assert found["bit_to_top_n_ff"] == pytest.approx(0.06)
    assert found["bit_to_top_ff"] == pytest.approx(0.09)


def test_worst_in_the_other_order():
    swapped = NETLIST.replace("Cw3 bot_p3 top_p 6.0e-17", "Cw3 bot_p3 top_p 1.1e-16")
    found = figures(swapped)
    assert found["bit_to_top_p_ff"] == pytest.approx(0.11)
    assert found["bit_to_top_ff"] == pytest.approx(0.11)


def test_a_bit_line_short_of_its_share_counts_too():
    short = NETLIST.replace("Cw5 bot_n7 top_n 1.0e-15", "Cw5 bot_n7 top_n 6.0e-16")
    # top_n now holds 1.68 fF over four units, 0.42 each, and bot_n7 sits 0.24 under its 0.84
    found = figures(short)
    assert found["bit_to_top_n_signed_ff"] == pytest.approx(-0.24)
    assert found["bit_to_top_n_ff"] == pytest.approx(0.24)


def test_parallel_capacitors_add_and_scale_suffixes_are_read():
    doubled = NETLIST.replace("Cw4 bot_p5 top_n 9.0e-17", "Cw4 bot_p5 top_n 9.0e-17\nCw17 top_n bot_p5 0.09f")
    assert figures(doubled)["bit_to_top_p_ff"] == pytest.approx(0.18)


def test_swapped_top_and_mid_change_the_figures():
    swapped = NETLIST.replace("Cw10 mid_p vss 4.0e-14", "Cw10 mid_p top_p 4.0e-14")
    found = figures(swapped)
    assert found["mid_to_top_p_ff"] == pytest.approx(41.2)
    assert found["mid_to_vss_p_ff"] == pytest.approx(5.0)


# netlists that must fail

@pytest.mark.parametrize("broken, message", [
    (NETLIST.replace("Cw4 bot_p5 top_n 9.0e-17", "Cw4 bot_p5 top_n abc"), "not a number"),
    (NETLIST.replace("Cw4 bot_p5 top_n 9.0e-17", "Cw4 bot_p5 a_12_3# 9.0e-17"), "no port"),
    (NETLIST.replace("Rfloat0 untied_substrate 0 1e15", "L1 top_p vss 1n"), "not understood"),
    (NETLIST.replace(" term_n vss", " term_n"), "ports missing"),
    (NETLIST.replace(".subckt cdac", ".subckt other"), "no subcircuit"),
    ("\n".join(line for line in NETLIST.splitlines() if "cap_cmim" not in line), "no cap_cmim"),
    ("\n".join(line for line in NETLIST.splitlines() if not line.startswith("X") or "top_p" not in line), "no unit on top_p"),
])
def test_garbled_netlists_fail(broken, message):
    with pytest.raises(parasitics.NetlistError, match=message):
        figures(broken)


def test_command_reads_the_netlist_from_the_environment(tmp_path):
    done = subprocess.run([sys.executable, "-m", "acabridge.parasitics"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_NETLIST": str(CASES / "cdac_parasitics.spice"), "PATH": ""})
    assert done.returncode == 0
    assert "bit_to_top_ff = 0.09" in done.stdout


@pytest.mark.parametrize("arguments", [[str(CASES / "no_such.spice")], []])
def test_command_without_a_netlist_fails(arguments):
    done = subprocess.run([sys.executable, "-m", "acabridge.parasitics", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env={"PATH": ""})
    assert done.returncode != 0
