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


def case_folder(tmp_path, name):
    """Copy of a synthetic run folder, with its log under the name that
    the deck's own log has in a real run folder."""
    folder = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), folder)
    os.rename(folder / "run_log.txt", folder / "run.log")
    return folder


def run(monkeypatch, capsys, bench, folder):
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = post.main([bench])
    return code, figures(capsys)


# ------------------------------------------------------------------
# pulse
# ------------------------------------------------------------------
def test_pulse_known_answers(monkeypatch, capsys, tmp_path):
    code, values = run(monkeypatch, capsys, "pulse", str(case_folder(tmp_path, "pulse_run")))
    assert code == 0
    assert values["cases"] == 2
    assert values["missed"] == 0
    assert values["missed_100ns"] == 1
    assert values["rail_1v55_under_300ns_delay_ns"] == pytest.approx(96.310, abs=0.01)
    assert values["rail_1v55_under_300ns_lag_ns"] == pytest.approx(21.310, abs=0.01)
    assert "rail_1v55_under_100ns_delay_ns" not in values
    assert values["gnd_0v25_over_300ns_delay_ns"] == pytest.approx(49.98, abs=0.01)
    assert values["gnd_0v25_over_100ns_delay_ns"] == pytest.approx(59.98, abs=0.01)
    assert values["gnd_0v25_over_300ns_lag_ns"] == pytest.approx(14.98, abs=0.01)
    assert values["rail_1v55_under_trip_mv"] == pytest.approx(-2.0, abs=0.001)
    assert values["gnd_0v25_over_trip_mv"] == pytest.approx(1.0, abs=0.001)
    assert values["trip_worst_mv"] == pytest.approx(-2.0, abs=0.001)
    assert values["delay_worst_ns"] == pytest.approx(96.310, abs=0.01)
    assert values["lag_worst_ns"] == pytest.approx(21.310, abs=0.01)


def test_pulse_worst_in_both_orders(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "pulse_run")
    lines = (folder / "run.log").read_text().splitlines()
    (folder / "run.log").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    code, values = run(monkeypatch, capsys, "pulse", str(folder))
    assert code == 0
    assert values["trip_worst_mv"] == pytest.approx(-2.0, abs=0.001)
    assert values["delay_worst_ns"] == pytest.approx(96.310, abs=0.01)
    assert values["lag_worst_ns"] == pytest.approx(21.310, abs=0.01)


def test_pulse_missing_bracket_fails(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "pulse_run")
    os.remove(folder / "pulse_rail_1v55_under_trip.txt")
    code, _ = run(monkeypatch, capsys, "pulse", str(folder))
    assert code == 1


def test_pulse_swapped_edge_is_refused(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "pulse_run")
    log = (folder / "run.log").read_text().replace("0 0 fall 1.55", "0 0 rise 1.55")
    (folder / "run.log").write_text(log)
    code, _ = run(monkeypatch, capsys, "pulse", str(folder))
    assert code == 1


def test_pulse_missing_wave_fails(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "pulse_run")
    os.remove(folder / "pulse_gnd_0v25_over.txt")
    code, _ = run(monkeypatch, capsys, "pulse", str(folder))
    assert code == 1


def test_pulse_garbled_log_fails(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "pulse_run")
    (folder / "run.log").write_text("pulse_case rail_1v55_under 0 0 fall\n")
    code, _ = run(monkeypatch, capsys, "pulse", str(folder))
    assert code == 1


def test_pulse_without_cases_fails(monkeypatch, capsys, tmp_path):
    (tmp_path / "run.log").write_text("ngspice ran, but printed no case\n")
    code, _ = run(monkeypatch, capsys, "pulse", str(tmp_path))
    assert code == 1


# ------------------------------------------------------------------
# head_pulse
# ------------------------------------------------------------------
def test_head_pulse_known_answers(monkeypatch, capsys, tmp_path):
    code, values = run(monkeypatch, capsys, "head_pulse", str(case_folder(tmp_path, "head_pulse_run")))
    assert code == 0
    assert values["delay_ns"] == pytest.approx(49.98, abs=0.01)
    assert values["lag_ns"] == pytest.approx(14.98, abs=0.01)
    assert values["trip_mv"] == pytest.approx(1.0, abs=0.001)


