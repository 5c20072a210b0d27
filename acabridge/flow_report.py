"""Figures of the SAR logic's OpenROAD run, from flow/report.tcl's report and the detailed router's log.

    python3 -m acabridge.flow_report REPORT ROUTE_LOG
"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# driver gates that release at F0, and the switch gates that must close after them
RELEASING = tuple(f"{group}[{bit}]" for group in ("p_on_n_p", "n_on_p", "p_on_n_n", "n_on_n") for bit in (7, 6, 5, 4)) + (
    "term_n_on_p", "term_n_on_n")
CLOSING = ("track", "track_n", "top_reset_n")

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ENDPOINT = re.compile(rf"^(\S+) \((?:output|[\w]+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
CLOCK = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})$")


class ReportError(ValueError):
    """The report lacks a section or holds a line that can't be read."""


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
        name, required, arrival, slack, verdict = match.groups()
        required, arrival, slack = float(required), float(arrival), float(slack)
        expected = required - arrival if setup else arrival - required
        if abs(expected - slack) > 2e-3:
            raise ReportError(f"slack does not match required and arrival: {stripped}")
        if (slack < 0) != (verdict == "VIOLATED"):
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


def output_delays(found, corner):
    """{(output, edge): latest clock-to-output in ns} at a corner, from the clock pin's rising or falling edge."""
    _, rise, fall = clock_edges(section(found, "clocks"))
    delays = {}
    for edge, time in (("rise", rise), ("fall", fall)):
        for name, _, arrival, _ in endpoints(section(found, f"outputs {corner} {edge}")):
            value = arrival - time
            if not 0 <= value <= fall - rise:
                raise ReportError(f"{name} arrives {arrival} ns, outside the half period after a {edge} edge")
            delays[(name, edge)] = max(delays.get((name, edge), value), value)
    return delays


def output_delay(found, corner="slow"):
    """Worst clock-to-output at a corner, from either edge, and where it is."""
    (name, edge), value = max(output_delays(found, corner).items(), key=lambda item: item[1])
    return value, f"{name} after the {edge} edge"


def check_skew(lines):
    """(skew, driver, switch) of the one data check path in an OpenSTA full-format report.

    The path's arrival is the switch gate's early arrival, and its required time is the driver gate's late
    arrival, shared clock path credited, plus the check's hold margin. The skew is the driver's lag.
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
    missing = [label for label in ("data arrival time", "data check hold time", "data required time", "slack")
               if label not in times]
    if missing:
        raise ReportError(f"no data check path, or it lacks {', '.join(missing)}")
    if len(ports) != 2:
        raise ReportError(f"a data check path between two outputs, not {ports}")
    switch, driver = ports
    if switch not in CLOSING or driver not in RELEASING:
        raise ReportError(f"data check from {driver} to {switch}, which is no driver and switch pair")
    [arrival] = times["data arrival time"]
    margin = times["data check hold time"][0]
    [required] = times["data required time"]
    if abs(arrival - required - times["slack"][0]) > 2e-3:
        raise ReportError("slack does not match required and arrival of the data check")
    return required - margin - arrival, driver, switch


def output_skew(found):
    """Worst lag of a releasing driver gate behind a closing switch gate at one edge, over the corners.

    Returns {corner: (skew in ns, driver, switch)} and the worst corner.
    """
    skews = {corner: check_skew(section(found, f"skew {corner}")) for corner in CORNERS}
    return skews, max(skews, key=lambda corner: skews[corner][0])


def area(found):
    text = " ".join(section(found, "area"))
    match = re.search(rf"Design area ({NUMBER}) um\^2", text)
    if not match:
        raise ReportError("no design area")
    return float(match.group(1))


def power_uw(found, corner="typical"):
    for line in section(found, f"power {corner}"):
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) != 6 or not re.fullmatch(rf"{NUMBER}%?", fields[5]):
                raise ReportError(f"unread power line: {line.strip()}")
            try:
                return float(fields[4]) * 1e6
            except ValueError:
                raise ReportError(f"unread power line: {line.strip()}") from None
    raise ReportError(f"no total power at {corner}")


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


def figures(report, log):
    found = sections(report)
    setup, setup_corner = worst_slack(found, "setup")
    hold, hold_corner = worst_slack(found, "hold")
    delay, delay_output = output_delay(found)
    fast_delay, _ = output_delay(found, "fast")
    skews, skew_corner = output_skew(found)
    skew, driver, switch = skews[skew_corner]
    drc, antenna = route_violations(log)
    return [
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"route_violations = {drc + antenna}",
        f"route_drc_violations = {drc}",
        f"route_antenna_violations = {antenna}",
        f"logic_area_um2 = {area(found):.1f}",
        f"logic_power_uw = {power_uw(found):.2f}",
        f"output_delay_ns = {delay:.4f}",
        f"output_delay_fast_ns = {fast_delay:.4f}",
        f"output_skew_ns = {skew:.4f}",
        *(f"output_skew_{corner}_ns = {skews[corner][0]:.4f}" for corner in CORNERS),
        f"worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner} corner",
        "power at the typical Liberty corner (1.2 V, 25 C), comp moving in half the clock periods",
        f"latest output at the slow corner: {delay_output}",
        f"worst skew at the {skew_corner} corner: {driver} behind {switch}",
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m acabridge.flow_report REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        report, log = (Path(name).read_text() for name in argv)
        print("\n".join(figures(report, log)))
    except (OSError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
