# ------------------------------------------------------------------
# test_capture_cosim.py  --  wrapper stops on unknown outputs
# ------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "benches", "capture_cosim.sv"),
           os.path.join(ROOT, "tests", "cases", "capture_cosim_stub.sv")]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    path = str(tmp_path_factory.mktemp("wrapper") / "stub.vvp")
    subprocess.run([iverilog, "-g2012", "-s", "capture_cosim_tb", "-o", path] + SOURCES,
                   check=True)
    return path


def run(compiled, unknown):
    vvp = shutil.which("vvp")
    assert vvp, "vvp is not installed"
    return subprocess.run([vvp, "-n", compiled, f"+unknown={unknown}"],
                          capture_output=True, text=True)


def test_known_outputs_run_through(compiled):
    finished = run(compiled, 0)
    assert finished.returncode == 0
    assert "halt 0" in finished.stdout
    assert "capture_cosim:" not in finished.stdout


@pytest.mark.parametrize("unknown, shown", [(1, "rdata 00000000xxxx0000"), (2, "clr z")])
def test_unknown_output_stops_the_run(compiled, unknown, shown):
    finished = run(compiled, unknown)
    assert finished.returncode != 0
    assert "capture_cosim: X or Z output at 500.0 ns" in finished.stdout
    assert shown in finished.stdout
    assert "halt 0" not in finished.stdout


def test_outputs_before_reset_are_not_judged(compiled):
    finished = run(compiled, 3)
    assert finished.returncode == 0
    assert "halt 0" in finished.stdout