def test_head_pulse_flag_never_rising_fails(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "head_pulse_run")
    path = folder / "head_pulse.txt"
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            fields[7] = "0.000000000e+00"
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    code, values = run(monkeypatch, capsys, "head_pulse", str(folder))
    assert code == 1
    assert "delay_ns" not in values


def test_head_pulse_missing_bracket_fails(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "head_pulse_run")
    os.remove(folder / "head_pulse_trip.txt")
    code, _ = run(monkeypatch, capsys, "head_pulse", str(folder))
    assert code == 1


def test_head_pulse_without_case_line_fails(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "head_pulse_run")
    (folder / "run.log").write_text("head_pulse: not tripped 100 mV past the threshold\n")
    code, _ = run(monkeypatch, capsys, "head_pulse", str(folder))
    assert code == 1


# ------------------------------------------------------------------
# trip and tempco
# ------------------------------------------------------------------
def test_trip_known_answers_and_worst_in_both_orders(monkeypatch, capsys, tmp_path):
    code, values = run(monkeypatch, capsys, "trip", str(case_folder(tmp_path, "trip_run")))
    assert code == 0
    assert values["rail_1v55_mv"] == pytest.approx(5.0, abs=0.001)
    assert values["rail_1v95_mv"] == pytest.approx(-10.0, abs=0.001)
    assert values["gnd_0v25_mv"] == pytest.approx(12.0, abs=0.001)
    assert values["gnd_m0v15_mv"] == pytest.approx(-9.0, abs=0.001)
    # range worst: the later rail case wins, the earlier ground case does
    assert values["rail_worst_mv"] == pytest.approx(-10.0, abs=0.001)
    assert values["gnd_worst_mv"] == pytest.approx(12.0, abs=0.001)


def rewrite(path, points):
    path.write_text("".join(f"{value:.12e} {output:.9e}\n" for value, output in points))


def test_trip_falling_bracket_is_refused(monkeypatch, capsys, tmp_path):
    # tripped point first: a comparator wired with its inputs swapped
    folder = case_folder(tmp_path, "trip_run")
    rewrite(folder / "trip_rail_1v55.txt", [(1.554996, 1.0), (1.555004, 0.8)])
    code, _ = run(monkeypatch, capsys, "trip", str(folder))
    assert code == 1


def test_trip_bistable_bracket_gives_its_input(monkeypatch, capsys, tmp_path):
    # both states solved at one input, as a latch inside its hysteresis
    folder = case_folder(tmp_path, "trip_run")
    rewrite(folder / "trip_rail_1v55.txt", [(1.54736, 0.0), (1.54736, 1.62)])
    code, values = run(monkeypatch, capsys, "trip", str(folder))
    assert code == 0
    assert values["rail_1v55_mv"] == pytest.approx(-2.64, abs=0.001)


def test_trip_falling_input_is_refused(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "trip_run")
    rewrite(folder / "trip_rail_1v55.txt", [(1.555004, 0.8), (1.554996, 1.0)])
    code, _ = run(monkeypatch, capsys, "trip", str(folder))
    assert code == 1


def test_trip_wide_bracket_is_refused(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "trip_run")
    rewrite(folder / "trip_gnd_0v25.txt", [(0.2615, 0.8), (0.2625, 1.0)])
    code, _ = run(monkeypatch, capsys, "trip", str(folder))
    assert code == 1


def test_trip_bracket_of_three_points_is_refused(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "trip_run")
    rewrite(folder / "trip_gnd_0v25.txt", [(0.261996, 0.8), (0.262, 0.9), (0.262004, 1.0)])
    code, _ = run(monkeypatch, capsys, "trip", str(folder))
    assert code == 1


def test_trip_missing_bracket_fails(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "trip_run")
    os.remove(folder / "trip_rail_1v95.txt")
    code, _ = run(monkeypatch, capsys, "trip", str(folder))
    assert code == 1


