# ------------------------------------------------------------------
# test_cosim.py  --  cosim sequence, stimulus and judging
# ------------------------------------------------------------------
import pytest

from nowsem_meas import cosim
from nowsem_meas.waves import MeasureError

VDD  = 1.8
STEP = 5e-9
FLAG_DELAY = 150e-9
CLR_DELAY  = 4e-9


# ------------------------------------------------------------------
# a synthetic run that does what the sequence expects
# ------------------------------------------------------------------
def clear_windows(sequence):
    """(start, end) of CLR at the pins, from reset and every write. A
    write at cycle c is taken at the edge c + 0.5 and CLR falls 33
    edges later."""
    windows = [(0.0, (sequence.reset_release + 2 + 33) * cosim.PERIOD)]
    for cycle in sorted(sequence.writes):
        edge = (cycle + 0.5) * cosim.PERIOD
        if windows and edge < windows[-1][1]:
            start = windows.pop()[0]
        else:
            start = edge + CLR_DELAY
        windows.append((start, edge + 33 * cosim.PERIOD + CLR_DELAY))
    return windows


def timestamp(flag_edge, release):
    """Counter at the flag edge plus the two synchroniser stages, from
    a plain count of clock edges."""
    count = 0
    edge = cosim.FIRST_EDGE
    while edge <= flag_edge:
        if edge > release:
            count += 1
        edge += cosim.PERIOD
    return count + 2


def synthetic(sequence, latency_shift=0, wrong_head=None):
    windows = clear_windows(sequence)
    hot = [(start, head) for start, head in sequence.excursions[0::2]]
    if wrong_head is not None:
        hot[0] = (hot[0][0], wrong_head)

    def clearing(when):
        return any(a <= when < b for a, b in windows)

    def flags(when):
        bits = 0
        for start, head in hot:
            edge = start + FLAG_DELAY
            if edge <= when and not any(edge <= a <= when for a, _ in windows):
                bits |= 1 << head
        return bits

    def event(when):
        for start, head in hot:
            edge = start + FLAG_DELAY
            if edge + 3 * cosim.PERIOD <= when and not any(edge <= a <= when for a, _ in windows):
                release = max(b for _, b in windows if b < start)
                return head, timestamp(edge, release) + latency_shift
        return None

    def rdata(when):
        cycle = int(when / cosim.PERIOD)
        read = next((r for r in sequence.reads if r.cycle == cycle), None)
        if read is None:
            return 0
        if read.addr == cosim.CONFIG:
            return cosim.config_word()
        found = event(when)
        if read.addr == cosim.TIMESTAMP:
            return found[1] if found else 0
        value = (flags(when) << 4) | (int(clearing(when)) << 8)
        if found:
            value |= 1 | (found[0] << 1)
        return value

    count = int(round(cosim.END / STEP)) + 1
    data = {name: [] for name in ["time"] + cosim.NODES}
    for i in range(count):
        when = i * STEP
        bits, word = flags(when), rdata(when)
        data["time"].append(when)
        for k in range(4):
            data[f"flag{k}"].append(VDD * ((bits >> k) & 1))
        data["clr"].append(VDD * clearing(when))
        data["halt"].append(0.0)
        for k in range(16):
            data[f"rdata{k}"].append(float((word >> k) & 1))
    return data


@pytest.fixture(scope="module")
def sequence():
    return cosim.published_sequence()


@pytest.fixture(scope="module")
def clean(sequence):
    return synthetic(sequence)


# ------------------------------------------------------------------
# configuration and stimulus
# ------------------------------------------------------------------
def test_config_word_known_answer():
    # EN all, SEL on heads 2 and 3, POL on heads 0 and 3
    assert cosim.config_word() == 0x9CF


def test_excursions_go_past_the_threshold_on_the_tripping_side():
    assert cosim.excursion_level(0) == pytest.approx(1.61)
    assert cosim.excursion_level(1) == pytest.approx(1.89)
    assert cosim.excursion_level(2) == pytest.approx(0.14)
    assert cosim.excursion_level(3) == pytest.approx(-0.14)


