"""Figures of the SAR logic's OpenROAD run and of its gate-level run.

    python3 -m acabridge.flow_report windows BENCH_LOG VCD FOLDER
    python3 -m acabridge.flow_report figures REPORT ROUTE_LOG BENCH_LOG POWER_REPORT

The first form cuts the gate-level run's activity into one file for each power window that the bench
printed. The second reads flow/report.tcl's and flow/power.tcl's reports, the detailed router's log
and the gate-level bench's log, and prints the figures.
"""

import re
import sys
from pathlib import Path

from acabridge import logic_bench

CORNERS = ("slow", "fast")
WINDOWS = ("continuous", "standby")

# driver gates that release at F0, and the switch gates that must close after them
RELEASING = tuple(f"{group}[{bit}]" for group in ("p_on_n_p", "n_on_p", "p_on_n_n", "n_on_n") for bit in (7, 6, 5, 4)) + (
    "term_n_on_p", "term_n_on_n")
CLOSING = ("track", "track_n", "top_reset_n")
RESULTS = tuple(f"data[{bit}]" for bit in range(8)) + ("valid", "busy")
ENABLES = ("bias_on", "compare_on")

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ENDPOINT = re.compile(rf"^(\S+) \((?:output|[\w]+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
CLOCK = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})$")


class ReportError(ValueError):
    """A report lacks a section or holds a line that can't be read."""


def sections(text):
    """{name: [lines]} of the report's sections, each opened by a line '== name'."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def section(found, name):
    if name not in found:
        raise ReportError(f"no section '{name}'")
    return found[name]


def endpoints(lines):
    """[(endpoint, required, arrival, slack)] of an OpenSTA end-format report.

    A setup table's slack is required less arrival, and a hold table's the reverse. A row under a table's
    rule that is not an endpoint is an error, and so is a section with no row.
    """
    rows = []
    setup = None
    in_table = False
    for line in lines:
        stripped = line.strip()
        if stripped.startswith(("max_delay/", "min_delay/")):
            setup = stripped.startswith("max_delay/")
            continue
        if stripped.startswith("----"):
            in_table = True
            continue
        if not stripped:
            in_table = False
            continue
        if not in_table:
            continue
        match = ENDPOINT.match(stripped)
        if not match or setup is None:
            raise ReportError(f"unread line: {stripped}")
        name, required, arrival, slack = match.groups()[:4]
        required, arrival, slack = float(required), float(arrival), float(slack)
        expected = required - arrival if setup else arrival - required
        if abs(expected - slack) > 2e-3:
            raise ReportError(f"slack does not match required and arrival: {stripped}")
        if (slack < 0) != (match.group(5) == "VIOLATED"):
            raise ReportError(f"slack and verdict disagree: {stripped}")
        rows.append((name, required, arrival, slack))
    if not rows:
        raise ReportError("no endpoint in the section")
    return rows


def clock_edges(lines, clock="clk"):
    """(period, rise, fall) of a clock in report_clock_properties."""
    for line in lines:
        match = CLOCK.match(line.strip())
        if match and match.group(1) == clock:
            period, rise, fall = (float(value) for value in match.groups()[1:])
            if not 0 <= rise < fall < rise + period:
                raise ReportError(f"clock {clock} has a waveform that can't be: {line.strip()}")
            return period, rise, fall
    raise ReportError(f"no clock {clock}")


def worst_slack(found, check):
    """Least slack over the corners, and the corner that gave it."""
    slacks = {corner: min(row[3] for row in endpoints(section(found, f"{check} {corner}"))) for corner in CORNERS}
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def output_delays(found, corner, prefix="outputs"):
    """{(output, edge): latest clock-to-output in ns} at a corner, from the clock pin's rising or falling edge."""
    _, rise, fall = clock_edges(section(found, "clocks"))
    delays = {}
    for edge, time in (("rise", rise), ("fall", fall)):
        for name, _, arrival, _ in endpoints(section(found, f"{prefix} {corner} {edge}")):
            value = arrival - time
            if not 0 <= value <= fall - rise:
                raise ReportError(f"{name} arrives {arrival} ns, outside the half period after a {edge} edge")
            delays[(name, edge)] = max(delays.get((name, edge), value), value)
    return delays


