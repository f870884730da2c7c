# ------------------------------------------------------------------
# model_bench.py  --  block runs, model fit and Icarus comparison
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import fit
from .environment import read_environment
from .post import bracket_trip
from .waves import MeasureError, read_wrdata, crossing, value_at, delay, worst

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "model")
MODEL = os.path.join(ROOT, "model")

# two ngspice runs at a time, one thread each
WORKERS = 2

# input edges
EDGE = 10e-9

# ------------------------------------------------------------------
# cases: name, SEL, POL, threshold, idle level
# ------------------------------------------------------------------
# The pulse bench's cases, read from its deck so that the two benches
# cannot drift apart: both ends of each threshold range in every mode,
# then the comparator's hand-over band.
PULSE_DECK = os.path.join(ROOT, "benches", "pulse.sp")
CASE_NAMES = re.compile(r"^set names = \((.*)\)\s*$")
CASE_VALUES = re.compile(r"^compose case_(sel|pol|thr|idle)\s+values\s+(.*)$")


def pulse_cases(text):
    """(name, SEL, POL, threshold, idle level) of every case in the
    pulse deck's text, from its names line and its four compose lines."""
    names, columns = None, {}
    for line in text.splitlines():
        found = CASE_NAMES.match(line)
        if found:
            if names is not None:
                raise MeasureError("the pulse deck sets its case names twice")
            names = found.group(1).split()
        found = CASE_VALUES.match(line)
        if found:
            if found.group(1) in columns:
                raise MeasureError(f"the pulse deck composes case_{found.group(1)} twice")
            try:
                columns[found.group(1)] = [float(word.strip("()")) for word in found.group(2).split()]
            except ValueError:
                raise MeasureError(f"case_{found.group(1)}: {found.group(2)!r} is not a list of numbers") from None
    if not names:
        raise MeasureError("the pulse deck names no cases")
    for column in ("sel", "pol", "thr", "idle"):
        if column not in columns:
            raise MeasureError(f"the pulse deck composes no case_{column}")
        if len(columns[column]) != len(names):
            raise MeasureError(f"case_{column} holds {len(columns[column])} values for {len(names)} cases")
    for column in ("sel", "pol"):
        if any(value not in (0.0, 1.0) for value in columns[column]):
            raise MeasureError(f"case_{column} holds a value other than 0 or 1")
    return tuple((name, int(sel), int(pol), thr, idle) for name, sel, pol, thr, idle
                 in zip(names, columns["sel"], columns["pol"], columns["thr"], columns["idle"]))


with open(PULSE_DECK) as deck:
    CASES = pulse_cases(deck.read())

# head excursion: clear released at 1.01 us, edge at 1.5 us, 300 ns
EXCURSION_START = 1.5e-6
EXCURSION_LENGTH = 300e-9

# follower steps: from the nominal level to each level and back, the
# reference 40 mV inside the level, so the shifted pair crosses zero
# with the head's overdrive; 1 us for each move of the reference, the
# step and the return
FOLLOWER_IDLE = {"rail": 1.80, "ground": 0.0}
FOLLOWER_OTHER_REFERENCE = {"rail": -0.15, "ground": 1.55}
FOLLOWER_LEVELS = {
    "rail":   (1.51, 1.60, 1.70, 1.99, 1.90),
    "ground": (0.29, 0.20, 0.10, -0.19, -0.10),
}
FOLLOWER_DWELL = 1e-6
OVERDRIVE = 0.04

# comparator schedule at each common mode: for every overdrive, 2 us
# 250 mV below INR, 1.5 us at the overdrive above, 2 us 250 mV above,
# 1.5 us at the overdrive below
COMPARATOR_MODES = (0.45, 0.75, 1.05)
OVERDRIVES = (0.015, 0.025, 0.040, 0.060, 0.080)
IDLE_OFFSET = 0.25
IDLE_TIME = 2e-6
DECIDE_TIME = 1.5e-6


