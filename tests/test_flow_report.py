import re
import subprocess
import sys
from pathlib import Path

import pytest

from acabridge import flow_report, logic_bench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
REPORT = (CASES / "flow_report.txt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
POWER = (CASES / "flow_power.txt").read_text()
BENCH = (CASES / "flow_gate_level.log").read_text()

# figures of the excerpt, a report of the routed logic read by hand
SETUP = 0.0
HOLD = 0.055
REGISTER_HOLD = 0.0872
SKEW_CHECK = 0.055
SKEW_SLOW = -0.0473
SKEW_FAST = -0.015
PAIR_SLOW = 0.0903
PAIR_FAST = 0.0384
PAIR_CHECK = -0.0503
AREA = 3271.0
FLOPS = 33
LATCHES = 4
OUTPUT_DELAY = 0.9323
RESULT_DELAY = 1.5247
CONTINUOUS_UW = 144.15
STANDBY_UW = 7.8959

# latest arrivals in the excerpt's section "outputs slow fall" and "other outputs slow fall", ns
LATEST_P_ON_N_P7 = 5.5933
LATEST_N_ON_P4 = 5.6077
LATEST_N_ON_P7 = 5.5966
LATEST_VALID = 5.6411


def figures(report=REPORT, route=ROUTE, bench=BENCH, power=POWER):
    values = {}
    for line in flow_report.figures(report, route, bench, power):
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def section_of(report, name):
    start = report.index(f"== {name}\n")
    end = report.find("\n== ", start + 1)
    return report[start:end if end >= 0 else len(report)]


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
    """The report with its slow and fast sections swapped; the other outputs are read at the slow corner only."""
    swapped = report.replace(" slow", " corner_a").replace(" fast", " slow").replace(" corner_a", " fast")
    return swapped.replace("== other outputs fast", "== other outputs slow")


# known values of the excerpt

def test_excerpt_gives_its_figures():
    values = figures()
    assert values["setup_slack_ns"] == pytest.approx(SETUP)
    assert values["hold_slack_ns"] == pytest.approx(HOLD)
    assert values["register_hold_slack_ns"] == pytest.approx(REGISTER_HOLD)
    assert values["route_violations"] == 0
    assert values["logic_area_um2"] == pytest.approx(AREA)
    assert values["logic_flops"] == FLOPS
    assert values["logic_latches"] == LATCHES
    assert values["logic_clock_gates"] == 2
    assert values["logic_power_continuous_uw"] == pytest.approx(CONTINUOUS_UW)
    assert values["logic_power_standby_uw"] == pytest.approx(STANDBY_UW, abs=0.005)
    assert values["gate_level_failures"] == 0


def test_skew_check_slack_is_the_data_check():
    # the worst slack of the two corners' break-before-make checks, which is also the worst hold slack
    values = figures()
    assert values["driver_skew_check_slack_ns"] == pytest.approx(SKEW_CHECK)
    assert values["hold_slack_ns"] == pytest.approx(min(SKEW_CHECK, REGISTER_HOLD, HOLD))


def test_output_delay_counts_from_the_launching_edge():
    assert figures()["output_delay_ns"] == pytest.approx(OUTPUT_DELAY)
    later = shift(REPORT, "outputs slow fall", "p_on_n_p[7]", 0.9)
    assert figures(later)["output_delay_ns"] == pytest.approx(LATEST_P_ON_N_P7 + 0.9 - 5.0)


def test_other_outputs_stay_out_of_the_switch_gate_delay():
    later = shift(REPORT, "other outputs slow fall", "valid", 1.5)
    values = figures(later)
    assert values["output_delay_ns"] == pytest.approx(OUTPUT_DELAY)
    assert values["result_output_delay_ns"] == pytest.approx(max(RESULT_DELAY, LATEST_VALID + 1.5 - 5.0))


def test_skew_is_the_driver_lag_of_the_data_check():
    values = figures()
    assert values["output_skew_slow_ns"] == pytest.approx(SKEW_SLOW)
    assert values["output_skew_fast_ns"] == pytest.approx(SKEW_FAST)
    assert values["output_skew_ns"] == pytest.approx(max(SKEW_SLOW, SKEW_FAST))


def test_pair_skew_is_the_lag_within_one_driver():
    values = figures()
    assert values["driver_pair_skew_slow_ns"] == pytest.approx(PAIR_SLOW)
    assert values["driver_pair_skew_fast_ns"] == pytest.approx(PAIR_FAST)
    assert values["driver_pair_skew_ns"] == pytest.approx(max(PAIR_SLOW, PAIR_FAST))
    assert values["driver_pair_check_slack_ns"] == pytest.approx(PAIR_CHECK)


def pair_path(constrained, related, arrival, related_arrival, margin=-0.04):
    """A data check path between two outputs in OpenSTA's full format, with its times worked out."""
    required = related_arrival + margin
    slack = arrival - required
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""== pairs slow
Startpoint: flop_a (rising edge-triggered flip-flop clocked by clk')
Endpoint:  (rising edge-triggered data to data check clocked by clk)
Path Group: clk
Path Type: min
Corner: slow

    Delay      Time   Description
-------------------------------------------------------------
  15.0000   15.0000   clock clk' (rise edge)
   0.1000   15.1000   clock network delay (propagated)
   0.0000   15.1000 ^ flop_a/CLK (sg13g2_dfrbp_1)
{arrival - 15.101:9.4f} {arrival - 0.001:9.4f} ^ flop_a/Q_N (sg13g2_dfrbp_1)
   0.0010 {arrival:9.4f} ^ {constrained} (out)
          {arrival:9.4f}   data arrival time

  15.0000   15.0000   clock clk' (rise edge)
   0.1000   15.1000   clock network delay (propagated)
   0.0000   15.1000   clock reconvergence pessimism
            15.1000 ^ flop_b/CLK (sg13g2_dfrbp_1)
{related_arrival - 15.101:9.4f} {related_arrival - 0.001:9.4f} ^ flop_b/Q (sg13g2_dfrbp_1)
   0.0010 {related_arrival:9.4f} ^ {related} (out)
{margin:9.4f} {required:9.4f}   data check hold time
          {required:9.4f}   data required time
-------------------------------------------------------------
          {required:9.4f}   data required time
         {-arrival:9.4f}   data arrival time
-------------------------------------------------------------
          {slack:9.4f}   slack ({verdict})

"""


def with_pair(path):
    return REPORT.replace(section_of(REPORT, "pairs slow"), path)


def test_pair_skew_of_a_known_path_in_both_orders():
    # n_on_p[2] 50 ps behind p_on_n_p[2]: skew 50 ps, slack 40 - 50 ps
    lagging = figures(with_pair(pair_path("p_on_n_p[2]", "n_on_p[2]", 15.30, 15.35)))
    assert lagging["driver_pair_skew_slow_ns"] == pytest.approx(0.05)
    assert lagging["driver_pair_skew_ns"] == pytest.approx(0.05)
    assert lagging["driver_pair_check_slack_ns"] == pytest.approx(-0.01)
    # the other way round, n_on_p[2] 50 ps ahead, which leaves the fast corner's check the worst
    leading = figures(with_pair(pair_path("p_on_n_p[2]", "n_on_p[2]", 15.35, 15.30)))
    assert leading["driver_pair_skew_slow_ns"] == pytest.approx(-0.05)
    assert leading["driver_pair_skew_ns"] == pytest.approx(PAIR_FAST)
    assert leading["driver_pair_check_slack_ns"] == pytest.approx(0.04 - PAIR_FAST)


def test_pair_skew_names_the_lagging_gate():
    lines = flow_report.figures(with_pair(pair_path("p_on_n_n[5]", "n_on_n[5]", 15.30, 15.45)), ROUTE, BENCH, POWER)
    assert "worst skew within a driver at the slow corner: n_on_n[5] behind p_on_n_n[5]" in lines


# worst over the corners, in either order

def test_worst_slacks_in_either_corner_order():
    swapped = figures(swap_corners(REPORT))
    assert swapped["hold_slack_ns"] == pytest.approx(figures()["hold_slack_ns"])
    assert swapped["setup_slack_ns"] == pytest.approx(SETUP)
    assert swapped["register_hold_slack_ns"] == pytest.approx(REGISTER_HOLD)


def test_worst_skew_in_either_corner_order():
    swapped = figures(swap_corners(REPORT))
    assert swapped["output_skew_ns"] == pytest.approx(max(SKEW_SLOW, SKEW_FAST))
    assert swapped["output_skew_fast_ns"] == pytest.approx(SKEW_SLOW)


def test_worst_pair_skew_in_either_corner_order():
    swapped = figures(swap_corners(REPORT))
    assert swapped["driver_pair_skew_ns"] == pytest.approx(max(PAIR_SLOW, PAIR_FAST))
    assert swapped["driver_pair_skew_fast_ns"] == pytest.approx(PAIR_SLOW)
    assert swapped["driver_pair_check_slack_ns"] == pytest.approx(PAIR_CHECK)


def test_latest_output_in_either_order():
    first = shift(REPORT, "outputs slow fall", "n_on_p[4]", 2.0)
    second = shift(REPORT, "outputs slow fall", "n_on_p[7]", 2.0)
    assert figures(first)["output_delay_ns"] == pytest.approx(LATEST_N_ON_P4 + 2.0 - 5.0)
    assert figures(second)["output_delay_ns"] == pytest.approx(LATEST_N_ON_P7 + 2.0 - 5.0)


def test_route_violations_add_the_last_drc_count_and_antennas():
    route = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")
    route = route.replace("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n[INFO ANT-0002] Found 0 net violations.",
                          "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n[INFO ANT-0002] Found 1 net violations.")
    assert flow_report.route_violations(route) == (3, 1)
    assert figures(route=route)["route_violations"] == 4


# missing and garbled input

@pytest.mark.parametrize("name", ["clocks", "setup fast", "hold slow", "register hold fast", "outputs slow fall",
                                  "other outputs slow rise", "skew fast", "pairs slow", "pairs fast", "area",
                                  "registers"])
def test_missing_section_fails(name):
    with pytest.raises(flow_report.ReportError, match=name):
        figures(REPORT.replace(f"== {name}\n", f"== {name} left out\n"))


@pytest.mark.parametrize("name", ["activity continuous", "power standby"])
def test_missing_power_section_fails(name):
    with pytest.raises(flow_report.ReportError, match=name.split()[1]):
        figures(power=POWER.replace(f"== {name}\n", f"== {name} left out\n"))


def test_garbled_endpoint_line_fails():
    line = next(line for line in section_of(REPORT, "setup slow").splitlines() if flow_report.ENDPOINT.match(line.strip()))
    garbled = re.sub(r"(\d)\.(\d)", r"\1.O\2", line, count=1)
    with pytest.raises(flow_report.ReportError, match="unread line"):
        figures(REPORT.replace(line, garbled))


def test_slack_that_does_not_add_up_fails():
    line = next(line for line in section_of(REPORT, "outputs slow fall").splitlines()
                if flow_report.ENDPOINT.match(line.strip()))
    name, required, arrival, slack, verdict = flow_report.ENDPOINT.match(line.strip()).groups()
    wrong = f"{name} (output)  {required}  {arrival}  {float(slack) + 0.1:.4f} ({verdict})"
    with pytest.raises(flow_report.ReportError, match="does not match"):
        figures(REPORT.replace(line, wrong))


def test_empty_table_fails():
    empty = "== setup fast\nmax_delay/setup group bit_clock\n\nNo paths found.\n"
    with pytest.raises(flow_report.ReportError, match="no endpoint"):
        figures(REPORT.replace(section_of(REPORT, "setup fast"), empty))


def test_arrival_outside_the_half_period_fails():
    with pytest.raises(flow_report.ReportError, match="outside"):
        figures(shift(REPORT, "outputs slow fall", "top_reset_n", -2.0))


def test_data_check_without_its_margin_fails():
    skew = section_of(REPORT, "skew fast")
    with pytest.raises(flow_report.ReportError, match="data check hold time"):
        figures(REPORT.replace(skew, skew.replace("data check hold time", "hold")))


def test_data_check_between_the_wrong_outputs_fails():
    skew = section_of(REPORT, "skew slow")
    switch = re.search(r"[v^] (track|track_n|top_reset_n) \(out\)", skew).group(1)
    with pytest.raises(flow_report.ReportError, match="no driver and switch pair"):
        figures(REPORT.replace(skew, skew.replace(f"{switch} (out)", "valid (out)")))


@pytest.mark.parametrize("constrained, related", [
    ("p_on_n_p[2]", "n_on_p[3]"),
    ("p_on_n_p[2]", "n_on_n[2]"),
    ("p_on_n_p[2]", "p_on_n_p[2]"),
    ("track", "n_on_p[2]"),
])
def test_pair_of_gates_of_two_drivers_fails(constrained, related):
    with pytest.raises(flow_report.ReportError, match="not the two gates of one driver"):
        figures(with_pair(pair_path(constrained, related, 15.30, 15.35)))


def test_pair_slack_with_the_wrong_verdict_fails():
    path = pair_path("p_on_n_p[2]", "n_on_p[2]", 15.30, 15.35)
    with pytest.raises(flow_report.ReportError, match="verdict"):
        figures(with_pair(path.replace("(VIOLATED)", "(MET)")))


def test_pair_path_without_its_required_time_fails():
    path = pair_path("p_on_n_p[2]", "n_on_p[2]", 15.30, 15.35)
    with pytest.raises(flow_report.ReportError, match="data required time"):
        figures(with_pair(path.replace("data required time", "required")))


def test_no_data_check_path_fails():
    with pytest.raises(flow_report.ReportError, match="no data check path"):
        figures(REPORT.replace(section_of(REPORT, "skew slow"), "== skew slow\nNo paths found.\n"))


def test_garbled_register_count_fails():
    with pytest.raises(flow_report.ReportError, match="unread line"):
        figures(REPORT.replace(f"flops {FLOPS}", f"flops {FLOPS}x"))
    with pytest.raises(flow_report.ReportError, match="latches"):
        figures(REPORT.replace(f"latches {LATCHES}\n", ""))


def test_garbled_power_fails():
    total = next(line for line in section_of(POWER, "power continuous").splitlines() if line.startswith("Total"))
    fields = total.split()
    with pytest.raises(flow_report.ReportError, match="power"):
        figures(power=POWER.replace(total, total.replace(fields[4], fields[4].replace("e-0", "e-O"))))
    with pytest.raises(flow_report.ReportError, match="power"):
        figures(power=POWER.replace(total, total.replace(fields[5], "")))


def test_unannotated_pin_fails():
    activity = section_of(POWER, "activity standby")
    with pytest.raises(flow_report.ReportError, match="3 pins have no activity over the standby window"):
        figures(power=POWER.replace(activity, activity.replace("unannotated     0", "unannotated     3")))


def test_activity_without_pins_fails():
    activity = section_of(POWER, "activity continuous")
    counted = re.sub(r"vcd\s+\d+", "vcd           0", activity)
    with pytest.raises(flow_report.ReportError, match="no pin has activity"):
        figures(power=POWER.replace(activity, counted))
    with pytest.raises(flow_report.ReportError, match="no annotation counts"):
        figures(power=POWER.replace(activity, re.sub(r"vcd\s+\d+\n", "", activity)))


def test_gate_level_run_without_result_fails():
    with pytest.raises(flow_report.ReportError, match="gate-level run"):
        figures(bench=BENCH.replace("failures = 0\n", ""))


def test_gate_level_failures_are_a_figure():
    assert figures(bench=BENCH.replace("failures = 0", "failures = 7"))["gate_level_failures"] == 7


def test_command_exits_non_zero_on_a_bad_report(tmp_path):
    report = tmp_path / "report.txt"
    report.write_text(REPORT.replace("== area\n", ""))
    files = [str(CASES / name) for name in ("flow_route.log", "flow_gate_level.log", "flow_power.txt")]
    run = subprocess.run([sys.executable, "-m", "acabridge.flow_report", "figures", str(report), *files],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "area" in run.stderr
    missing = subprocess.run([sys.executable, "-m", "acabridge.flow_report", "figures", str(tmp_path / "none.txt"),
                              *files], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0
    usage = subprocess.run([sys.executable, "-m", "acabridge.flow_report", "figures", str(report)],
                           cwd=ROOT, capture_output=True, text=True)
    assert usage.returncode == 2


# activity windows

def changes(lines):
    """{identifier: transitions} after the initial values, and the last time of a cut VCD."""
    counts = {}
    last = None
    body = "".join(lines).split("$enddefinitions $end", 1)[1]
    initial = True
    for line in body.splitlines():
        line = line.strip()
        if line == "$end":
            initial = False
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            last = int(line[1:])
            continue
        name, _ = flow_report.value_change(line)
        if not initial:
            counts[name] = counts.get(name, 0) + 1
    return counts, last


# A value-change dump of three signals over 30 ns, written for the window tests. It is kept here
# rather than as a file, and written out where a test needs a path.
ACTIVITY_TEXT = """$date
	written for the window tests
$end
$timescale
	1ps
$end
$scope module logic_bench $end
$scope module logic_core $end
$var wire 1 ! clk $end
$var wire 8 " data [7:0] $end
$var wire 1 # valid $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#1000
$dumpvars
0!
b00000000 "
0#
$end
#5000
1!
#10000
0!
1#
b10110010 "
#15000
1!
#20000
0!
0#
#25000
1!
#30000
0!
"""


@pytest.fixture
def activity(tmp_path):
    path = tmp_path / "activity.vcd"
    path.write_text(ACTIVITY_TEXT)
    return path


def test_window_starts_at_zero_with_the_values_as_they_stood():
    lines = flow_report.cut_activity(ACTIVITY_TEXT.splitlines(keepends=True), 5.0, 20.0)
    text = "".join(lines)
    assert "#0\n$dumpvars\n1!\nb00000000 \"\n0#\n$end\n" in text
    counts, last = changes(lines)
    assert counts == {"!": 3, "#": 2, '"': 1}
    assert last == 15000


def test_window_at_the_end_of_the_activity():
    lines = flow_report.cut_activity(ACTIVITY_TEXT.splitlines(keepends=True), 20.0, 30.0)
    assert "$dumpvars\n0!\nb10110010 \"\n0#\n$end\n" in "".join(lines)
    counts, last = changes(lines)
    assert counts == {"!": 2}
    assert last == 10000


def test_window_in_a_nanosecond_timescale():
    text = ACTIVITY_TEXT.replace("1ps", "1ns")
    lines = flow_report.cut_activity(text.splitlines(keepends=True), 5000.0, 20000.0)
    counts, last = changes(lines)
    assert counts == {"!": 3, "#": 2, '"': 1}
    assert last == 15000


@pytest.mark.parametrize("start, end", [(5.0, 31.0), (0.5, 20.0)])
def test_window_outside_the_activity_fails(start, end):
    with pytest.raises(flow_report.ReportError, match="does not cover"):
        flow_report.cut_activity(ACTIVITY_TEXT.splitlines(keepends=True), start, end)


@pytest.mark.parametrize("old, new, message", [
    ("1#\n", "2#\n", "unread value change"),
    ("1#\n", "1$\n", "undeclared"),
    ("#15000\n", "#15x00\n", "unread time"),
    ("$timescale\n\t1ps\n$end\n", "", "timescale"),
    ("$enddefinitions $end\n", "", "end of definitions"),
])
def test_garbled_activity_fails(old, new, message):
    text = ACTIVITY_TEXT.replace(old, new, 1)
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.cut_activity(text.splitlines(keepends=True), 5.0, 20.0)


def test_windows_from_the_bench_log(tmp_path, activity):
    flow_report.write_windows(CASES / "flow_gate_level.log", activity, tmp_path)
    for name, length in (("continuous", 15000), ("standby", 10000)):
        _, last = changes((tmp_path / f"{name}.vcd").read_text().splitlines(keepends=True))
        assert last == length


def test_bench_log_without_a_window_fails(tmp_path, activity):
    log = tmp_path / "bench.log"
    log.write_text(BENCH.replace("power window standby 20.000 30.000\n", ""))
    with pytest.raises(flow_report.ReportError, match="standby"):
        flow_report.write_windows(log, activity, tmp_path / "windows")
    log.write_text(BENCH.replace("20.000 30.000", "20.000 3O.000"))
    with pytest.raises(logic_bench.BenchError):
        flow_report.write_windows(log, activity, tmp_path / "windows")