def test_vectors_clock_reset_and_write(sequence):
    lines = cosim.vector_lines(sequence)
    rows = {float(line.split()[0]): line.split()[1:] for line in lines[1:]}
    assert rows[0.0][:2] == ["0s", "0s"]
    assert rows[50e-9][0] == "1s"
    assert rows[100e-9][0] == "0s"
    assert rows[300e-9][1] == "0s"
    assert rows[400e-9][1] == "1s"
    write = rows[800e-9]
    assert write[2] == "1s"
    assert write[3:7] == ["0s"] * 4
    word = int("".join(state[0] for state in write[7:23]), 2)
    assert word == 0x9CF
    assert rows[900e-9][2] == "0s"
    clear = rows[6400e-9]
    assert clear[2] == "1s"
    assert clear[3:7] == ["0s", "0s", "0s", "1s"]
    assert all(len(row) == 23 for row in rows.values())


def test_cpu_lines_change_half_a_period_from_rising_edges(sequence):
    assert cosim.cpu_line_errors(cosim.vector_lines(sequence)) == []


def test_cpu_lines_at_rising_edges_are_found(sequence):
    lines = cosim.vector_lines(sequence)
    rows = [line.split() for line in lines[1:]]
    late = [lines[0], " ".join(rows[0])]
    for before, row in zip(rows, rows[1:]):
        late.append(" ".join(row[:3] + before[3:]))
    changes = sum(before[3:] != row[3:] for before, row in zip(rows, rows[1:]))
    errors = cosim.cpu_line_errors(late)
    assert errors[0] == pytest.approx(850e-9)
    assert len(errors) == changes > 20


@pytest.mark.parametrize("change", ["drop", "no_clock"])
def test_garbled_vectors_fail(sequence, change):
    lines = cosim.vector_lines(sequence)
    if change == "drop":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    else:
        lines = [lines[0]] + [line.split(" ", 1)[0] + " 0s " + line.split(" ", 2)[2] for line in lines[1:]]
    with pytest.raises(MeasureError):
        cosim.cpu_line_errors(lines)


def test_stimulus_drives_only_the_watched_pin(sequence):
    lines = cosim.stimulus_lines(sequence)
    by_name = {line.split()[0]: line for line in lines[1:]}
    assert by_name["vvrh0"].split()[-1] == "1.6500"
    assert by_name["vvrl2"].split()[-1] == "0.1000"
    assert "1.6100" in by_name["vrail0"]
    assert "0.1400" in by_name["vlgnd2"]
    assert "pwl" not in by_name["vrail2"]
    assert "pwl" not in by_name["vlgnd0"]
    assert "4.520000e-06 1.8000 4.530000e-06 1.6100" in by_name["vrail0"]


# ------------------------------------------------------------------
# fields and counting
# ------------------------------------------------------------------
def test_status_fields_known_answer():
    fields = cosim.status_fields(0b10_0101_0101)
    assert fields == {"event": 1, "head": 2, "flags": 5, "clearing": 0, "multi": 1}
    fields = cosim.status_fields(0b01_1000_0110)
    assert fields == {"event": 0, "head": 3, "flags": 8, "clearing": 1, "multi": 0}


def test_largest_step_known_answer():
    assert cosim.largest_step([0.0, 1e-9, 3e-9, 4e-9]) == pytest.approx(2e-9)
    assert cosim.largest_step([0.0, 2e-9, 3e-9, 4e-9]) == pytest.approx(2e-9)
    assert cosim.largest_step([0.0, 1e-9, 2e-9, 4e-9]) == pytest.approx(2e-9)


@pytest.mark.parametrize("times", [[0.0], [0.0, 2e-9, 2e-9], [0.0, 2e-9, 1e-9]])
def test_garbled_time_points_fail(times):
    with pytest.raises(MeasureError):
        cosim.largest_step(times)


def test_counter_known_answer():
    assert cosim.edges_up_to(49e-9) == 0
    assert cosim.edges_up_to(51e-9) == 1
    assert cosim.edges_up_to(151e-9) == 2
    # CLR falls 4 ns after the edge at 4.15 us; edges at 4.25 to 4.55 us count
    assert cosim.counter_at(4.6e-6, 4.154e-6) == 4
    assert cosim.counter_at(4.54e-6, 4.154e-6) == 3
    assert cosim.counter_at(4.154e-6, 4.6e-6) == -4


# ------------------------------------------------------------------
# judging
# ------------------------------------------------------------------
def test_clean_run_has_no_errors(sequence, clean):
    result = cosim.judge(clean, sequence, VDD)
    assert result.errors == 0
    assert result.checks == 161
    assert result.latencies == [2, 2, 2, 2]


