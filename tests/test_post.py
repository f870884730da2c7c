# ------------------------------------------------------------------
# test_post.py  --  bench figures from the synthetic cases
# ------------------------------------------------------------------
import os
import shutil

import pytest

from nowsem_meas import post

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def run(monkeypatch, capsys, bench, folder):
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = post.main([bench])
    return code, figures(capsys)


# ------------------------------------------------------------------
# pulse
# ------------------------------------------------------------------
def test_pulse_known_answers(monkeypatch, capsys):
    code, values = run(monkeypatch, capsys, "pulse", os.path.join(CASES, "pulse_run"))
    assert code == 0
    assert values["cases"] == 2
    assert values["missed"] == 0
    assert values["missed_100ns"] == 1
    assert values["rail_1v55_under_300ns_delay_ns"] == pytest.approx(96.379, abs=0.01)
    assert values["rail_1v55_under_300ns_lag_ns"] == pytest.approx(21.379, abs=0.01)
    assert "rail_1v55_under_100ns_delay_ns" not in values
    assert values["gnd_0v25_over_300ns_delay_ns"] == pytest.approx(50.0, abs=0.01)
    assert values["gnd_0v25_over_100ns_delay_ns"] == pytest.approx(60.0, abs=0.01)
    assert values["gnd_0v25_over_300ns_lag_ns"] == pytest.approx(15.0, abs=0.01)
    assert values["rail_1v55_under_trip_mv"] == pytest.approx(0.0)


def test_pulse_swapped_edge_is_refused(monkeypatch, capsys, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "pulse_run"), folder)
    log = (folder / "run.log").read_text().replace("0 0 fall 1.55", "0 0 rise 1.55")
    (folder / "run.log").write_text(log)
    code, _ = run(monkeypatch, capsys, "pulse", str(folder))
    assert code == 1


def test_pulse_missing_wave_fails(monkeypatch, capsys, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "pulse_run"), folder)
    os.remove(folder / "pulse_gnd_0v25_over.txt")
    code, _ = run(monkeypatch, capsys, "pulse", str(folder))
    assert code == 1


def test_pulse_garbled_log_fails(monkeypatch, capsys, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "pulse_run"), folder)
    (folder / "run.log").write_text("pulse_case rail_1v55_under 0 0 fall\n")
    code, _ = run(monkeypatch, capsys, "pulse", str(folder))
    assert code == 1


def test_pulse_without_cases_fails(monkeypatch, capsys, tmp_path):
    (tmp_path / "run.log").write_text("ngspice ran, but printed no case\n")
    code, _ = run(monkeypatch, capsys, "pulse", str(tmp_path))
    assert code == 1


# ------------------------------------------------------------------
# trip and tempco
# ------------------------------------------------------------------
def test_trip_worst_direction_with_sign(monkeypatch, capsys):
    code, values = run(monkeypatch, capsys, "trip", os.path.join(CASES, "trip_run"))
    assert code == 0
    # down sweep is worse and negative in one case, up sweep in the other
    assert values["rail_1v55_mv"] == pytest.approx(-8.0, abs=0.01)
    assert values["gnd_0v25_mv"] == pytest.approx(12.0, abs=0.01)
    assert values["rail_1v55_hysteresis_mv"] == pytest.approx(13.0, abs=0.01)
    # range worst: the later rail case wins, the earlier ground case loses
    assert values["rail_worst_mv"] == pytest.approx(10.0, abs=0.01)
    assert values["gnd_worst_mv"] == pytest.approx(-14.0, abs=0.01)


def test_tempco_worst_drift_in_both_orders(monkeypatch, capsys):
    code, values = run(monkeypatch, capsys, "tempco", os.path.join(CASES, "tempco_run"))
    assert code == 0
    assert values["rail_1v55_drift_m40c_mv"] == pytest.approx(1.0, abs=0.01)
    assert values["rail_1v55_drift_85c_mv"] == pytest.approx(7.0, abs=0.01)
    assert values["gnd_0v25_drift_m40c_mv"] == pytest.approx(-9.0, abs=0.01)
    assert values["drift_worst_mv"] == pytest.approx(9.0, abs=0.01)


def test_tempco_missing_temperature_fails(monkeypatch, capsys, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "tempco_run"), folder)
    lines = (folder / "run.log").read_text().splitlines()
    (folder / "run.log").write_text("\n".join(l for l in lines if " 27 " not in l) + "\n")
    code, _ = run(monkeypatch, capsys, "tempco", str(folder))
    assert code == 1


# ------------------------------------------------------------------
# bias
# ------------------------------------------------------------------
def test_bias_start_time_known_answer(monkeypatch, capsys):
    code, values = run(monkeypatch, capsys, "bias", os.path.join(CASES, "bias_run"))
    assert code == 0
    assert values["start_us"] == pytest.approx(2.0, abs=0.01)
    assert values["ramp_10u_i0_ua"] == pytest.approx(0.2, abs=1e-6)


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["trip"]) == 1
    assert post.main(["nonsense"]) == 2
