# ------------------------------------------------------------------
# test_model.py  --  head model in Icarus against its equations
# ------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from nowsem_meas import fit, model_bench
from nowsem_meas.waves import MeasureError

# Each direction's values differ from the other's, so a swapped
# follower direction, comparator edge or follower type moves the delay.
PARAMETERS = {
    "OFFSET_RAIL_RISE":     0.0,
    "OFFSET_RAIL_FALL":     -0.002,
    "OFFSET_GROUND_RISE":   0.003,
    "OFFSET_GROUND_FALL":   0.0,
    "FOLLOW_I_RAIL":        1.4e-6,
    "FOLLOW_I_GROUND":      1.35e-6,
    "FOLLOW_C_RAIL_RISE":   900e-15,
    "FOLLOW_C_RAIL_FALL":   450e-15,
    "FOLLOW_C_GROUND_RISE": 380e-15,
    "FOLLOW_C_GROUND_FALL": 760e-15,
    "GAIN_RAIL":            0.85,
    "GAIN_GROUND":          0.99,
    "COMPARE_T0_RISE":      23e-9,
    "COMPARE_T0_FALL":      31e-9,
    "COMPARE_Q_RISE":       6.4e-15,
    "COMPARE_Q_FALL":       7.8e-15,
    "COMPARE_I":            0.2e-6,
    "COMPARE_N":            1.3,
    "LOGIC_DELAY":          0.6e-9,
    "TEMPERATURE":          300.15,
    "STEP":                 0.1,
}


def closed_form(idle, trip, level, gain, current, capacitance, charge, t0):
    """Delay from the input crossing trip to FLAG when the shifted pair
    slews from the edge's start: it crosses zero, ramps at I / C to its
    final overdrive, and the comparator's charge integrates
    I tanh(v / (2 n Ut)) over the ramp and then at the final value."""
    p = PARAMETERS
    slew = current / capacitance
    assert slew < gain * abs(level - idle) / model_bench.EDGE
    zero = model_bench.EXCURSION_START + gain * abs(idle - trip) / slew
    final = gain * abs(level - trip)
    reached = zero + final / slew
    scale = 2.0 * p["COMPARE_N"] * fit.thermal_voltage(27.0)
    ramp_charge = p["COMPARE_I"] * scale / slew * math.log(math.cosh(final / scale))
    decided = reached + (charge - ramp_charge) / (p["COMPARE_I"] * math.tanh(final / scale))
    t_in = model_bench.EXCURSION_START + model_bench.EDGE * (trip - idle) / (level - idle)
    return decided + t0 + p["LOGIC_DELAY"] - t_in


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("model"))
    model_bench.compile_model(folder, PARAMETERS)
    return folder


def test_rail_undershoot_against_closed_form(model):
    p = PARAMETERS
    case = ("rail_1v55_under", 0, 1, 1.55, 1.80)
    trip = 1.55 + p["OFFSET_RAIL_FALL"]
    measured = model_bench.model_delay(model, case, {"level": 1.51}, trip)
    expected = closed_form(1.80, trip, 1.51, p["GAIN_RAIL"], p["FOLLOW_I_RAIL"],
                           p["FOLLOW_C_RAIL_FALL"], p["COMPARE_Q_FALL"], p["COMPARE_T0_FALL"])
    # zero at 68.85 ns, final 32.3 mV at 79.23 ns, 0.48 fC on the ramp,
    # then 81.96 ns to decide, 31.6 ns more, less 8.69 ns to the crossing
    assert expected == pytest.approx(184.1e-9, abs=0.1e-9)
    assert measured == pytest.approx(expected, abs=0.5e-9)


def test_ground_overshoot_against_closed_form(model):
    p = PARAMETERS
    case = ("gnd_0v25_over", 1, 0, 0.25, 0.0)
    trip = 0.25 + p["OFFSET_GROUND_RISE"]
    measured = model_bench.model_delay(model, case, {"level": 0.29}, trip)
    expected = closed_form(0.0, trip, 0.29, p["GAIN_GROUND"], p["FOLLOW_I_GROUND"],
                           p["FOLLOW_C_GROUND_RISE"], p["COMPARE_Q_RISE"], p["COMPARE_T0_RISE"])
    assert measured == pytest.approx(expected, abs=0.5e-9)