def test_late_timestamp_is_an_error(sequence):
    result = cosim.judge(synthetic(sequence, latency_shift=2), sequence, VDD)
    assert result.latencies == [4, 4, 4, 4]
    assert result.errors == 4


def test_early_timestamp_is_an_error(sequence):
    result = cosim.judge(synthetic(sequence, latency_shift=-3), sequence, VDD)
    assert result.latencies == [-1, -1, -1, -1]
    assert result.errors == 4


def test_hot_head_that_never_flags_fails(sequence):
    with pytest.raises(MeasureError, match="FLAG0 never rises"):
        cosim.judge(synthetic(sequence, wrong_head=2), sequence, VDD)


def test_wrong_head_field_is_counted(sequence, clean):
    data = {name: list(values) for name, values in clean.items()}
    read = next(r for r in sequence.reads if r.label == "head 1 hot" and r.addr == cosim.STATUS)
    for i, when in enumerate(data["time"]):
        if read.cycle * cosim.PERIOD <= when < (read.cycle + 1) * cosim.PERIOD:
            data["rdata1"][i] = 0.0
            data["rdata2"][i] = 0.0
    result = cosim.judge(data, sequence, VDD)
    assert result.errors == 1
    assert any("head 1 hot: STATUS.HEAD 0, expected 1, WRONG" in line for line in result.lines)


def test_flag_on_a_locked_out_head_is_counted(sequence, clean):
    data = {name: list(values) for name, values in clean.items()}
    for i, when in enumerate(data["time"]):
        if 5.5e-6 <= when < 6.4e-6:
            data["flag1"][i] = VDD
    result = cosim.judge(data, sequence, VDD)
    assert result.errors == 1


def test_short_run_fails(sequence, clean):
    data = {name: values[:-100] for name, values in clean.items()}
    with pytest.raises(MeasureError, match="stopped"):
        cosim.judge(data, sequence, VDD)


def test_halt_fails(sequence, clean):
    data = {name: list(values) for name, values in clean.items()}
    data["halt"][-1] = 1.0
    with pytest.raises(MeasureError, match="HALT"):
        cosim.judge(data, sequence, VDD)


def test_unknown_read_bit_fails(sequence, clean):
    data = {name: list(values) for name, values in clean.items()}
    data["rdata5"] = [0.5] * len(data["rdata5"])
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        cosim.judge(data, sequence, VDD)


def test_missing_release_fails(sequence, clean):
    data = {name: list(values) for name, values in clean.items()}
    data["clr"] = [VDD] * len(data["clr"])
    with pytest.raises(MeasureError):
        cosim.judge(data, sequence, VDD)


def test_wrdata_columns_in_node_order(sequence, clean, tmp_path):
    path = tmp_path / "cosim.txt"
    with open(path, "w") as handle:
        for i, when in enumerate(clean["time"]):
            handle.write(" ".join(f"{when:.9e} {clean[name][i]:.6e}" for name in cosim.NODES) + "\n")
    data = cosim.read_wrdata(str(path), cosim.NODES)
    assert cosim.judge(data, sequence, VDD).errors == 0


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        cosim.read_wrdata(str(tmp_path / "cosim.txt"), cosim.NODES)


# ------------------------------------------------------------------
# the ngspice log
# ------------------------------------------------------------------
CLEAN_LOG = """Note: Compatibility modes selected: hs a
Initial Transient Solution
No. of Data Rows : 16765
cosim: transient done
"""


def test_clean_log_passes():
    assert cosim.log_problems(CLEAN_LOG) == []


@pytest.mark.parametrize("line", [
    "Error: time reversal (1.0349999e-05->1.03496624e-05) in Icarus Shim VPI!",
    "tran simulation interrupted",
    "capture_cosim: X or Z output at 812.0 ns: clr x",
    "FATAL: benches/capture_cosim.sv:76: capture_cosim: run stopped",
    "Warning: mismatched XSPICE/co-simulator input counts: 26/27.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21",
])
def test_failure_lines_void_the_run(line):
    assert cosim.log_problems(CLEAN_LOG + line + "\n") == [line]


def test_log_without_end_mark_fails():
    problems = cosim.log_problems("Initial Transient Solution\n")
    assert len(problems) == 1 and "did not finish" in problems[0]
