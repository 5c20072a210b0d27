"""SAR logic run alone in ngspice through d_cosim."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "logic_cosim.sp"
LIBRARY = ROOT / "build" / "cosim" / "sar_logic_cosim.so"
LIBRARY_IN_DECK = "$ROOT/build/cosim/sar_logic_cosim.so"
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "rtl" / "sar_logic_cosim.sv"]

VDD = 1.2
THRESHOLD = VDD / 2
LSB_PRESET = 0b1000

# The count that the start-up needs, in falling edges, and the falling edges from a start registered
# in standby to the sampling instant and to the data
STARTUP_EDGES = 70
WAKE_EDGES = 4
RESULT_EDGES = 13

# longest delay from a clock or reset edge to an output crossing
LATENCY = 0.5e-9

# shortest interval that counts as a state
OVERLAP = 1e-12

# d_cosim holds every output at 0 until the library has taken its first step,
# which is about 0.15 ns into the run, so the checks start after that.
START = 0.5e-9

# two conversions with start held high, a third in which start is dropped, and one from standby
CODES = [0b10110010, 0b01001101, 0b11111110, 0b10100101]

SIDES = ("p", "n")
BITS = range(8)
DRIVERS = [(f"p_on_n_{side}{bit}", f"n_on_{side}{bit}") for side in SIDES for bit in BITS]
TERMINATIONS = [(f"term_p_on_n_{side}", f"term_n_on_{side}") for side in SIDES]
MSB_DRIVERS = [pair for pair in DRIVERS if int(pair[0][-1]) >= 4]
LSB_DRIVERS = [pair for pair in DRIVERS if int(pair[0][-1]) < 4]
DATA = [f"data{bit}" for bit in BITS]
MODE_OUTPUTS = ["bias_on", "compare_on", "busy"]
OUTPUTS = (MODE_OUTPUTS + [gate for pair in DRIVERS + TERMINATIONS for gate in pair]
           + ["track", "track_n", "top_reset_n", "valid"] + DATA)

# Edges at which each kind of output may change, apart from an asynchronous reset. A mode edge is
# one at which the logic counts, stands by or waits for the sampling instant.
KINDS = {
    "MSB drivers": ([gate for pair in MSB_DRIVERS for gate in pair], {"F0", "F2", "F3", "F4", "F5", "F6"}),
    "LSB drivers": ([gate for pair in LSB_DRIVERS for gate in pair], {"F0", "F2", "F6", "F7", "F8", "F9"}),
    "termination drivers": ([gate for pair in TERMINATIONS for gate in pair], {"F0", "F2"}),
    "track": (["track", "track_n"], {"F0", "R2"}),
    "top_reset_n": (["top_reset_n"], {"F0", "F1"}),
    "valid": (["valid"], {"F0", "F1", "F mode"}),
    "data": (DATA, {"F0"}),
    "compare_on": (["compare_on"], {"F0", "F1"}),
    "busy": (["busy", "bias_on"], {"F0", "R mode"}),
}

RESET_STATE = {
    **{f"p_on_n_p{bit}": (0b11110111 >> bit) & 1 for bit in BITS},
    **{f"n_on_p{bit}": (0b00000111 >> bit) & 1 for bit in BITS},
    **{f"p_on_n_n{bit}": (0b11111000 >> bit) & 1 for bit in BITS},
    **{f"n_on_n{bit}": (0b00001000 >> bit) & 1 for bit in BITS},
    "term_p_on_n_p": 1, "term_n_on_p": 0, "term_p_on_n_n": 1, "term_n_on_n": 0,
    "track": 1, "track_n": 0, "top_reset_n": 0, "valid": 0,
    "bias_on": 1, "compare_on": 0, "busy": 1,
    **{name: 0 for name in DATA},
}


class Waves:
    def __init__(self, path):
        lines = path.read_text().splitlines() if path.is_file() else []
        if len(lines) < 1000:
            pytest.fail(f"{path.name} is missing or holds {len(lines)} lines")
        names = lines[0].split()
        missing = [name for name in ["time", "clk", "rst_n", "start", "comp"] + OUTPUTS if name not in names]
        if missing:
            pytest.fail(f"{path.name} lacks {', '.join(missing)}")
        try:
            table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
        except ValueError as error:
            pytest.fail(f"{path.name} cannot be parsed: {error}")
        if table.ndim != 2 or table.shape[1] != len(names):
            pytest.fail(f"{path.name} does not hold {len(names)} columns on every row")
        self.time = table[:, 0]
        self.columns = {name: table[:, index] for index, name in enumerate(names)}
        if self.time[-1] < 1240e-9:
            pytest.fail(f"{path.name} stops at {self.time[-1] * 1e9:.1f} ns")

    def crossings(self, name):
        """Times at which one waveform crosses half the supply, and their directions."""
        values = self.columns[name]
        above = values > THRESHOLD
        index = np.nonzero(above[1:] != above[:-1])[0]
        t0, t1 = self.time[index], self.time[index + 1]
        v0, v1 = values[index], values[index + 1]
        return t0 + (THRESHOLD - v0) * (t1 - t0) / (v1 - v0), np.where(above[index + 1], 1, -1)

    def level(self, name, times):
        return (np.interp(times, self.time, self.columns[name]) > THRESHOLD).astype(int)

    def between_crossings(self, names, begin=START, end=None):
        """One time inside every interval in which none of the waveforms crosses."""
        end = self.time[-1] if end is None else end
        edges = np.concatenate([[begin, end]] + [self.crossings(name)[0] for name in names])
        edges = np.unique(edges[(edges >= begin) & (edges <= end)])
        keep = np.diff(edges) > OVERLAP
        return ((edges[1:] + edges[:-1]) / 2)[keep]


class Expected:
    """The logic's mode and phase, from the edges of clk and rst_n and the levels of start and comp."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.mode, self.edges, self.phase = "startup", 0, 0
        self.start_q, self.sampled, self.valid = 0, False, 0
        self.code, self.data = 0, 0

    def begin_conversion(self):
        self.mode, self.phase = "convert", 1

    def falling(self, comp):
        """Moves at a falling edge, and the edge's name."""
        self.valid, self.sampled = 0, False
        if self.mode == "startup":
            self.edges += 1
            if self.edges > STARTUP_EDGES:
                if self.start_q:
                    self.begin_conversion()
                    return "F1"
                self.mode = "standby"
            return "F mode"
        if self.mode == "standby":
            if self.start_q:
                self.mode, self.edges = "wake", 1
            return "F mode"
        if self.mode == "wake":
            self.edges += 1
            if self.edges == WAKE_EDGES:
                self.begin_conversion()
                return "F1"
            return "F mode"
        self.phase = (self.phase + 1) % 10
        if self.phase == 2:
            self.code = 0b1000_0000
        elif self.phase >= 3:
            bit = 10 - self.phase
            self.code = (self.code & ~(1 << bit)) | (comp << bit) | (1 << (bit - 1))
        elif self.phase == 0:
            self.data = (self.code & ~1) | comp
            self.valid = 1
            if not self.start_q:
                self.mode = "standby"
        return f"F{self.phase}"

    def rising(self, start):
        self.start_q = start
        if self.mode != "convert":
            return "R mode"
        self.sampled = self.phase == 1
        return f"R{(self.phase + 1) % 10}"

    def outputs(self):
        """Gate levels after the last edge."""
        converting = self.mode == "convert"
        tracking = not converting or self.phase in (0, 1)
        levels = {}
        for bit in BITS:
            for side in SIDES:
                level = (self.code >> bit) & 1
                if tracking:
                    level = (LSB_PRESET >> bit) & 1 if bit < 4 else None
                if side == "n" and level is not None:
                    level = 1 - level
                # a driver bit at 1 sits on vrefp (both gates low), at 0 on vrefn (both high)
                p_on_n, n_on = (1, 0) if level is None else (1 - level, 1 - level)
                levels[f"p_on_n_{side}{bit}"] = p_on_n
                levels[f"n_on_{side}{bit}"] = n_on
        for side in SIDES:
            levels[f"term_p_on_n_{side}"] = 1
            levels[f"term_n_on_{side}"] = 0 if tracking else 1
        track = tracking and not self.sampled
        levels.update(track=int(track), track_n=int(not track), top_reset_n=int(converting and self.phase != 0),
                      valid=self.valid, compare_on=int(converting))
        busy = int(bool(self.start_q) or self.mode != "standby")
        levels.update(busy=busy, bias_on=busy)
        levels.update({f"data{bit}": (self.data >> bit) & 1 for bit in BITS})
        return levels


