# ------------------------------------------------------------------
# test_fit.py  --  model fit and model bench measurements
# ------------------------------------------------------------------
import math
import os

import pytest

from nowsem_meas import fit, model_bench
from nowsem_meas.waves import MeasureError, worst

UT = fit.thermal_voltage(27.0)
RAMP = 10e-9


# ------------------------------------------------------------------
# follower
# ------------------------------------------------------------------
def follower_steps(capacitance):
    """Zero-crossing times from the model's own equation, at two
    currents, with one small step that the input ramp sets."""
    steps = []
    for current in (1.4e-6, 2.8e-6):
        for start, final in ((0.21, -0.034), (0.136, -0.034), (0.051, -0.034), (0.01, -0.01)):
            measured = fit.follower_zero_time(start, final, RAMP, current, capacitance)
            steps.append((start, final, current, measured))
    return steps


def test_follower_capacitance_is_recovered():
    steps = follower_steps(450e-15)
    assert fit.fit_follower_capacitance(steps, RAMP) == pytest.approx(450e-15, rel=1e-6)
    # 210 mV at 450 fF and 1.4 uA slews in 67.5 ns
    assert steps[0][3] == pytest.approx(67.5e-9)
    # the ramp-limited step is the input ramp's, not the slew's
    assert steps[3][3] == pytest.approx(RAMP / 2)


def test_follower_rising_steps_are_recovered():
    steps = [(-start, -final, current, measured)
             for start, final, current, measured in follower_steps(300e-15)]
    assert fit.fit_follower_capacitance(steps, RAMP) == pytest.approx(300e-15, rel=1e-6)


def test_follower_gain_is_recovered():
    inputs = [-0.29, -0.2, 0.19, 0.1]
    assert fit.follower_gain(inputs, [0.85 * x for x in inputs]) == pytest.approx(0.85)


def test_follower_fit_refuses_bad_steps():
    with pytest.raises(MeasureError):
        fit.fit_follower_capacitance([], RAMP)
    with pytest.raises(MeasureError):
        fit.fit_follower_capacitance([(0.2, 0.1, 1.4e-6, 50e-9)], RAMP)
    with pytest.raises(MeasureError):
        fit.fit_follower_capacitance([(0.2, -0.03, 1.4e-6, float("nan"))], RAMP)
    # every step set by its ramp leaves nothing to fit
    with pytest.raises(MeasureError):
        fit.fit_follower_capacitance([(0.01, -0.01, 1.4e-6, RAMP / 2)], RAMP)
    with pytest.raises(MeasureError):
        fit.follower_gain([0.1, 0.2], [-0.085, -0.17])


# ------------------------------------------------------------------
# comparator
# ------------------------------------------------------------------
KNOWN = {"t0_rise": 23e-9, "t0_fall": 31e-9, "q_rise": 6.4e-15, "q_fall": 7.8e-15, "n": 1.3}


def comparator_points(known):
    points = []
    for edge in ("rise", "fall"):
        for current in (0.2e-6, 0.4e-6):
            for overdrive in (0.015, 0.025, 0.040, 0.060, 0.080):
                points.append((edge, overdrive, current, fit.comparator_delay(
                    overdrive, current, known[f"t0_{edge}"], known[f"q_{edge}"], known["n"], UT)))
    return points


def test_comparator_parameters_are_recovered():
    parameters, rms = fit.fit_comparator(comparator_points(KNOWN), UT)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-3), name
    assert rms < 1e-4


def test_comparator_fit_keeps_t0_apart_from_q():
    # a second set with the rising and falling values exchanged
    swapped = dict(KNOWN, t0_rise=KNOWN["t0_fall"], t0_fall=KNOWN["t0_rise"])
    parameters, _ = fit.fit_comparator(comparator_points(swapped), UT)
    assert parameters["t0_rise"] == pytest.approx(31e-9, rel=1e-3)
    assert parameters["t0_fall"] == pytest.approx(23e-9, rel=1e-3)


def test_comparator_delay_closed_form():
    # 40 mV at n = 1.3: tanh(0.5948) = 0.5333, so Q / (I tanh) is 60.0 ns
    expected = 23e-9 + 6.4e-15 / (0.2e-6 * math.tanh(0.040 / (2.6 * UT)))
    assert fit.comparator_delay(0.040, 0.2e-6, 23e-9, 6.4e-15, 1.3, UT) == pytest.approx(expected)
    assert expected == pytest.approx(83.0e-9, rel=1e-3)