def output_delay(found, corner="slow", prefix="outputs", names=None):
    """Worst clock-to-output at a corner, from either edge, and where it is."""
    delays = output_delays(found, corner, prefix)
    if names is not None:
        delays = {key: value for key, value in delays.items() if key[0] in names}
        if not delays:
            raise ReportError(f"no path to any of {', '.join(names)}")
    (name, edge), value = max(delays.items(), key=lambda item: item[1])
    return value, f"{name} after the {edge} edge"


def data_check(lines):
    """(skew, constrained, related, slack) of the one data check path in an OpenSTA full-format report.

    The path's arrival is the constrained output's early arrival, and its required time is the related
    output's late arrival, shared clock path credited, plus the check's hold margin. The skew is the
    related output's lag.
    """
    ports = []
    times = {}
    for line in lines:
        stripped = line.strip()
        port = re.fullmatch(rf"{NUMBER}\s+{NUMBER}\s+[v^]\s+(\S+) \(out\)", stripped)
        if port:
            ports.append(port.group(1))
        for label in ("data arrival time", "data check hold time", "data required time"):
            if stripped.endswith(label) and label not in times:
                numbers = stripped[:-len(label)].split()
                try:
                    times[label] = [float(number) for number in numbers]
                except ValueError:
                    raise ReportError(f"unread line: {stripped}") from None
        slack = re.fullmatch(rf"({NUMBER})\s+slack \((MET|VIOLATED)\)", stripped)
        if slack:
            times["slack"] = [float(slack.group(1))]
            if (times["slack"][0] < 0) != (slack.group(2) == "VIOLATED"):
                raise ReportError(f"slack and verdict disagree: {stripped}")
    missing = [label for label in ("data arrival time", "data check hold time", "data required time", "slack")
               if label not in times]
    if missing:
        raise ReportError(f"no data check path, or it lacks {', '.join(missing)}")
    if len(ports) != 2:
        raise ReportError(f"a data check path between two outputs, not {ports}")
    try:
        [arrival] = times["data arrival time"]
        [required] = times["data required time"]
    except ValueError:
        raise ReportError("unread arrival or required time of the data check") from None
    margin = times["data check hold time"][0]
    [slack] = times["slack"]
    if abs(arrival - required - slack) > 2e-3:
        raise ReportError("slack does not match required and arrival of the data check")
    constrained, related = ports
    return required - margin - arrival, constrained, related, slack


def check_skew(lines):
    """(skew, driver, switch, slack) of the break-before-make data check in a full-format report.

    The skew is the driver gate's lag behind the switch gate.
    """
    skew, switch, driver, slack = data_check(lines)
    if switch not in CLOSING or driver not in RELEASING:
        raise ReportError(f"data check from {driver} to {switch}, which is no driver and switch pair")
    return skew, driver, switch, slack


def driver_of(gate):
    """(side, bit) of the driver that a gate port belongs to, or None."""
    match = re.fullmatch(r"(?:p_on_n|n_on)_([pn])\[([0-7])\]", gate)
    return (match.group(1), int(match.group(2))) if match else None


def pair_skew(lines):
    """(skew, lagging gate, leading gate, slack) of the data check between the two gates of one driver."""
    skew, leading, lagging, slack = data_check(lines)
    if driver_of(leading) is None or leading == lagging or driver_of(leading) != driver_of(lagging):
        raise ReportError(f"data check from {lagging} to {leading}, which are not the two gates of one driver")
    return skew, lagging, leading, slack


def output_skew(found):
    """Worst lag of a releasing driver gate behind a closing switch gate at one edge, over the corners.

    Returns {corner: (skew in ns, driver, switch, slack of the check)} and the worst corner.
    """
    skews = {corner: check_skew(section(found, f"skew {corner}")) for corner in CORNERS}
    return skews, max(skews, key=lambda corner: skews[corner][0])


def driver_pairs(found):
    """Worst skew between the two gates of one driver, over the corners.

    Returns {corner: (skew in ns, lagging gate, leading gate, slack of the check)} and the worst corner.
    """
    skews = {corner: pair_skew(section(found, f"pairs {corner}")) for corner in CORNERS}
    return skews, max(skews, key=lambda corner: skews[corner][0])


def area(found):
    text = " ".join(section(found, "area"))
    match = re.search(rf"Design area ({NUMBER}) um\^2", text)
    if not match:
        raise ReportError("no design area")
    return float(match.group(1))