# ------------------------------------------------------------------
# environment
# ------------------------------------------------------------------
def environment():
    return read_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                             "SIGNOFF_TEMP"))


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------
def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def follower_schedule(kind):
    """Input and reference waveforms of one follower run, with each
    step as (edge time, idle, level, reference)."""
    idle = FOLLOWER_IDLE[kind]
    pin = [(0.0, idle)]
    reference = []
    edges = []
    t = FOLLOWER_DWELL
    for level in FOLLOWER_LEVELS[kind]:
        toward = 1 if level > idle else -1
        target = level - toward * OVERDRIVE
        reference += [(t - FOLLOWER_DWELL, reference[-1][1] if reference else target),
                      (t - FOLLOWER_DWELL + EDGE, target)]
        pin += [(t, idle), (t + EDGE, level), (t + FOLLOWER_DWELL, level),
                (t + FOLLOWER_DWELL + EDGE, idle)]
        edges.append((t, idle, level, target))
        t += 3 * FOLLOWER_DWELL
    stop = t - FOLLOWER_DWELL
    pin.append((stop, idle))
    reference.append((stop, reference[-1][1]))
    return pin, reference, edges, stop


def compose(template, name, env, lines):
    """Writes a runnable deck into its own folder of the run folder: the
    template's title line, the corner's header and netlist, the lines
    given, then the rest of the template."""
    with open(os.path.join(BENCHES, template)) as handle:
        title, body = handle.read().split("\n", 1)
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    text = [title,
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"]
    text += lines
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write("\n".join(text) + "\n" + body)
    return name


def follower_deck(env, kind):
    pin, reference, edges, stop = follower_schedule(kind)
    stepped, moved = pwl(pin), pwl(reference)
    other = FOLLOWER_OTHER_REFERENCE[kind]
    lines = [f".param sel = {0 if kind == 'rail' else 1}",
             f".param t_stop = {stop:.9g}",
             f"vrail rail_s 0 {stepped if kind == 'rail' else FOLLOWER_IDLE['rail']}",
             f"vlgnd lgnd_s 0 {stepped if kind == 'ground' else FOLLOWER_IDLE['ground']}",
             f"vvrh  vrh_s  0 {moved if kind == 'rail' else other}",
             f"vvrl  vrl_s  0 {moved if kind == 'ground' else other}"]
    return compose("follower.sp", f"follower_{kind}", env, lines), edges


def comparator_schedule(cm):
    points = [(0.0, cm - IDLE_OFFSET)]
    edges = []
    t = IDLE_TIME
    for overdrive in OVERDRIVES:
        for sign in (1, -1):
            points += [(t, cm - sign * IDLE_OFFSET), (t + EDGE, cm + sign * overdrive)]
            edges.append((t, sign, overdrive))
            t += DECIDE_TIME
            points += [(t, cm + sign * overdrive), (t + EDGE, cm + sign * IDLE_OFFSET)]
            t += IDLE_TIME
    points.append((t, cm + IDLE_OFFSET))
    return points, edges, t


def comparator_deck(env, cm):
    points, edges, stop = comparator_schedule(cm)
    name = f"comparator_{cm * 1000:.0f}mv"
    lines = [f".param t_stop = {stop:.9g}",
             f"vins ins_s 0 {pwl(points)}",
             f"vinr inr_s 0 {cm:.9g}"]
    return compose("comparator.sp", name, env, lines), edges


def head_deck(env, case):
    name, sel, pol, threshold, idle = case
    stepped = (f"vidle {'rail_s' if sel == 0 else 'lgnd_s'} excursion {idle}\n"
               f"vexc excursion 0 pwl(0 0 {EXCURSION_START:.9g} 0 "
               f"{EXCURSION_START + EDGE:.9g} {{pa}} "
               f"{EXCURSION_START + EXCURSION_LENGTH:.9g} {{pa}} "
               f"{EXCURSION_START + EXCURSION_LENGTH + EDGE:.9g} 0)")
    other = (f"vother lgnd_s 0 {FOLLOWER_IDLE['ground']}" if sel == 0
             else f"vother rail_s 0 {FOLLOWER_IDLE['rail']}")
    lines = [f".param csel = {sel}", f".param cpol = {pol}",
             f".param cthr = {threshold}", f".param cidle = {idle}",
             stepped, other]
    return compose("head.sp", f"head_{name}", env, lines)


# ------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------
FAILURE = re.compile(r"error|not available|timestep too small|singular matrix"
                     r"|no convergence|aborted", re.IGNORECASE)


def simulate(env, name):
    """Runs one deck in the run folder. Any exit status but zero, a
    missing end line or an error line in its log fails it."""
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    log = os.path.join(folder, "deck.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        return f"{name}: ngspice exited with {status}, see {name}/deck.log"
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        return f"{name}: {bad[0].strip()!r} in {name}/deck.log"
    if "model_deck_done" not in text:
        return f"{name}: the deck did not reach its end"
    return None


def simulate_all(env, names):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        problems = [p for p in pool.map(lambda n: simulate(env, n), names) if p]
    if problems:
        raise MeasureError("; ".join(problems))


# ------------------------------------------------------------------
# follower runs: gains, currents and slew capacitances
# ------------------------------------------------------------------
# the signal follower has four of the five units of its pair's sink
SIGNAL_SHARE = 0.8
SETTLED = 20e-9
COPIES = (("1", "one unit"), ("2", "two units"))


def measure_followers(env):
    """Per follower: the gain and signal current at one unit, and C for
    each direction of the shifted output, fitted over both currents."""
    result = {}
    residuals = []
    for kind in ("rail", "ground"):
        folder = os.path.join(env["SIGNOFF_DIR"], f"follower_{kind}")
        waves = read_wrdata(os.path.join(folder, "follower_waves.txt"),
                            ["rail", "lgnd", "shifted1", "shifted2"])
        currents = read_wrdata(os.path.join(folder, "follower_currents.txt"),
                               ["sink1", "sink2", "nbias1", "nbias2"])
        _, _, edges, _ = follower_schedule(kind)
        t = waves["time"]
        current = {}
        for copy, _ in COPIES:
            current[copy] = SIGNAL_SHARE * abs(value_at(currents["time"], currents["sink" + copy],
                                                        edges[0][0] - SETTLED))
            if current[copy] <= 0:
                raise MeasureError(f"follower {kind}: copy {copy} carries no current")
        input_steps, output_steps = [], []
        groups = {"rise": [], "fall": []}
        for start, idle, level, _ in edges:
            direction = "rise" if level > idle else "fall"
            for copy, label in COPIES:
                shifted = waves["shifted" + copy]
                before = value_at(t, shifted, start - SETTLED)
                after = value_at(t, shifted, start + FOLLOWER_DWELL - SETTLED)
                if before * after >= 0:
                    raise MeasureError(f"follower {kind}: the step to {level} V at {label} "
                                       f"does not cross the reference")
                zero = crossing(t, shifted, 0.0, direction, start, start + FOLLOWER_DWELL)
                if zero is None:
                    raise MeasureError(f"follower {kind}: the shifted pair never crosses zero "
                                       f"after the step to {level} V at {label}")
                groups[direction].append((before, after, current[copy], zero - start))
                if copy == "1":
                    input_steps.append(level - idle)
                    output_steps.append(after - before)
        result[kind] = {"gain": fit.follower_gain(input_steps, output_steps),
                        "current": current["1"]}
        for direction, steps in groups.items():
            capacitance = fit.fit_follower_capacitance(steps, EDGE)
            result[kind][direction] = capacitance
            for before, after, amps, measured in steps:
                model = fit.follower_zero_time(before, after, EDGE, amps, capacitance)
                residuals.append(model - measured)
    rms = (sum(r * r for r in residuals) / len(residuals)) ** 0.5
    return result, rms


# ------------------------------------------------------------------
# comparator runs: delay against overdrive and current
# ------------------------------------------------------------------
def measure_comparator(env, half):
    points = []
    unit = []
    for cm in COMPARATOR_MODES:
        name = f"comparator_{cm * 1000:.0f}mv"
        folder = os.path.join(env["SIGNOFF_DIR"], name)
        waves = read_wrdata(os.path.join(folder, "comparator_waves.txt"),
                            ["diff1", "diff2", "cmp1", "cmp2"])
        currents = read_wrdata(os.path.join(folder, "comparator_currents.txt"),
                               ["nbias1", "nbias2"])
        _, edges, _ = comparator_schedule(cm)
        t = waves["time"]
        current = {copy: abs(value_at(currents["time"], currents["nbias" + copy],
                                      IDLE_TIME - SETTLED)) for copy, _ in COPIES}
        unit.append(current["1"])
        for start, sign, overdrive in edges:
            edge = "rise" if sign > 0 else "fall"
            for copy, label in COPIES:
                idle = value_at(t, waves["cmp" + copy], start - SETTLED)
                if (idle > half) == (sign > 0):
                    raise MeasureError(f"{name}: CMP at {label} rests on the wrong side "
                                       f"before the {edge} at {overdrive * 1e3:.0f} mV")
                t_in = crossing(t, waves["diff" + copy], 0.0, edge, start, start + DECIDE_TIME)
                t_out = crossing(t, waves["cmp" + copy], half, edge, start, start + DECIDE_TIME)
                if t_in is None or t_out is None or t_out <= t_in:
                    raise MeasureError(f"{name}: no {edge} decision at {overdrive * 1e3:.0f} mV "
                                       f"and {label}")
                points.append((edge, overdrive, current[copy], t_out - t_in))
    return points, sum(unit) / len(unit)


def write_comparator_points(env, points, comparator, ut):
    """Each comparator run's delay beside the fitted equation's, for
    the datasheet's plot of delay against overdrive."""
    path = os.path.join(env["SIGNOFF_DIR"], "comparator_points.csv")
    with open(path, "w") as handle:
        handle.write("edge,overdrive_mv,current_ua,extracted_ns,model_ns\n")
        for edge, overdrive, current, measured in points:
            modelled = fit.comparator_delay(overdrive, current, comparator[f"t0_{edge}"],
                                            comparator[f"q_{edge}"], comparator["n"], ut)
            handle.write(f"{edge},{overdrive * 1e3:.6g},{current * 1e6:.6g},"
                         f"{measured * 1e9:.6g},{modelled * 1e9:.6g}\n")


# ------------------------------------------------------------------
# head runs: static trip point, excursion, delay and logic delay
# ------------------------------------------------------------------
def measure_head(env, case, half):
    name, sel, pol, threshold, idle = case
    folder = os.path.join(env["SIGNOFF_DIR"], f"head_{name}")
    trip = bracket_trip(os.path.join(folder, "head_trip.txt"), half)
    waves = read_wrdata(os.path.join(folder, "head_waves.txt"),
                        ["pin", "ins", "inr", "cmp", "flag"])
    t = waves["time"]
    edge = "fall" if pol else "rise"
    before = EXCURSION_START - 50e-9
    if value_at(t, waves["flag"], before) > half:
        raise MeasureError(f"{name}: FLAG is set before the excursion")
    latency = delay(t, waves["pin"], waves["flag"], trip, edge, half, before)
    if latency is None:
        raise MeasureError(f"{name}: the head missed its 300 ns excursion")
    if latency > EXCURSION_LENGTH + 200e-9:
        raise MeasureError(f"{name}: FLAG came after the excursion had ended")
    t_cmp = crossing(t, waves["cmp"], half, edge, before)
    t_flag = crossing(t, waves["flag"], half, "rise", before)
    if t_cmp is None or t_flag is None or t_flag <= t_cmp:
        raise MeasureError(f"{name}: CMP did not switch before FLAG")
    level = value_at(t, waves["pin"], EXCURSION_START + EXCURSION_LENGTH / 2)
    return {"trip": trip, "level": level, "delay": latency, "logic": t_flag - t_cmp}


def mode_offsets(errors):
    """Mean trip error of each mode (SEL, POL) from (sel, pol, error)
    of every case. Every mode must have a case."""
    groups = {(sel, pol): [] for sel in (0, 1) for pol in (0, 1)}
    for sel, pol, error in errors:
        groups[(sel, pol)].append(error)
    for mode, values in groups.items():
        if not values:
            raise MeasureError(f"no head case in mode SEL {mode[0]}, POL {mode[1]}")
    return {mode: sum(values) / len(values) for mode, values in groups.items()}


# ------------------------------------------------------------------
# head model in Icarus
# ------------------------------------------------------------------
MODEL_STEP_NS = 0.1
FLAG_LINE = re.compile(r"^model_flag (\S+)(?: (\S+))?$")
STATE_LINE = re.compile(r"^model_(cmp_end|flag_after_clear) ([01xz])$")


def model_parameters(follower, comparator, compare_i, offsets, logic, celsius):
    return {
        "OFFSET_RAIL_RISE":     offsets[(0, 0)],
        "OFFSET_RAIL_FALL":     offsets[(0, 1)],
        "OFFSET_GROUND_RISE":   offsets[(1, 0)],
        "OFFSET_GROUND_FALL":   offsets[(1, 1)],
        "FOLLOW_I_RAIL":        follower["rail"]["current"],
        "FOLLOW_I_GROUND":      follower["ground"]["current"],
        "FOLLOW_C_RAIL_RISE":   follower["rail"]["rise"],
        "FOLLOW_C_RAIL_FALL":   follower["rail"]["fall"],
        "FOLLOW_C_GROUND_RISE": follower["ground"]["rise"],
        "FOLLOW_C_GROUND_FALL": follower["ground"]["fall"],
        "GAIN_RAIL":            follower["rail"]["gain"],
        "GAIN_GROUND":          follower["ground"]["gain"],
        "COMPARE_T0_RISE":      comparator["t0_rise"],
        "COMPARE_T0_FALL":      comparator["t0_fall"],
        "COMPARE_Q_RISE":       comparator["q_rise"],
        "COMPARE_Q_FALL":       comparator["q_fall"],
        "COMPARE_I":            compare_i,
        "COMPARE_N":            comparator["n"],
        "LOGIC_DELAY":          logic,
        "TEMPERATURE":          celsius + 273.15,
        "STEP":                 MODEL_STEP_NS,
    }


def compile_model(folder, parameters):
    os.makedirs(folder, exist_ok=True)
    command = ["iverilog", "-g2012", "-I", MODEL, "-o", "head_model.vvp"]
    for name, value in parameters.items():
        command += ["-P", f"head_model_tb.{name}={value:.12g}"]
    command += [os.path.join(BENCHES, "head_model_tb.sv"),
                os.path.join(MODEL, "nowsem_head_model.sv")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "iverilog.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")


def read_model_output(text):
    """The testbench's lines: every model_flag line as a (word, value)
    pair, CMP once the input is back and FLAG after the clear that
    follows, each as 0, 1, x or z."""
    flags = []
    states = {}
    for line in text.splitlines():
        flag = FLAG_LINE.match(line)
        state = STATE_LINE.match(line)
        if flag:
            flags.append(flag.groups())
        elif state:
            if state.group(1) in states:
                raise MeasureError(f"vvp printed model_{state.group(1)} twice")
            states[state.group(1)] = state.group(2)
    for name in ("cmp_end", "flag_after_clear"):
        if name not in states:
            raise MeasureError(f"vvp printed no model_{name} line")
    return {"flags": flags, "cmp_end": states["cmp_end"],
            "flag_after_clear": states["flag_after_clear"]}


def model_run(folder, sel, pol, threshold, idle, level, length=None):
    """One excursion through the model, length seconds from edge to
    edge (the testbench's 300 ns if None)."""
    command = ["vvp", "-n", "head_model.vvp", f"+sel={sel}", f"+pol={pol}",
               f"+threshold={threshold:.12g}", f"+idle={idle:.12g}", f"+level={level:.12g}"]
    if length is not None:
        command.append(f"+length={length * 1e9:.12g}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"vvp failed: {(done.stdout + done.stderr).strip()}")
    return read_model_output(done.stdout)


def flag_time(run, pol):
    """FLAG's one rise in seconds. The excursion must also leave CMP at
    its idle level, which is POL, and FLAG low after a clear."""
    if len(run["flags"]) != 1:
        raise MeasureError(f"vvp printed {len(run['flags'])} model_flag lines")
    word, value = run["flags"][0]
    if word == "none":
        raise MeasureError("the model missed the excursion")
    if word == "early":
        raise MeasureError(f"the model set FLAG before the excursion, at {value} ns")
    if run["cmp_end"] != str(pol):
        raise MeasureError(f"the model's CMP ends at {run['cmp_end']}, not at its idle level {pol}")
    if run["flag_after_clear"] != "0":
        raise MeasureError(f"the model's FLAG is {run['flag_after_clear']} after a clear")
    try:
        return float(word) * 1e-9
    except ValueError:
        raise MeasureError(f"model_flag {word!r} is not a time") from None


def model_flag_time(folder, sel, pol, threshold, idle, level):
    """FLAG's rise in the model, in seconds, for one excursion."""
    return flag_time(model_run(folder, sel, pol, threshold, idle, level), pol)


def model_delay(folder, case, head, trip):
    """Model's delay from the input crossing its trip point to FLAG."""
    _, sel, pol, threshold, idle = case
    level = head["level"]
    if (trip - idle) * (level - trip) <= 0:
        raise MeasureError(f"{case[0]}: the excursion does not pass the trip point")
    t_in = EXCURSION_START + EDGE * (trip - idle) / (level - idle)
    return model_flag_time(folder, sel, pol, threshold, idle, level) - t_in


# ------------------------------------------------------------------
# entry
# ------------------------------------------------------------------
def run(env):
    half = float(env["SIGNOFF_VDD"]) / 2
    celsius = float(env["SIGNOFF_TEMP"])

    names = [comparator_deck(env, cm)[0] for cm in COMPARATOR_MODES]
    names += [follower_deck(env, kind)[0] for kind in ("rail", "ground")]
    names += [head_deck(env, case) for case in CASES]
    simulate_all(env, names)

    follower, follower_rms = measure_followers(env)
    points, compare_i = measure_comparator(env, half)
    comparator, comparator_rms = fit.fit_comparator(points, fit.thermal_voltage(celsius))
    write_comparator_points(env, points, comparator, fit.thermal_voltage(celsius))
    heads = {case[0]: measure_head(env, case, half) for case in CASES}
    offsets = mode_offsets([(case[1], case[2], heads[case[0]]["trip"] - case[3]) for case in CASES])
    logic = sum(head["logic"] for head in heads.values()) / len(heads)

    parameters = model_parameters(follower, comparator, compare_i, offsets, logic, celsius)
    folder = os.path.join(env["SIGNOFF_DIR"], "model")
    compile_model(folder, parameters)

    # fitted parameters
    for kind in ("rail", "ground"):
        figure(f"follow_i_{kind}_ua", follower[kind]["current"] * 1e6)
        figure(f"follow_c_{kind}_rise_ff", follower[kind]["rise"] * 1e15)
        figure(f"follow_c_{kind}_fall_ff", follower[kind]["fall"] * 1e15)
        figure(f"gain_{kind}", follower[kind]["gain"])
    figure("follow_fit_rms_ns", follower_rms * 1e9)
    figure("compare_i_ua", compare_i * 1e6)
    figure("compare_t0_rise_ns", comparator["t0_rise"] * 1e9)
    figure("compare_t0_fall_ns", comparator["t0_fall"] * 1e9)
    figure("compare_q_rise_fc", comparator["q_rise"] * 1e15)
    figure("compare_q_fall_fc", comparator["q_fall"] * 1e15)
    figure("compare_n", comparator["n"])
    figure("compare_fit_rms_pct", comparator_rms * 100)
    for (sel, pol), offset in sorted(offsets.items()):
        mode = f"{'ground' if sel else 'rail'}_{'fall' if pol else 'rise'}"
        figure(f"offset_{mode}_mv", offset * 1e3)
    figure("logic_delay_ns", logic * 1e9)

    # each case, extracted head against the model
    errors = []
    for case in CASES:
        name = case[0]
        extracted = heads[name]["delay"]
        modelled = model_delay(folder, case, heads[name], heads[name]["trip"])
        errors.append(100.0 * (modelled - extracted) / extracted)
        figure(f"{name}_extracted_delay_ns", extracted * 1e9)
        figure(f"{name}_model_delay_ns", modelled * 1e9)
        figure(f"{name}_error_pct", errors[-1])
    figure("delay_error_pct", worst(errors))


def main(argv):
    if argv:
        print("usage: python3 -m nowsem_meas.model_bench", file=sys.stderr)
        return 2
    try:
        run(environment())
    except (MeasureError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