def test_comparator_fit_refuses_bad_points():
    points = comparator_points(KNOWN)
    with pytest.raises(MeasureError):
        fit.fit_comparator([p for p in points if p[0] == "rise"], UT)
    with pytest.raises(MeasureError):
        fit.fit_comparator([p for p in points if p[2] == 0.2e-6], UT)
    with pytest.raises(MeasureError):
        fit.fit_comparator(points + [("up", 0.04, 0.2e-6, 1e-7)], UT)
    with pytest.raises(MeasureError):
        fit.fit_comparator(points + [("rise", 0.04, 0.2e-6, float("nan"))], UT)


# ------------------------------------------------------------------
# worst case of the delay errors
# ------------------------------------------------------------------
def test_worst_error_in_both_orders():
    errors = [3.4, -12.0, 11.1]
    assert worst(errors) == -12.0
    assert worst(errors[::-1]) == -12.0
    assert worst([11.1, -8.7]) == 11.1
    assert worst([-8.7, 11.1]) == 11.1


# ------------------------------------------------------------------
# head run folder
# ------------------------------------------------------------------
HALF = 0.9


def write_columns(path, signals):
    times = sorted({t for signal in signals for t, _ in signal})

    def at(signal, t):
        for (t0, v0), (t1, v1) in zip(signal, signal[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return signal[-1][1]

    with open(path, "w") as handle:
        for t in times:
            handle.write(" ".join(f"{t:.12e} {at(s, t):.12e}" for s in signals) + "\n")


def head_folder(tmp_path):
    """Rail undershoot through a trip point of 1.5499 V: the pin falls
    from 1.80 V at 1.5 us to 1.5099 V at 1.51 us and so crosses it at
    1.5086179 us. CMP falls at 1.6 us and FLAG rises at 1.601 us."""
    folder = tmp_path / "head_rail_1v55_under"
    folder.mkdir()
    u = 1e-6
    (folder / "head_trip.txt").write_text("1.54985e+00 5.0e-07\n1.54995e+00 1.8e+00\n")
    pin = [(0, 1.8), (1.5 * u, 1.8), (1.51 * u, 1.5099), (1.8 * u, 1.5099), (1.81 * u, 1.8),
           (2.2 * u, 1.8)]
    flat = [(0, 0.7), (2.2 * u, 0.7)]
    cmp = [(0, 1.8), (1.599 * u, 1.8), (1.601 * u, 0.0), (2.2 * u, 0.0)]
    flag = [(0, 0.0), (1.6 * u, 0.0), (1.602 * u, 1.8), (2.2 * u, 1.8)]
    write_columns(folder / "head_waves.txt", [pin, flat, flat, cmp, flag])
    return folder


def test_head_known_answers(tmp_path):
    head_folder(tmp_path)
    env = {"SIGNOFF_DIR": str(tmp_path)}
    head = model_bench.measure_head(env, model_bench.CASES[0], HALF)
    trip = 1.5499
    crossing = 1.5e-6 + 10e-9 * (1.8 - trip) / (1.8 - 1.5099)
    assert head["trip"] == pytest.approx(trip, abs=1e-6)
    assert head["delay"] == pytest.approx(1.601e-6 - crossing, abs=1e-12)
    assert head["delay"] == pytest.approx(92.38e-9, abs=0.01e-9)
    assert head["logic"] == pytest.approx(1e-9, abs=1e-12)
    assert head["level"] == pytest.approx(1.5099)


def test_head_missing_file_fails(tmp_path):
    folder = head_folder(tmp_path)
    os.remove(folder / "head_trip.txt")
    with pytest.raises(MeasureError):
        model_bench.measure_head({"SIGNOFF_DIR": str(tmp_path)}, model_bench.CASES[0], HALF)


def test_head_garbled_file_fails(tmp_path):
    folder = head_folder(tmp_path)
    lines = (folder / "head_waves.txt").read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0]
    (folder / "head_waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model_bench.measure_head({"SIGNOFF_DIR": str(tmp_path)}, model_bench.CASES[0], HALF)


def test_head_swapped_edge_is_refused(tmp_path):
    # the same waves read as an overshoot: the pin never rises past the trip point
    head_folder(tmp_path)
    case = ("rail_1v55_under", 0, 0, 1.55, 1.80)
    with pytest.raises(MeasureError):
        model_bench.measure_head({"SIGNOFF_DIR": str(tmp_path)}, case, HALF)


def test_bench_without_run_files_fails(tmp_path, monkeypatch, capsys):
    # decks not run: every measurement finds its files missing
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(header)), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(model_bench, "simulate_all", lambda env, names: None)
    assert model_bench.main([]) == 1
    assert "delay_error_pct" not in capsys.readouterr().out


def test_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main([]) == 1


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------
def small_run(tmp_path, name, control):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text(
        "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset num_threads=1\nop\n"
        + control + ".endc\n.end\n")
    return model_bench.simulate({"SIGNOFF_DIR": str(tmp_path)}, name)


def test_run_that_ends_passes(tmp_path):
    assert small_run(tmp_path, "good", 'echo "model_deck_done divider"\n') is None


def test_run_that_quits_fails(tmp_path):
    assert "exited" in small_run(tmp_path, "quits", 'quit 1\necho "model_deck_done divider"\n')


def test_run_without_its_end_line_fails(tmp_path):
    assert "did not reach its end" in small_run(tmp_path, "short", "print v(b)\n")


def test_run_with_an_error_line_fails(tmp_path):
    problem = small_run(tmp_path, "broken", 'print v(nowhere)\necho "model_deck_done divider"\n')
    assert problem is not None


# ------------------------------------------------------------------
# comparator run folders
# ------------------------------------------------------------------
# Every decision of both copies comes COMPARE_NS after the difference
# crosses zero, at nbias currents of 0.2 and 0.4 uA.
COMPARE_NS = 100.0


def comparator_folders(tmp_path, undecided=None):
    """Synthetic comparator runs at every common mode. undecided names
    one (edge, overdrive) at which copy 1 of the first common mode never
    switches."""
    for index, cm in enumerate(model_bench.COMPARATOR_MODES):
        folder = tmp_path / f"comparator_{cm * 1000:.0f}mv"
        folder.mkdir()
        points, edges, stop = model_bench.comparator_schedule(cm)
        diff = [(t, v - cm) for t, v in points]
        outputs = {"1": [(0.0, 0.0)], "2": [(0.0, 0.0)]}
        for start, sign, overdrive in edges:
            edge = "rise" if sign > 0 else "fall"
            t_in = start + model_bench.EDGE * model_bench.IDLE_OFFSET / (model_bench.IDLE_OFFSET + overdrive)
            t_out = t_in + COMPARE_NS * 1e-9
            for copy in ("1", "2"):
                if copy == "1" and index == 0 and (edge, overdrive) == undecided:
                    continue
                level = outputs[copy][-1][1]
                target = 2 * HALF if sign > 0 else 0.0
                outputs[copy] += [(t_out - 1e-9, level), (t_out + 1e-9, target)]
        for copy in ("1", "2"):
            outputs[copy].append((stop, outputs[copy][-1][1]))
        write_columns(folder / "comparator_waves.txt", [diff, diff, outputs["1"], outputs["2"]])
        write_columns(folder / "comparator_currents.txt",
                      [[(0.0, -0.2e-6), (stop, -0.2e-6)], [(0.0, -0.4e-6), (stop, -0.4e-6)]])


def test_comparator_runs_known_answer(tmp_path):
    comparator_folders(tmp_path)
    points, unit = model_bench.measure_comparator({"SIGNOFF_DIR": str(tmp_path)}, HALF)
    assert unit == pytest.approx(0.2e-6)
    assert len(points) == 2 * 2 * len(model_bench.OVERDRIVES) * len(model_bench.COMPARATOR_MODES)
    for edge, overdrive, current, measured in points:
        assert measured == pytest.approx(COMPARE_NS * 1e-9, abs=0.05e-9)
    assert sorted({round(current * 1e9) for _, _, current, _ in points}) == [200, 400]
    assert {edge for edge, _, _, _ in points} == {"rise", "fall"}


@pytest.mark.parametrize("undecided", [("fall", 0.015), ("rise", 0.080)])
def test_comparator_without_a_decision_fails_plainly(tmp_path, undecided):
    comparator_folders(tmp_path, undecided)
    with pytest.raises(MeasureError) as failure:
        model_bench.measure_comparator({"SIGNOFF_DIR": str(tmp_path)}, HALF)
    edge, overdrive = undecided
    assert f"no {edge} decision at {overdrive * 1e3:.0f} mV" in str(failure.value)