def registers(found):
    """{'flops': n, 'latches': n, 'clock gates': n} of the routed netlist."""
    counts = {}
    for line in section(found, "registers"):
        match = re.fullmatch(r"(flops|latches|clock gates) (\d+)", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
        elif line.strip():
            raise ReportError(f"unread line: {line.strip()}")
    missing = [name for name in ("flops", "latches", "clock gates") if name not in counts]
    if missing:
        raise ReportError(f"no count of {', '.join(missing)}")
    return counts


def power_uw(found, window):
    """Total power in uW of report_power over a window."""
    for line in section(found, f"power {window}"):
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) != 6 or not re.fullmatch(rf"{NUMBER}%?", fields[5]):
                raise ReportError(f"unread power line: {line.strip()}")
            try:
                return float(fields[4]) * 1e6
            except ValueError:
                raise ReportError(f"unread power line: {line.strip()}") from None
    raise ReportError(f"no total power over the {window} window")


def annotated_pins(found, window):
    """Pins that the activity of a window annotates. An unannotated pin is an error."""
    counts = {}
    for line in section(found, f"activity {window}"):
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("vcd", "unannotated"):
            if fields[0] in counts or not fields[1].isdigit():
                raise ReportError(f"unread activity line: {line.strip()}")
            counts[fields[0]] = int(fields[1])
    if "vcd" not in counts or "unannotated" not in counts:
        raise ReportError(f"no annotation counts over the {window} window")
    if counts["unannotated"]:
        raise ReportError(f"{counts['unannotated']} pins have no activity over the {window} window")
    if not counts["vcd"]:
        raise ReportError(f"no pin has activity over the {window} window")
    return counts["vcd"]


def route_violations(log):
    """(DRC violations left by detailed routing, antenna violations of the last check after it)."""
    routing, done, after = log.partition("Complete detail routing")
    if not done:
        raise ReportError("detailed routing did not complete")
    drc = re.findall(r"Number of violations = (\d+)\.", routing)
    antenna = re.findall(r"Found (\d+) net violations\.", after)
    if not drc:
        raise ReportError("no violation count from the detailed router")
    if not antenna:
        raise ReportError("no antenna check after detailed routing")
    return int(drc[-1]), int(antenna[-1])


# Activity windows

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def timescale(header):
    """Seconds in one time unit of a VCD header."""
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not match:
        raise ReportError("no timescale in the activity file")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def value_change(line):
    """(identifier, value) of one VCD value change."""
    if line[0] in "br":
        fields = line.split()
        if len(fields) != 2:
            raise ReportError(f"unread value change: {line}")
        return fields[1], fields[0]
    if line[0] in "01xXzZ" and len(line) > 1:
        return line[1:], line[0]
    raise ReportError(f"unread value change: {line}")