def test_excursion_short_of_the_trip_point_is_missed(model):
    # 40 mV toward the threshold but 5 mV short of it
    with pytest.raises(MeasureError):
        model_bench.model_flag_time(model, 0, 1, 1.55, 1.80, 1.555)


def test_model_without_parameters_fails(tmp_path):
    folder = str(tmp_path)
    model_bench.compile_model(folder, {"STEP": 0.1})
    with pytest.raises(MeasureError):
        model_bench.model_flag_time(folder, 0, 1, 1.55, 1.80, 1.51)


def test_coarse_step_keeps_the_slew(tmp_path):
    # The input moves every 0.1 ns during its edge, ten times a pass of
    # 1 ns, so the slew must follow the time that has passed.
    p = PARAMETERS
    folder = str(tmp_path)
    model_bench.compile_model(folder, dict(PARAMETERS, STEP=1.0))
    case = ("rail_1v55_under", 0, 1, 1.55, 1.80)
    trip = 1.55 + p["OFFSET_RAIL_FALL"]
    measured = model_bench.model_delay(folder, case, {"level": 1.51}, trip)
    assert measured == pytest.approx(184.1e-9, abs=1.5e-9)


# ------------------------------------------------------------------
# excursions at the detection limit
# ------------------------------------------------------------------
# Round values with unequal t0. The second set swaps the two t0, so in
# every mode one set has its slower edge toward the trip.
ROUND = {
    "OFFSET_RAIL_RISE":     0.0,
    "OFFSET_RAIL_FALL":     -0.002,
    "OFFSET_GROUND_RISE":   0.003,
    "OFFSET_GROUND_FALL":   0.0,
    "FOLLOW_I_RAIL":        1.4e-6,
    "FOLLOW_I_GROUND":      1.2e-6,
    "FOLLOW_C_RAIL_RISE":   800e-15,
    "FOLLOW_C_RAIL_FALL":   400e-15,
    "FOLLOW_C_GROUND_RISE": 400e-15,
    "FOLLOW_C_GROUND_FALL": 800e-15,
    "GAIN_RAIL":            0.85,
    "GAIN_GROUND":          1.0,
    "COMPARE_T0_RISE":      20e-9,
    "COMPARE_T0_FALL":      30e-9,
    "COMPARE_Q_RISE":       6e-15,
    "COMPARE_Q_FALL":       8e-15,
    "COMPARE_I":            0.2e-6,
    "COMPARE_N":            1.0,
    "LOGIC_DELAY":          1e-9,
    "TEMPERATURE":          300.15,
    "STEP":                 0.1,
}
SWAPPED = dict(ROUND, COMPARE_T0_RISE=30e-9, COMPARE_T0_FALL=20e-9)

# SEL, POL, threshold, idle level
MODES = (
    (0, 1, 1.55, 1.80),
    (0, 0, 1.95, 1.80),
    (1, 1, -0.15, 0.0),
    (1, 0, 0.25, 0.0),
)

# 0.1 ns steps just past the limit, where a decision lasts less than
# the two t0 differ, then 0.5 ns steps until past the slower t0
WIDTHS = ([k * 0.1e-9 for k in range(-10, 31)] +
          [3e-9 + k * 0.5e-9 for k in range(1, 25)])