def test_tempco_worst_drift_in_both_orders(monkeypatch, capsys, tmp_path):
    code, values = run(monkeypatch, capsys, "tempco", str(case_folder(tmp_path, "tempco_run")))
    assert code == 0
    assert values["rail_1v55_drift_m40c_mv"] == pytest.approx(-2.0, abs=0.01)
    assert values["rail_1v55_drift_85c_mv"] == pytest.approx(4.0, abs=0.01)
    assert values["gnd_0v25_drift_m40c_mv"] == pytest.approx(-4.0, abs=0.01)
    assert values["gnd_0v25_drift_85c_mv"] == pytest.approx(7.0, abs=0.01)
    assert values["drift_worst_mv"] == pytest.approx(7.0, abs=0.01)
    assert values["trip_27c_worst_mv"] == pytest.approx(-5.0, abs=0.01)


def test_tempco_worst_in_reversed_case_order(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "tempco_run")
    lines = (folder / "run.log").read_text().splitlines()
    (folder / "run.log").write_text("\n".join(reversed(lines)) + "\n")
    code, values = run(monkeypatch, capsys, "tempco", str(folder))
    assert code == 0
    assert values["drift_worst_mv"] == pytest.approx(7.0, abs=0.01)
    assert values["trip_27c_worst_mv"] == pytest.approx(-5.0, abs=0.01)


def test_tempco_missing_temperature_fails(monkeypatch, capsys, tmp_path):
    folder = case_folder(tmp_path, "tempco_run")
    lines = (folder / "run.log").read_text().splitlines()
    (folder / "run.log").write_text("\n".join(l for l in lines if " 27 " not in l) + "\n")
    code, _ = run(monkeypatch, capsys, "tempco", str(folder))
    assert code == 1


# ------------------------------------------------------------------
# operating points of the searches
# ------------------------------------------------------------------
# fallback_log.txt holds the lines ngspice 45 prints when gmin and
# source stepping fail and the operating point comes from a transient;
# gmin_log.txt holds those of an ordinary gmin-stepped solution.
def with_log_lines(folder, case, position):
    lines = (folder / "run.log").read_text().splitlines()
    extra = open(os.path.join(CASES, case)).read().splitlines()
    at = {"first": 1, "last": len(lines)}[position]
    (folder / "run.log").write_text("\n".join(lines[:at] + extra + lines[at:]) + "\n")


@pytest.mark.parametrize("bench", ["trip", "tempco", "pulse"])
@pytest.mark.parametrize("position", ["first", "last"])
def test_transient_fallback_fails_the_search(monkeypatch, capsys, tmp_path, bench, position):
    folder = case_folder(tmp_path, f"{bench}_run")
    with_log_lines(folder, "fallback_log.txt", position)
    code, values = run(monkeypatch, capsys, bench, str(folder))
    assert code == 1
    assert values == {}


@pytest.mark.parametrize("bench", ["trip", "tempco", "pulse"])
def test_gmin_stepping_alone_passes(monkeypatch, capsys, tmp_path, bench):
    folder = case_folder(tmp_path, f"{bench}_run")
    with_log_lines(folder, "gmin_log.txt", "first")
    code, values = run(monkeypatch, capsys, bench, str(folder))
    assert code == 0
    assert values


# ------------------------------------------------------------------
# bias
# ------------------------------------------------------------------
def test_bias_start_time_known_answer(monkeypatch, capsys, tmp_path):
    code, values = run(monkeypatch, capsys, "bias", str(case_folder(tmp_path, "bias_run")))
    assert code == 0
    assert values["start_us"] == pytest.approx(2.0, abs=0.01)
    assert values["ramp_10u_i0_ua"] == pytest.approx(0.2, abs=1e-6)


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["trip"]) == 1
    assert post.main(["nonsense"]) == 2


def test_missing_run_log_fails(monkeypatch, capsys):
    # the stored case folder holds run_log.txt, never run.log
    code, _ = run(monkeypatch, capsys, "pulse", os.path.join(CASES, "pulse_run"))
    assert code == 1