def cut_activity(lines, start_ns, end_ns):
    """The lines of a VCD for one window, which starts at time 0 with every value as it stood.

    Changes at the window's start are taken as its initial values. The file ends with the window's
    length, so that a reader takes the whole window as the activity's span.
    """
    lines = iter(lines)
    header = []
    for line in lines:
        header.append(line)
        if "$enddefinitions" in line:
            break
    else:
        raise ReportError("the activity file has no end of definitions")
    text = "".join(header)
    unit = timescale(text)
    declared = set(re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s", text))
    start = round(start_ns * 1e-9 / unit)
    end = round(end_ns * 1e-9 / unit)

    values = {}
    out = list(header)
    first = now = None
    opened = False
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("$"):
            continue
        if stripped[0] == "#":
            try:
                now = int(stripped[1:])
            except ValueError:
                raise ReportError(f"unread time: {stripped}") from None
            first = now if first is None else first
            if now > end:
                break
            if now > start and not opened:
                out += ["#0\n", "$dumpvars\n"]
                out += [f"{value} {name}\n" if value[0] in "br" else f"{value}{name}\n"
                        for name, value in values.items()]
                out.append("$end\n")
                opened = True
            if opened:
                out.append(f"#{now - start}\n")
            continue
        name, value = value_change(stripped)
        if name not in declared:
            raise ReportError(f"value change of an undeclared signal: {stripped}")
        values[name] = value
        if opened:
            out.append(f"{stripped}\n")
    if now is None or first > start or now < end or not opened:
        raise ReportError(f"the activity does not cover {start_ns} to {end_ns} ns")
    if len(values) != len(declared):
        raise ReportError("the activity leaves some signals without a value")
    out.append(f"#{end - start}\n")
    return out


def write_windows(bench_log, vcd, folder):
    """One VCD for each power window of the gate-level run, in folder."""
    windows = logic_bench.windows(Path(bench_log).read_text())
    missing = [name for name in WINDOWS if name not in windows]
    if missing:
        raise ReportError(f"the gate-level run printed no {' or '.join(missing)} window")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in WINDOWS:
        with open(vcd) as source:
            (folder / f"{name}.vcd").write_text("".join(cut_activity(source, *windows[name])))


# Figures

def figures(report, log, bench_log, power):
    found = sections(report)
    setup, setup_corner = worst_slack(found, "setup")
    hold, hold_corner = worst_slack(found, "hold")
    register_hold, register_corner = worst_slack(found, "register hold")
    delay, delay_output = output_delay(found)
    fast_delay, _ = output_delay(found, "fast")
    result_delay, _ = output_delay(found, prefix="other outputs", names=RESULTS)
    enable_delay, _ = output_delay(found, prefix="other outputs", names=ENABLES)
    skews, skew_corner = output_skew(found)
    skew, driver, switch, _ = skews[skew_corner]
    skew_slack = min(check[3] for check in skews.values())
    pairs, pair_corner = driver_pairs(found)
    pair, lagging, leading, _ = pairs[pair_corner]
    pair_slack = min(check[3] for check in pairs.values())
    drc, antenna = route_violations(log)
    counts = registers(found)

    powers = sections(power)
    pins = {window: annotated_pins(powers, window) for window in WINDOWS}
    try:
        failures = logic_bench.failures(bench_log)
    except logic_bench.BenchError as error:
        raise ReportError(f"gate-level run: {error}") from None
    return [
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"driver_skew_check_slack_ns = {skew_slack:.4f}",
        f"register_hold_slack_ns = {register_hold:.4f}",
        f"route_violations = {drc + antenna}",
        f"route_drc_violations = {drc}",
        f"route_antenna_violations = {antenna}",
        f"logic_area_um2 = {area(found):.1f}",
        f"logic_flops = {counts['flops']}",
        f"logic_latches = {counts['latches']}",
        f"logic_clock_gates = {counts['clock gates']}",
        f"output_delay_ns = {delay:.4f}",
        f"output_delay_fast_ns = {fast_delay:.4f}",
        f"result_output_delay_ns = {result_delay:.4f}",
        f"enable_output_delay_ns = {enable_delay:.4f}",
        f"output_skew_ns = {skew:.4f}",
        *(f"output_skew_{corner}_ns = {skews[corner][0]:.4f}" for corner in CORNERS),
        f"driver_pair_skew_ns = {pair:.4f}",
        *(f"driver_pair_skew_{corner}_ns = {pairs[corner][0]:.4f}" for corner in CORNERS),
        f"driver_pair_check_slack_ns = {pair_slack:.4f}",
        f"logic_power_continuous_uw = {power_uw(powers, 'continuous'):.2f}",
        f"logic_power_standby_uw = {power_uw(powers, 'standby'):.2f}",
        f"gate_level_failures = {failures}",
        f"worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner} corner, "
        f"worst register-to-register hold slack at the {register_corner} corner",
        f"latest switch gate at the slow corner: {delay_output}",
        f"worst skew at the {skew_corner} corner: {driver} behind {switch}",
        f"worst skew within a driver at the {pair_corner} corner: {lagging} behind {leading}",
        "power at the typical Liberty corner (1.2 V, 25 C) from the routed netlist's gate-level activity, "
        + ", ".join(f"{pins[window]} pins annotated over the {window} window" for window in WINDOWS),
    ]


def main(argv):
    usage = ("usage: python3 -m acabridge.flow_report windows BENCH_LOG VCD FOLDER\n"
             "       python3 -m acabridge.flow_report figures REPORT ROUTE_LOG BENCH_LOG POWER_REPORT")
    if not argv or argv[0] not in ("windows", "figures") or len(argv) != {"windows": 4, "figures": 5}[argv[0]]:
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[0] == "windows":
            write_windows(*argv[1:])
        else:
            report, log, bench_log, power = (Path(name).read_text() for name in argv[1:])
            print("\n".join(figures(report, log, bench_log, power)))
    except (OSError, ReportError, logic_bench.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