def detection_limit(p, sel, pol, threshold, idle):
    """Edge-to-edge length of a 40 mV excursion at which the charge just
    reaches zero, and the excursion's level. The shifted pair slews from
    rest through zero to its final overdrive, holds there, and slews
    back to zero when the input returns, and the charge integrates
    I tanh(v / (2 n Ut)) over all three."""
    kind = "GROUND" if sel else "RAIL"
    toward, back = ("FALL", "RISE") if pol else ("RISE", "FALL")
    trip = threshold + p[f"OFFSET_{kind}_{toward}"]
    level = trip - 0.04 if pol else trip + 0.04
    gain = p[f"GAIN_{kind}"]
    slew_toward = p[f"FOLLOW_I_{kind}"] / p[f"FOLLOW_C_{kind}_{toward}"]
    slew_back = p[f"FOLLOW_I_{kind}"] / p[f"FOLLOW_C_{kind}_{back}"]
    assert max(slew_toward, slew_back) < gain * abs(level - idle) / model_bench.EDGE
    start = gain * abs(idle - trip)
    final = gain * abs(level - trip)
    scale = 2.0 * p["COMPARE_N"] * fit.thermal_voltage(p["TEMPERATURE"] - 273.15)
    ramps = (p["COMPARE_I"] * scale * math.log(math.cosh(final / scale)) *
             (1.0 / slew_toward + 1.0 / slew_back))
    hold = (p[f"COMPARE_Q_{toward}"] - ramps) / (p["COMPARE_I"] * math.tanh(final / scale))
    assert hold > 0
    return (start + final) / slew_toward + hold, level


def test_detection_limit_closed_form():
    limit, level = detection_limit(ROUND, 0, 1, 1.55, 1.80)
    # 248.2 mV of slew at 3.5 mV/ns in 70.91 ns, 0.60 and 1.19 fC on
    # the two ramps, then 6.21 fC at 115.3 nA in 53.84 ns
    assert level == pytest.approx(1.508)
    assert limit == pytest.approx(124.76e-9, abs=0.01e-9)


@pytest.mark.parametrize("parameters", [ROUND, SWAPPED], ids=["fall_slower", "rise_slower"])
def test_widths_across_the_detection_limit(tmp_path, parameters):
    folder = str(tmp_path)
    model_bench.compile_model(folder, parameters)
    runs = []
    for sel, pol, threshold, idle in MODES:
        limit, level = detection_limit(parameters, sel, pol, threshold, idle)
        for width in WIDTHS:
            runs.append((sel, pol, width, (folder, sel, pol, threshold, idle, level, limit + width)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda run: model_bench.model_run(*run[3]), runs))

    faults = []
    flagged = {}
    for (sel, pol, width, _), result in zip(runs, results):
        where = f"SEL {sel} POL {pol}, {width * 1e9:+.1f} ns from the limit"
        words = [word for word, _ in result["flags"]]
        if result["cmp_end"] != str(pol):
            faults.append(f"{where}: CMP ends at {result['cmp_end']}")
        if words not in (["none"],) and (len(words) != 1 or words[0] == "early"):
            faults.append(f"{where}: FLAG lines {words}")
        if result["flag_after_clear"] != "0":
            faults.append(f"{where}: FLAG is {result['flag_after_clear']} after the clear")
        if words != ["none"]:
            flagged.setdefault((sel, pol), []).append(width)
    assert not faults, "\n".join(faults)

    # no flag before the charge can reach zero, and a flag by the end
    for sel, pol, _, _ in MODES:
        widths = flagged.get((sel, pol), [])
        assert widths, f"SEL {sel} POL {pol}: no width set FLAG"
        assert min(widths) >= 0, f"SEL {sel} POL {pol}: FLAG set short of the limit"
        assert max(widths) == WIDTHS[-1]


# ------------------------------------------------------------------
# testbench output
# ------------------------------------------------------------------
GOOD = "model_flag 1634.5000\nmodel_cmp_end 1\nmodel_flag_after_clear 0\n"


def test_output_known_answer():
    run = model_bench.read_model_output(GOOD)
    assert run == {"flags": [("1634.5000", None)], "cmp_end": "1", "flag_after_clear": "0"}
    assert model_bench.flag_time(run, 1) == pytest.approx(1.6345e-6)


@pytest.mark.parametrize("text", [
    "model_flag 1634.5000\nmodel_flag_after_clear 0\n",
    "model_flag 1634.5000\nmodel_cmp_end 1\nmodel_cmp_end 1\nmodel_flag_after_clear 0\n",
    "model_flag 1634.5000\nmodel_cmp_end q\nmodel_flag_after_clear 0\n",
    "",
])
def test_output_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        model_bench.read_model_output(text)


