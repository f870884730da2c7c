# ------------------------------------------------------------------
# test_capture_cosim.py  --  wrapper stops on unknown outputs
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "benches", "capture_cosim.sv"),
           os.path.join(ROOT, "rtl", "nowsem_capture.sv"),
           os.path.join(ROOT, "tests", "cases", "capture_cosim_tb.sv")]
DECK = os.path.join(ROOT, "benches", "cosim.sp")

UNKNOWN = re.compile(r"capture_cosim: X or Z output at ([\d.]+) ns")
STOPPED = re.compile(r"capture_cosim: run stopped on an unknown output at ([\d.]+) ns")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    path = str(tmp_path_factory.mktemp("wrapper") / "wrapper.vvp")
    subprocess.run([iverilog, "-g2012", "-s", "capture_cosim_tb", "-o", path] + SOURCES,
                   check=True)
    return path


def run(compiled, unknown):
    vvp = shutil.which("vvp")
    assert vvp, "vvp is not installed"
    return subprocess.run([vvp, "-n", compiled, f"+unknown={unknown}"],
                          capture_output=True, text=True)


def deck_timing():
    """(output delay, bridge rise, largest step) of the cosim deck, in ns."""
    with open(DECK) as handle:
        text = handle.read()
    delay = re.search(r"^\.model capture d_cosim .*\bdelay=([\d.]+)n", text, re.MULTILINE)
    rise = re.search(r"^\.model readout dac_bridge .*\bt_rise=([\d.]+)n", text, re.MULTILINE)
    step = re.search(r"^tran \S+ \S+ \S+ ([\d.]+)n\s*$", text, re.MULTILINE)
    assert delay and rise and step, "cosim deck: output delay, bridge edge or largest step not found"
    return float(delay.group(1)), float(rise.group(1)), float(step.group(1))


def test_known_outputs_run_through(compiled):
    finished = run(compiled, 0)
    assert finished.returncode == 0
    assert "halt 0" in finished.stdout
    assert "capture_cosim:" not in finished.stdout


def test_outputs_before_the_first_edge_under_reset_are_not_judged(compiled):
    finished = run(compiled, 0)
    assert "under reset before a clock edge: en xxxx" in finished.stdout
    assert "halt 0" in finished.stdout


@pytest.mark.parametrize("unknown, shown", [(1, "rdata 00000000xxxx0000"), (2, "clr z")])
def test_unknown_output_stops_the_run(compiled, unknown, shown):
    finished = run(compiled, unknown)
    assert finished.returncode != 0
    assert "capture_cosim: X or Z output at 500.0 ns" in finished.stdout
    assert shown in finished.stdout
    assert "halt 0" not in finished.stdout


def test_icarus_stops_only_after_halt_reaches_ngspice(compiled):
    delay, rise, step = deck_timing()
    assert step < delay
    finished = run(compiled, 1)
    seen = UNKNOWN.search(finished.stdout)
    stopped = STOPPED.search(finished.stdout + finished.stderr)
    assert seen and stopped
    assert float(stopped.group(1)) - float(seen.group(1)) > delay + rise / 2 + step
