"""Result parser and error paths of the logic bench runner."""

from pathlib import Path

import pytest

from acabridge import logic_bench
from acabridge.logic_bench import BenchError

CASES = Path(__file__).parent / "cases"

LOG = """FAIL at 220.001 ns: input set, -103.1250 mV: code 112, ideal 111
further failures are counted only
conversions = 547
gate_states = 6165
failures = 1815
logic_bench.sv:285: $finish called at 56030001 (1ps)
"""


def test_count_of_failures():
    assert logic_bench.failures(LOG) == 1815
    assert logic_bench.failures("conversions = 547\nfailures = 0\n") == 0


@pytest.mark.parametrize("log", [
    "",
    "conversions = 547\n",
    LOG.replace("failures = 1815", "failures = 18x5"),
    LOG.replace("failures = 1815", "failures = -1"),
    LOG.replace("failures = 1815", "failures ="),
    LOG.replace("failures = 1815", "failures 1815"),
    LOG + "failures = 0\n",
])
def test_missing_or_garbled_result_fails(log):
    with pytest.raises(BenchError):
        logic_bench.failures(log)


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "SOURCES", ["benches/no_such_bench.sv"])
    assert logic_bench.main([str(tmp_path)]) == 1


def test_fatal_in_simulation_fails(tmp_path, monkeypatch):
    # the model stops with $fatal when its parameters file is missing
    monkeypatch.setattr(logic_bench, "PARAMETERS", "benches/no_such_file.params")
    assert logic_bench.main([str(tmp_path)]) == 1
    assert "can't open" in (tmp_path / "logic_bench.log").read_text()


def test_simulation_without_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "SOURCES", [str(CASES / "logic_bench_silent.sv")])
    assert logic_bench.main([str(tmp_path)]) == 1
    assert "conversions = 3" in (tmp_path / "logic_bench.log").read_text()


def test_relative_run_folder(tmp_path, monkeypatch):
    # vvp runs in the run folder, so a folder given relative to the caller must still find its binary
    monkeypatch.setattr(logic_bench, "SOURCES", [str(CASES / "logic_bench_silent.sv")])
    monkeypatch.chdir(tmp_path)
    assert logic_bench.main(["run"]) == 1
    assert "conversions = 3" in (tmp_path / "run" / "logic_bench.log").read_text()


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 2


# power windows of the gate-level run

WINDOWS = """power window continuous 72463.000 92463.000
power window standby 92580.000 93580.000
failures = 0
"""


def test_windows_in_ns():
    assert logic_bench.windows(WINDOWS) == {"continuous": (72463.0, 92463.0), "standby": (92580.0, 93580.0)}
    assert logic_bench.windows("failures = 0\n") == {}


@pytest.mark.parametrize("log", [
    WINDOWS + "power window standby 1.0 2.0\n",
    WINDOWS.replace("92463.000", "92x63.000"),
    WINDOWS.replace("92463.000", "72463.000"),
    WINDOWS.replace("power window standby 92580.000 93580.000", "power window standby 93580.000"),
])
def test_garbled_window_fails(log):
    with pytest.raises(BenchError):
        logic_bench.windows(log)


def test_missing_netlist_fails(tmp_path):
    assert logic_bench.main(["--netlist", str(tmp_path / "none.v"), str(tmp_path / "run")]) == 1


def test_cell_models_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module sar_logic; endmodule\n")
    with pytest.raises(BenchError, match="PDK_ROOT"):
        logic_bench.run(tmp_path / "run", netlist=netlist)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="no cell models"):
        logic_bench.run(tmp_path / "run", netlist=netlist)
