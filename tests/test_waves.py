# ------------------------------------------------------------------
# test_waves.py  --  crossing, delay and worst-case primitives
# ------------------------------------------------------------------
import pytest

from nowsem_meas import (MeasureError, read_wrdata, crossing, value_at,
                         trip_level, delay, worst, settle_time)

T = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 1.0, 2.0, 3.0, 4.0]
STEP = [0.0, 0.0, 0.0, 1.8, 1.8]


# ------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------
def test_crossing_known_answer():
    assert crossing(T, RAMP, 2.5, "rise") == pytest.approx(2.5)
    assert crossing(T, RAMP, 0.5, "rise") == pytest.approx(0.5)


def test_crossing_wrong_edge_finds_nothing():
    assert crossing(T, RAMP, 2.5, "fall") is None
    falling = [4.0 - y for y in RAMP]
    assert crossing(T, falling, 1.0, "fall") == pytest.approx(3.0)
    assert crossing(T, falling, 1.0, "rise") is None


def test_crossing_respects_start():
    wave = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert crossing(T, wave, 1.0, "rise") == pytest.approx(0.5)
    assert crossing(T, wave, 1.0, "rise", start=1.0) == pytest.approx(2.5)


def test_crossing_unknown_edge_fails():
    with pytest.raises(MeasureError):
        crossing(T, RAMP, 1.0, "up")


def test_value_at_interpolates_and_refuses_outside():
    assert value_at(T, RAMP, 1.25) == pytest.approx(1.25)
    with pytest.raises(MeasureError):
        value_at(T, RAMP, 5.0)


# ------------------------------------------------------------------
# trip and delay
# ------------------------------------------------------------------
def test_trip_level_reads_input_at_output_edge():
    assert trip_level(T, RAMP, STEP, 0.9, "rise") == pytest.approx(2.5)


def test_trip_level_without_output_edge_fails():
    with pytest.raises(MeasureError):
        trip_level(T, RAMP, STEP, 0.9, "fall")


def test_delay_known_answer_and_sign():
    # input crosses 1.0 at t = 1.0, output crosses 0.9 at t = 2.5
    assert delay(T, RAMP, STEP, 1.0, "rise", 0.9) == pytest.approx(1.5)
    falling = [4.0 - y for y in RAMP]
    assert delay(T, falling, STEP, 3.0, "fall", 0.9) == pytest.approx(1.5)


def test_delay_output_before_input_is_none():
    # the input reaches 3.5 only after the output has risen
    assert delay(T, RAMP, STEP, 3.5, "rise", 0.9) is None


def test_delay_input_never_reaching_trip_fails():
    with pytest.raises(MeasureError):
        delay(T, RAMP, STEP, 1.0, "fall", 0.9)


# ------------------------------------------------------------------
# worst case
# ------------------------------------------------------------------
def test_worst_keeps_sign_in_both_orders():
    assert worst([-5.0, 3.0]) == -5.0
    assert worst([3.0, -5.0]) == -5.0
    assert worst([5.0, -3.0]) == 5.0
    assert worst([-3.0, 5.0]) == 5.0


def test_worst_of_nothing_or_missing_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, None])
    with pytest.raises(MeasureError):
        worst([None, 1.0])


# ------------------------------------------------------------------
# settling
# ------------------------------------------------------------------
def test_settle_time_known_answer():
    t = [float(i) for i in range(11)]
    y = [0, 2, 4, 6, 8, 10, 10, 10, 10, 10, 10]
    # 5% band of 10 is 9.5, reached between 4 and 5
    assert settle_time(t, y, 10.0, 0.05) == pytest.approx(4.75)
    assert settle_time(t, y, 10.0, 0.25) == pytest.approx(3.75)


def test_settle_time_unsettled_is_none():
    assert settle_time([0.0, 1.0, 2.0], [0.0, 5.0, 8.0], 10.0, 0.05) is None


def test_settle_time_counts_late_excursion():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    y = [10.0, 10.0, 10.0, 5.0, 10.0, 10.0]
    assert settle_time(t, y, 10.0, 0.05) == pytest.approx(3.9)


# ------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------
def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    data = read_wrdata(str(path), ["a", "b"])
    assert data["time"] == [0.0, 1.0]
    assert data["a"] == [1.0, 3.0]
    assert data["b"] == [2.0, 4.0]


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.txt"), ["a"])


@pytest.mark.parametrize("text", [
    "0 1\n1 x\n",                # not a number
    "0 1\n1 2 3\n",              # wrong field count
    "0 1 0 2\n1 3 2 4\n",        # scales disagree (two vectors)
    "0 1\n",                     # one point
    "0 1\n1 nan\n",              # not finite
    "0 1\n1 2\n0.5 3\n",         # scale turns back
    "",                          # empty
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    names = ["a", "b"] if text.startswith("0 1 0 2") else ["a"]
    with pytest.raises(MeasureError):
        read_wrdata(str(path), names)


def test_read_wrdata_falling_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("2 0\n1 1\n0 2\n")
    data = read_wrdata(str(path), ["a"])
    assert crossing(data["time"], data["a"], 0.5, "rise") == pytest.approx(1.5)