@pytest.mark.parametrize("text", [
    # CMP stuck at the tripped level, FLAG set again after the clear
    "model_flag 1634.5000\nmodel_cmp_end 0\nmodel_flag_after_clear 1\nmodel_flag 2900.0\n",
    "model_flag 1634.5000\nmodel_cmp_end 0\nmodel_flag_after_clear 0\n",
    "model_flag 1634.5000\nmodel_cmp_end 1\nmodel_flag_after_clear 1\n",
    "model_flag 1634.5000\nmodel_cmp_end x\nmodel_flag_after_clear 0\n",
    "model_flag early 1200.0000\nmodel_cmp_end 1\nmodel_flag_after_clear 0\n",
    "model_flag none\nmodel_cmp_end 1\nmodel_flag_after_clear 0\n",
    "model_flag 16x4\nmodel_cmp_end 1\nmodel_flag_after_clear 0\n",
])
def test_flag_time_refuses_a_bad_run(text):
    with pytest.raises(MeasureError):
        model_bench.flag_time(model_bench.read_model_output(text), 1)


def test_flag_time_reads_the_idle_level_from_pol():
    # the same run is good for POL 1 and refused for POL 0
    run = model_bench.read_model_output(GOOD)
    assert model_bench.flag_time(run, 1) == pytest.approx(1.6345e-6)
    with pytest.raises(MeasureError):
        model_bench.flag_time(run, 0)


# ------------------------------------------------------------------
# offsets of the modes
# ------------------------------------------------------------------
def test_mode_offsets_are_means():
    errors = [(0, 0, -0.1e-3), (0, 0, -0.3e-3), (0, 1, 0.2e-3), (1, 0, 1e-3), (1, 1, -2e-3),
              (1, 1, -4e-3)]
    offsets = model_bench.mode_offsets(errors)
    assert offsets[(0, 0)] == pytest.approx(-0.2e-3)
    assert offsets[(0, 1)] == pytest.approx(0.2e-3)
    assert offsets[(1, 0)] == pytest.approx(1e-3)
    assert offsets[(1, 1)] == pytest.approx(-3e-3)
    assert model_bench.mode_offsets(errors[::-1]) == offsets


def test_mode_offsets_need_every_mode():
    with pytest.raises(MeasureError):
        model_bench.mode_offsets([(0, 0, 0.0), (0, 1, 0.0), (1, 0, 0.0)])


# ------------------------------------------------------------------
# case table read from the pulse deck
# ------------------------------------------------------------------
DECK = """set names = ( gnd_m0v15_over rail_1v95_under )
compose case_sel  values 1       0
compose case_pol  values 0       1
compose case_thr  values (-0.15) 1.95
compose case_idle values (-0.25) 2.05
"""


def test_pulse_cases_known():
    assert model_bench.pulse_cases(DECK) == (
        ("gnd_m0v15_over", 1, 0, -0.15, -0.25),
        ("rail_1v95_under", 0, 1, 1.95, 2.05),
    )


def test_pulse_cases_from_the_deck():
    cases = model_bench.CASES
    assert len(cases) == 14
    assert cases[0] == ("rail_1v55_under", 0, 1, 1.55, 1.80)
    assert cases[-1] == ("gnd_0v05_over", 1, 0, 0.05, 0.0)
    assert {(sel, pol) for _, sel, pol, _, _ in cases} == {(0, 0), (0, 1), (1, 0), (1, 1)}


@pytest.mark.parametrize("text", [
    "",
    DECK.replace("compose case_idle values (-0.25) 2.05\n", ""),
    DECK.replace("values 1       0", "values 1"),
    DECK.replace("(-0.15) 1.95", "(-0.15) 1.9x"),
    DECK.replace("values 0       1", "values 0       2"),
    DECK + "compose case_pol  values 0 1\n",
    DECK + "set names = ( a b )\n",
])
def test_pulse_cases_garbled(text):
    with pytest.raises(MeasureError):
        model_bench.pulse_cases(text)
