# ------------------------------------------------------------------
# post.py  --  bench post-processing, figures for signoff
# ------------------------------------------------------------------
import os
import sys

from .waves import (MeasureError, read_wrdata, crossing, value_at,
                    delay, worst, settle_time)


# ------------------------------------------------------------------
# run folder
# ------------------------------------------------------------------
def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a run folder")
    return folder


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def case_lines(folder, tag, fields):
    """Lines 'TAG f1 f2 ...' that the deck echoed into run.log."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    cases = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0] != tag:
                continue
            if len(words) != fields + 1:
                raise MeasureError(f"run.log: garbled line {line.strip()!r}")
            cases.append(words[1:])
    if not cases:
        raise MeasureError(f"run.log: no {tag} lines")
    return cases


def figure(name, value):
    print(f"{name} = {value:.6g}")


# ngspice's note when gmin and source stepping have failed and an
# operating point comes from a short transient instead
FALLBACK = "Transient op started"


def solved_points(folder):
    """Refuses a run whose log shows an operating point that came from
    ngspice's transient fallback, whose end state need not be a DC
    solution and can decide a bisection step."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if FALLBACK in line:
                raise MeasureError(f"run.log line {number}: an operating point fell "
                                   f"back to a transient ({line.strip()!r})")


# ------------------------------------------------------------------
# pulse: detection, delay and follower lag of each excursion
# ------------------------------------------------------------------
# window start, flag check time and length of the two excursions
WINDOWS = (("300ns", 1.45e-6, 2.5e-6), ("100ns", 3.95e-6, 4.9e-6))


def pulse_case(data, trip, edge, half, windows=WINDOWS):
    """Per window: (detected, delay_s or None, lag_s or None)."""
    t = data["time"]
    results = {}
    for label, start, check in windows:
        early = value_at(t, data["flag"], start) > half
        late = value_at(t, data["flag"], check) > half
        detected = late and not early
        latency = delay(t, data["pin"], data["flag"], trip, edge, half, start)
        shifted = [s - r for s, r in zip(data["ins"], data["inr"])]
        t_in = crossing(t, data["pin"], trip, edge, start)
        t_shift = crossing(t, shifted, 0.0, edge, start)
        lag = None if t_shift is None else t_shift - t_in
        if detected and latency is None:
            raise MeasureError(f"{label}: FLAG rose before the input crossed "
                               f"the trip level on its {edge} edge")
        results[label] = (detected, latency if detected else None, lag)
    return results


def post_pulse(folder):
    solved_points(folder)
    half = supply() / 2
    missed = {"300ns": 0, "100ns": 0}
    delays = []
    lags = []
    errors = []
    cases = case_lines(folder, "pulse_case", 5)
    for name, head, sel, edge, threshold in cases:
        data = read_wrdata(os.path.join(folder, f"pulse_{name}.txt"),
                           ["pin", "ins", "inr", "flag"])
        trip = bracket_trip(os.path.join(folder, f"pulse_{name}_trip.txt"), half)
        errors.append((trip - float(threshold)) * 1e3)
        figure(f"{name}_trip_mv", errors[-1])
        for label, (detected, latency, lag) in pulse_case(data, trip, edge, half).items():
            if not detected:
                missed[label] += 1
                print(f"pulse: {name} missed the {label} excursion")
            if latency is not None:
                figure(f"{name}_{label}_delay_ns", latency * 1e9)
            if lag is not None:
                figure(f"{name}_{label}_lag_ns", lag * 1e9)
            if label == "300ns":
                if latency is not None:
                    delays.append(latency)
                if lag is not None:
                    lags.append(lag)
    figure("cases", len(cases))
    figure("trip_worst_mv", worst(errors))
    figure("missed", missed["300ns"])
    figure("missed_100ns", missed["100ns"])
    if missed["300ns"]:
        print("pulse: worst delay and lag are over the detected 300 ns cases only")
    if delays:
        figure("delay_worst_ns", max(delays) * 1e9)
    if lags:
        figure("lag_worst_ns", max(lags) * 1e9)


# ------------------------------------------------------------------
# head_pulse: one head alone, the pulse bench's 300 ns window
# ------------------------------------------------------------------
def post_head_pulse(folder):
    half = supply() / 2
    cases = case_lines(folder, "head_pulse_case", 2)
    if len(cases) != 1:
        raise MeasureError(f"run.log: {len(cases)} head_pulse_case lines, expected one")
    edge, threshold = cases[0]
    data = read_wrdata(os.path.join(folder, "head_pulse.txt"), ["pin", "ins", "inr", "flag"])
    trip = bracket_trip(os.path.join(folder, "head_pulse_trip.txt"), half)
    figure("trip_mv", (trip - float(threshold)) * 1e3)
    detected, latency, lag = pulse_case(data, trip, edge, half, WINDOWS[:1])["300ns"]
    if not detected:
        raise MeasureError("FLAG did not rise in the 300 ns window")
    if lag is None:
        raise MeasureError("INS never crossed INR after the input crossed the trip level")
    figure("delay_ns", latency * 1e9)
    figure("lag_ns", lag * 1e9)


# ------------------------------------------------------------------
# trip and tempco: bisected decision point
# ------------------------------------------------------------------
# widest last bracket that the decks' bisection may leave
BRACKET_V = 100e-6


