# ------------------------------------------------------------------
# test_icarus.py  --  figures of the controller's Icarus runs
# ------------------------------------------------------------------
import pytest

from nowsem_meas import icarus
from nowsem_meas.icarus import IcarusError

NAMES   = ("latency_min_cycles", "latency_max_cycles", "index_errors", "failures")
CLOSING = "capture bench finished"

KNOWN = """mode 01: delay 170.000 ns from the excursion's start
FAIL at 3300.0 ns: CLR released 3300.0 ns after a CONTROL write, not 32 cycles
latency_min_cycles = 1
latency_max_cycles = 3
index_errors = 2
failures = 7
capture bench finished
bench.sv:549: $finish called at 13707351000 (1ps)
"""


def test_known_output():
    values = icarus.figures(KNOWN, NAMES, CLOSING)
    assert values == {"latency_min_cycles": 1, "latency_max_cycles": 3,
                      "index_errors": 2, "failures": 7}


def test_negative_figure():
    text = KNOWN.replace("latency_min_cycles = 1", "latency_min_cycles = -2")
    assert icarus.figures(text, NAMES, CLOSING)["latency_min_cycles"] == -2


@pytest.mark.parametrize("old, new", [
    ("index_errors = 2\n", ""),                                   # missing figure
    ("failures = 7", "failures = 7\nfailures = 0"),               # printed twice
    ("failures = 7", "failures = x"),                             # garbled
    ("failures = 7", "failures = 0.5"),                           # not a count
    ("failures = 7", "failures = "),                              # empty
    ("index_errors = 2", "index_errors = 2\nstray = 1"),          # unknown figure
    ("capture bench finished\n", ""),                             # stopped early
    ("capture bench finished", "FATAL: bench.sv:1: guard\ncapture bench finished"),
])
def test_bad_output(old, new):
    with pytest.raises(IcarusError):
        icarus.figures(KNOWN.replace(old, new), NAMES, CLOSING)


def test_missing_tool(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcarusError):
        icarus.simulate(str(tmp_path), "bench", icarus.RUNS[0][1])


def test_missing_source(tmp_path):
    with pytest.raises(IcarusError):
        icarus.simulate(str(tmp_path), "bench", ["benches/capture/no_such_bench.sv"])


def test_main_fails_on_error(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert icarus.main([str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out
