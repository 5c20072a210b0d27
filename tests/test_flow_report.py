import re
import subprocess
import sys
from pathlib import Path

import pytest

from acabridge import flow_report

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
REPORT = (CASES / "flow_report.txt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def figures(report=REPORT, route=ROUTE):
    values = {}
    for line in flow_report.figures(report, route):
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def shift(report, section, output, delta):
    """The report with every arrival at output in an end-format section later by delta, slacks to match."""
    start = report.index(f"== {section}\n")
    end = report.find("\n== ", start + 1)
    lines = report[start:end].split("\n")
    for index, line in enumerate(lines):
        match = flow_report.ENDPOINT.match(line.strip())
        if match and match.group(1) == output:
            required, arrival, slack = (float(value) for value in match.groups()[1:4])
            arrival += delta
            verdict = "MET" if required >= arrival else "VIOLATED"
            lines[index] = f"{output} (output)  {required:.4f}  {arrival:.4f}  {required - arrival:.4f} ({verdict})"
    return report[:start] + "\n".join(lines) + report[end:]


def swap_corners(report):
    return report.replace(" slow", " corner_a").replace(" fast", " slow").replace(" corner_a", " fast")


def skew_section(corner):
    start = REPORT.index(f"== skew {corner}\n")
    return REPORT[start:REPORT.find("\n== ", start + 1)]


# known values of the excerpt

def test_excerpt_gives_its_figures():
    values = figures()
    assert values["setup_slack_ns"] == pytest.approx(0.0904)
    assert values["hold_slack_ns"] == pytest.approx(0.0106)
    assert values["route_violations"] == 0
    assert values["logic_area_um2"] == pytest.approx(4012)
    assert values["logic_power_uw"] == pytest.approx(490.92)


def test_output_delay_counts_from_the_launching_edge():
    # track from the rising edge at 0.935 ns beats every output from the falling edge (0.9096 ns at most)
    assert figures()["output_delay_ns"] == pytest.approx(0.9350)
    assert figures()["output_delay_fast_ns"] == pytest.approx(0.4070)
    later = shift(REPORT, "outputs slow fall", "p_on_n_p[7]", 0.2)
    assert figures(later)["output_delay_ns"] == pytest.approx(0.9700)


def test_skew_is_the_driver_lag_of_the_data_check():
    # slow: p_on_n_n[7] at 15.7621 ns, shared clock credited, against top_reset_n at 15.7280 ns
    values = figures()
    assert values["output_skew_slow_ns"] == pytest.approx(0.0341)
    assert values["output_skew_fast_ns"] == pytest.approx(0.0145)
    assert values["output_skew_ns"] == pytest.approx(0.0341)


def test_a_switch_after_the_drivers_gives_a_negative_skew():
    section = skew_section("slow")
    later = section.replace("15.7280", "15.8280").replace("0.0109   slack (MET)", "0.1109   slack (MET)")
    late_switch = REPORT.replace(section, later)
    assert figures(late_switch)["output_skew_slow_ns"] == pytest.approx(-0.0659)
    assert figures(late_switch)["output_skew_ns"] == pytest.approx(0.0145)


# worst over the corners, in either order

def test_worst_slacks_in_either_corner_order():
    swapped = figures(swap_corners(REPORT))
    assert swapped["hold_slack_ns"] == pytest.approx(0.0106)
    assert swapped["setup_slack_ns"] == pytest.approx(0.0904)


def test_worst_skew_in_either_corner_order():
    swapped = figures(swap_corners(REPORT))
    assert swapped["output_skew_ns"] == pytest.approx(0.0341)
    assert swapped["output_skew_fast_ns"] == pytest.approx(0.0341)
    # the slow figures now come from the excerpt's fast corner
    assert swapped["output_delay_ns"] == pytest.approx(0.4070)


def test_latest_output_in_either_order():
    first = shift(REPORT, "outputs slow fall", "n_on_p[4]", 0.3)
    second = shift(REPORT, "outputs slow fall", "n_on_p[7]", 0.3)
    assert figures(first)["output_delay_ns"] == figures(second)["output_delay_ns"] == pytest.approx(1.07)


def test_route_violations_add_the_last_drc_count_and_antennas():
    route = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")
    route = route.replace("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n[INFO ANT-0002] Found 0 net violations.",
                          "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n[INFO ANT-0002] Found 1 net violations.")
    assert flow_report.route_violations(route) == (3, 1)
    assert figures(route=route)["route_violations"] == 4


# missing and garbled input

@pytest.mark.parametrize("name", ["clocks", "setup fast", "hold slow", "outputs slow fall", "skew fast", "area",
                                  "power typical"])
def test_missing_section_fails(name):
    with pytest.raises(flow_report.ReportError, match=name):
        figures(REPORT.replace(f"== {name}\n", f"== {name} left out\n"))


def test_garbled_endpoint_line_fails():
    with pytest.raises(flow_report.ReportError, match="unread line"):
        figures(REPORT.replace("track (output)                          6.0000    5.9096    0.0904 (MET)",
                               "track (output)                          6.0000    5.9O96    0.0904 (MET)"))


def test_slack_that_does_not_add_up_fails():
    with pytest.raises(flow_report.ReportError, match="does not match"):
        figures(REPORT.replace("6.0000    5.9096    0.0904", "6.0000    5.9096    0.1904"))


def test_empty_table_fails():
    start = REPORT.index("== setup fast")
    end = REPORT.index("== hold fast")
    empty = "== setup fast\nmax_delay/setup group bit_clock\n\nNo paths found.\n\n"
    with pytest.raises(flow_report.ReportError, match="no endpoint"):
        figures(REPORT[:start] + empty + REPORT[end:])


def test_arrival_outside_the_half_period_fails():
    with pytest.raises(flow_report.ReportError, match="outside"):
        figures(shift(REPORT, "outputs slow fall", "track", -2.0))


def test_data_check_without_its_margin_fails():
    with pytest.raises(flow_report.ReportError, match="data check hold time"):
        figures(REPORT.replace(skew_section("fast"), skew_section("fast").replace("data check hold time", "hold")))


def test_data_check_between_the_wrong_outputs_fails():
    wrong = skew_section("slow").replace("top_reset_n (out)", "valid (out)")
    with pytest.raises(flow_report.ReportError, match="no driver and switch pair"):
        figures(REPORT.replace(skew_section("slow"), wrong))


def test_no_data_check_path_fails():
    with pytest.raises(flow_report.ReportError, match="no data check path"):
        figures(REPORT.replace(skew_section("slow"), "== skew slow\nNo paths found.\n"))


def test_garbled_power_fails():
    with pytest.raises(flow_report.ReportError, match="power"):
        figures(REPORT.replace("9.5505e-08 4.9092e-04 100.0%", "9.5505e-08 4.9O92e-04 100.0%"))


def test_unfinished_routing_fails():
    with pytest.raises(flow_report.ReportError, match="did not complete"):
        flow_report.route_violations(ROUTE.replace("Complete detail routing", "Detail routing stopped"))


def test_routing_without_antenna_check_fails():
    with pytest.raises(flow_report.ReportError, match="antenna"):
        flow_report.route_violations(ROUTE.replace("net violations", "nets"))


def test_command_exits_non_zero_on_a_bad_report(tmp_path):
    report = tmp_path / "report.txt"
    report.write_text(REPORT.replace("== area\n", ""))
    run = subprocess.run([sys.executable, "-m", "acabridge.flow_report", str(report), str(CASES / "flow_route.log")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "area" in run.stderr
    missing = subprocess.run([sys.executable, "-m", "acabridge.flow_report", str(tmp_path / "none.txt"),
                              str(CASES / "flow_route.log")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0