def bracket_trip(path, half):
    """Input at which the comparator output crosses half supply, from the
    last bracket of a bisection: two points, the input not falling, the
    first untripped and the second tripped."""
    data = read_wrdata(path, ["cmp"])
    inputs, outputs = data["time"], data["cmp"]
    if len(inputs) != 2:
        raise MeasureError(f"{path}: {len(inputs)} points, a bracket has two")
    if inputs[1] < inputs[0]:
        raise MeasureError(f"{path}: bracket input falls")
    if inputs[1] - inputs[0] > BRACKET_V:
        raise MeasureError(f"{path}: bracket is {(inputs[1] - inputs[0]) * 1e6:.1f} uV wide")
    if not outputs[0] < half <= outputs[1]:
        raise MeasureError(f"{path}: bracket does not straddle half supply on a rising output")
    # Both states at one input: the output latch is bistable there, and
    # that input is the trip point to the source's resolution.
    if inputs[1] == inputs[0]:
        return inputs[0]
    return crossing(inputs, outputs, half, "rise")


def post_trip(folder):
    solved_points(folder)
    half = supply() / 2
    ranges = {"0": [], "1": []}
    for name, sel, threshold in case_lines(folder, "trip_case", 3):
        if sel not in ranges:
            raise MeasureError(f"trip: case {name} has selector {sel!r}")
        trip = bracket_trip(os.path.join(folder, f"trip_{name}.txt"), half)
        error = (trip - float(threshold)) * 1e3
        figure(f"{name}_mv", error)
        ranges[sel].append(error)
    for sel, label in (("0", "rail"), ("1", "gnd")):
        if not ranges[sel]:
            raise MeasureError(f"trip: no {label} thresholds were run")
        figure(f"{label}_worst_mv", worst(ranges[sel]))


def post_tempco(folder):
    solved_points(folder)
    half = supply() / 2
    trips = {}
    thresholds = {}
    for name, celsius, threshold in case_lines(folder, "tempco_case", 3):
        path = os.path.join(folder, f"tempco_{name}_{celsius}.txt")
        trips[(name, int(celsius))] = bracket_trip(path, half)
        thresholds[name] = float(threshold)
    drifts = []
    errors = []
    names = sorted({name for name, _ in trips})
    for name in names:
        if (name, 27) not in trips:
            raise MeasureError(f"tempco: no 27 C run for {name}")
        errors.append((trips[(name, 27)] - thresholds[name]) * 1e3)
        for celsius in (-40, 85):
            if (name, celsius) not in trips:
                raise MeasureError(f"tempco: no {celsius} C run for {name}")
            drift = (trips[(name, celsius)] - trips[(name, 27)]) * 1e3
            tag = f"m{-celsius}" if celsius < 0 else f"{celsius}"
            figure(f"{name}_drift_{tag}c_mv", drift)
            drifts.append(drift)
    figure("drift_worst_mv", abs(worst(drifts)))
    figure("trip_27c_worst_mv", worst(errors))


# ------------------------------------------------------------------
# start-up: bias up, heads armed, flags after the clear
# ------------------------------------------------------------------
CLEAR_RELEASE = 15.005e-6
BIAS_BAND_V = 1e-3


def post_startup(folder):
    half = supply() / 2
    heads = ["h0", "h1", "h2", "h3"]
    bias = read_wrdata(os.path.join(folder, "startup_bias.txt"), heads)
    trips = read_wrdata(os.path.join(folder, "startup_trip.txt"), heads)
    flags = read_wrdata(os.path.join(folder, "startup_flag.txt"), heads)

    bias_up = 0.0
    for head in heads:
        final = bias[head][-1]
        when = settle_time(bias["time"], bias[head], final, BIAS_BAND_V / abs(final))
        if when is None:
            raise MeasureError(f"startup: bias line {head} has not settled")
        bias_up = max(bias_up, when)

    armed = max(bias_up, CLEAR_RELEASE)
    false_flags = 0
    end = flags["time"][-1]
    for head in heads:
        t = trips["time"]
        high = [t[i] for i in range(len(t)) if trips[head][i] > half]
        if high and high[-1] >= end:
            armed = max(armed, end)
            print(f"startup: head {head} is still tripped at the end of the run")
        elif high:
            armed = max(armed, high[-1])
        t = flags["time"]
        if any(flags[head][i] > half for i in range(len(t)) if t[i] > CLEAR_RELEASE):
            false_flags += 1
            armed = max(armed, end)
            print(f"startup: head {head} latched after the clear")
    figure("bias_up_us", bias_up * 1e6)
    figure("armed_us", armed * 1e6)
    figure("false_flags", false_flags)


# ------------------------------------------------------------------
# bias: settling of every head's bias current after the ramp
# ------------------------------------------------------------------
def post_bias(folder):
    worst_time = 0.0
    lines = ["i0", "i1", "i2", "i3"]
    for (ramp,) in case_lines(folder, "bias_case", 1):
        ramp_s = parse_time(ramp)
        data = read_wrdata(os.path.join(folder, f"bias_{ramp}.txt"), lines)
        for line in lines:
            final = data[line][-1]
            when = settle_time(data["time"], data[line], final, 0.05)
            if when is None:
                raise MeasureError(f"bias: {line} has not settled after the {ramp} ramp")
            after = max(0.0, when - ramp_s)
            figure(f"ramp_{ramp}_{line}_ua", abs(final) * 1e6)
            figure(f"ramp_{ramp}_{line}_start_us", after * 1e6)
            worst_time = max(worst_time, after)
    figure("start_us", worst_time * 1e6)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_time(text):
    if text and text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


# ------------------------------------------------------------------
# entry
# ------------------------------------------------------------------
BENCHES = {"pulse": post_pulse, "head_pulse": post_head_pulse, "trip": post_trip,
           "tempco": post_tempco, "startup": post_startup, "bias": post_bias}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m nowsem_meas.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_folder())
    except (MeasureError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