def sequence(waves):
    """Edges of clk and rst_n with their names and the levels expected after each, and the data words."""
    events = []
    for name, kinds in (("clk", {1: "rise", -1: "fall"}), ("rst_n", {1: "release", -1: "reset"})):
        times, directions = waves.crossings(name)
        events += [(time, kinds[direction]) for time, direction in zip(times, directions)]
    events.sort()

    expected = Expected()
    held = True
    words = []
    steps = []
    for time, kind in events:
        if kind == "reset":
            expected.reset()
            held, label = True, "reset"
        elif kind == "release":
            held, label = False, "release"
        elif held:
            label = "held"
        elif kind == "rise":
            label = expected.rising(int(waves.level("start", time)))
        else:
            label = expected.falling(int(waves.level("comp", time)))
            if expected.valid:
                words.append(expected.data)
        steps.append((time, label, expected.outputs()))
    return steps, words


def cause(steps, time):
    """Name of the last edge in the LATENCY before a crossing, or None."""
    causes = [label for edge, label, _ in steps if time - LATENCY <= edge < time]
    return causes[-1] if causes else None


def simulate(folder, library):
    """Run the deck in folder against the library given by absolute path, as sign-off does."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if not library.is_file():
        pytest.fail(f"{library} is missing, build it with make cosim")
    stale = [source.name for source in SOURCES if source.stat().st_mtime > library.stat().st_mtime]
    if stale:
        pytest.fail(f"{library} is older than {', '.join(stale)}, rebuild it with make cosim")
    if " " in str(library):
        pytest.fail(f"d_cosim cuts the library path at its first space: {library}")

    deck = DECK.read_text()
    if LIBRARY_IN_DECK not in deck:
        pytest.fail(f"{DECK.name} does not load {LIBRARY_IN_DECK}")
    (folder / "deck.sp").write_text(deck.replace(LIBRARY_IN_DECK, str(library)))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = os.environ | {"HOME": str(folder), "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)

    # ngspice carries on with every output at 0 when d_cosim cannot load the library
    # or the port counts disagree, and it still exits with 0.
    markers = ("cannot open", "failed to load", "mismatched", "no entry function")
    problems = [line.strip() for line in log.splitlines()
                if line.lower().startswith(("error", "fatal")) or any(marker in line.lower() for marker in markers)]
    if done.returncode or problems:
        pytest.fail(f"ngspice failed (exit {done.returncode}): {'; '.join(problems[:3])}")
    return Waves(folder / "logic_cosim.txt")


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("logic_cosim"), LIBRARY)


@pytest.fixture(scope="module")
def steps(waves):
    return sequence(waves)


def falling_edges(waves, after):
    times, directions = waves.crossings("clk")
    falling = times[directions == -1]
    return falling[falling > after]


def first_crossing(waves, name, after, direction):
    times, directions = waves.crossings(name)
    times = times[(directions == direction) & (times > after)]
    return times[0] if len(times) else None


def test_data_words(waves, steps):
    _, words = steps
    assert words == CODES, f"the sequence gives {[f'{word:08b}' for word in words]}"

    times, directions = waves.crossings("valid")
    starts = times[directions == 1]
    ends = times[directions == -1]
    ends = ends[ends > starts[0]] if len(starts) else ends
    assert len(starts) == len(CODES) and len(ends) == len(CODES), f"valid rose {len(starts)} times"
    for start, end, code in zip(starts, ends, CODES):
        assert 9.9e-9 < end - start < 10.1e-9, f"valid at {start * 1e9:.2f} ns lasts {(end - start) * 1e9:.2f} ns"
        middle = (start + end) / 2
        word = sum(int(waves.level(name, middle)) << bit for bit, name in enumerate(DATA))
        assert word == code, f"data at {middle * 1e9:.1f} ns is {word:08b}, expected {code:08b}"


def test_start_up_count(waves):
    # start is high from the first edge on, and the first sampling instant is the falling edge after the count
    release = first_crossing(waves, "rst_n", START, 1)
    edges = falling_edges(waves, release)
    sampling = first_crossing(waves, "top_reset_n", release, 1)
    assert sampling is not None, "top_reset_n never rises after the reset"
    assert 0 < sampling - edges[STARTUP_EDGES] < LATENCY, \
        f"top_reset_n rises {(sampling - release) * 1e9:.2f} ns after the release, not at falling edge {STARTUP_EDGES + 1}"
    during = np.linspace(release + LATENCY, edges[STARTUP_EDGES], 200)
    for name, level in (("valid", 0), ("busy", 1), ("bias_on", 1), ("compare_on", 0), ("track", 1)):
        wrong = waves.level(name, during) != level
        assert not wrong.any(), f"{name} is {1 - level} at {during[wrong][0] * 1e9:.2f} ns in the count"


def test_standby_and_a_start_from_it(waves):
    # start falls in the third conversion, which ends in standby; one start from standby converts once
    times, directions = waves.crossings("valid")
    third = times[directions == 1][2]
    standby = np.linspace(third + 10e-9 + LATENCY, third + 30e-9, 50)
    for name in ("busy", "bias_on", "compare_on", "top_reset_n"):
        assert not waves.level(name, standby).any(), f"{name} is high in standby"
    assert waves.level("track", standby).all(), "the TGs are open in standby"

    clock, sense = waves.crossings("clk")
    raised = first_crossing(waves, "start", third, 1)
    registered = clock[(sense == 1) & (clock > raised)][0]
    busy = first_crossing(waves, "busy", third, 1)
    assert 0 < busy - registered < LATENCY, "busy does not rise at the rising edge that registers start"
    assert 0 < first_crossing(waves, "bias_on", third, 1) - registered < LATENCY
    edges = falling_edges(waves, registered)
    sampling = first_crossing(waves, "top_reset_n", registered, 1)
    assert 0 < sampling - edges[WAKE_EDGES - 1] < LATENCY, "the sampling instant is not the fourth falling edge"
    result = first_crossing(waves, "valid", registered, 1)
    assert 0 < result - edges[RESULT_EDGES - 1] < LATENCY, "the data do not come at the thirteenth falling edge"
    assert 0 < first_crossing(waves, "busy", registered, -1) - edges[RESULT_EDGES - 1] < LATENCY, \
        "busy does not fall with the data"


def test_edges_by_kind(waves, steps):
    edges, _ = steps
    for kind, (names, expected) in KINDS.items():
        seen = set()
        for name in names:
            times, _ = waves.crossings(name)
            labels = [cause(edges, time) for time in times[times > START]]
            unexplained = [f"{time * 1e9:.2f} ns" for time, label in zip(times[times > START], labels) if label is None]
            assert not unexplained, f"{name} changes with no edge before it at {', '.join(unexplained)}"
            seen |= set(labels) - {"reset"}
        assert seen <= expected, f"{kind} change at {sorted(seen - expected)}, allowed {sorted(expected)}"


def test_driver_bits_change_at_their_own_edges(waves, steps):
    edges, _ = steps
    for pair in DRIVERS:
        bit = int(pair[0][-1])
        allowed = {"F0", "F2", f"F{(10 - bit) % 10}", "reset"} | ({f"F{9 - bit}"} if bit < 7 else set())
        for name in pair:
            times, _ = waves.crossings(name)
            labels = {cause(edges, time) for time in times[times > START]}
            assert labels <= allowed, f"{name} changes at {sorted(labels - allowed)}"


def test_follows_sequence(waves, steps):
    edges, _ = steps
    for index, (time, label, expected) in enumerate(edges):
        following = edges[index + 1][0] if index + 1 < len(edges) else waves.time[-1]
        if following - time < 2 * LATENCY:
            continue
        moment = (time + following) / 2
        wrong = [name for name in OUTPUTS if waves.level(name, moment) != expected[name]]
        assert not wrong, f"after {label} at {time * 1e9:.2f} ns: {', '.join(wrong)} wrong"

    # one crossing for every change the sequence asks for, and none elsewhere
    for name in OUTPUTS:
        times, _ = waves.crossings(name)
        times = times[times > START]
        wanted = [time for (time, _, after), (_, _, before) in zip(edges[1:], edges) if after[name] != before[name]]
        wanted = [time for time in wanted if time > START]
        assert len(times) == len(wanted), f"{name} crosses {len(times)} times, the sequence changes it {len(wanted)} times"
        delays = np.array(times) - np.array(wanted)
        assert np.all((delays > 0) & (delays < LATENCY)), f"{name} lags its edges by {delays.max() * 1e9:.2f} ns"


def test_no_driver_shorts(waves):
    for p_on_n, n_on in DRIVERS + TERMINATIONS:
        moments = np.sort(np.concatenate([waves.between_crossings([p_on_n, n_on]), waves.time[waves.time > START]]))
        short = (waves.level(p_on_n, moments) == 0) & (waves.level(n_on, moments) == 1)
        assert not short.any(), f"{p_on_n} low with {n_on} high at {moments[short][0] * 1e9:.2f} ns"


def test_released_while_sampling(waves):
    # The logic moves the drivers and the switches at the same edge and the gate
    # buffers add the break-before-make gap, so only overlaps over 1 ps count.
    pairs = MSB_DRIVERS + TERMINATIONS
    names = ["track", "top_reset_n"] + [gate for pair in pairs for gate in pair]
    moments = waves.between_crossings(names)
    sampling = (waves.level("track", moments) == 1) | (waves.level("top_reset_n", moments) == 0)
    assert sampling.any()
    for p_on_n, n_on in pairs:
        driven = (waves.level(p_on_n, moments) == 0) | (waves.level(n_on, moments) == 1)
        both = sampling & driven
        assert not both.any(), f"{p_on_n}/{n_on} drive while sampling at {moments[both][0] * 1e9:.2f} ns"


def test_reset_state(waves):
    release = first_crossing(waves, "rst_n", START, 1)
    assert release is not None, "rst_n is never released"
    moments = np.sort(np.concatenate([waves.between_crossings(OUTPUTS, START, release),
                                      waves.time[(waves.time > START) & (waves.time < release)]]))
    for name, level in RESET_STATE.items():
        wrong = waves.level(name, moments) != level
        assert not wrong.any(), f"{name} is {1 - level} at {moments[wrong][0] * 1e9:.2f} ns while rst_n is low"


def test_library_path_keeps_case(tmp_path):
    # A clone may sit in a folder with capitals, and ngspice lowercases most of a deck.
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing, build it with make cosim")
    library = tmp_path / "Cosim" / "SarLogic.so"
    library.parent.mkdir()
    shutil.copy2(LIBRARY, library)
    deck = tmp_path / "Run"
    deck.mkdir()
    _, words = sequence(simulate(deck, library))
    assert words == CODES
