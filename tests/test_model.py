# ------------------------------------------------------------------
# test_model.py  --  head model in Icarus against its equations
# ------------------------------------------------------------------
import math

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
