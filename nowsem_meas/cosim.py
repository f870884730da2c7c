# ------------------------------------------------------------------
# cosim.py  --  controller RTL against the transistor top
# ------------------------------------------------------------------
import bisect
import math
import os
import re
import shutil
import subprocess
import sys

from .environment import read_environment
from .waves import MeasureError, read_wrdata, crossing

# ------------------------------------------------------------------
# clock, CPU interface and registers
# ------------------------------------------------------------------
PERIOD     = 100e-9         # 10 MHz
FIRST_EDGE = 50e-9          # rising edges at FIRST_EDGE + k PERIOD
SAMPLE     = 40e-9          # read data taken 10 ns before the next rising edge
END        = 26.6e-6        # length of the deck's transient
MAX_STEP   = 2e-9           # the deck's largest time step, under the 5 ns output delay

CONFIG    = 0
CONTROL   = 1
STATUS    = 2
TIMESTAMP = 3

# ------------------------------------------------------------------
# heads and excursions
# ------------------------------------------------------------------
# input, polarity (1 trips on a fall) and threshold of each head
HEADS = (
    ("rail",   1,  1.65),
    ("rail",   0,  1.85),
    ("ground", 0,  0.10),
    ("ground", 1, -0.10),
)
IDLE      = {"rail": 1.80, "ground": 0.0}
UNUSED    = {"rail": -0.15, "ground": 1.55}     # the reference a head does not watch
OVERDRIVE = 0.040
EDGE      = 10e-9
WIDTH     = 300e-9

# nodes that the deck writes with wrdata, in this order
FLAGS = [f"flag{k}" for k in range(4)]
RDATA = [f"rdata{k}" for k in range(16)]
NODES = FLAGS + ["clr", "halt"] + RDATA


def config_word():
    """CONFIG value that arms every head in its mode of HEADS."""
    word = 0xF
    for k, (source, polarity, _) in enumerate(HEADS):
        if source == "ground":
            word |= 1 << (4 + k)
        if polarity:
            word |= 1 << (8 + k)
    return word


def excursion_level(head):
    source, polarity, threshold = HEADS[head]
    return threshold - OVERDRIVE if polarity else threshold + OVERDRIVE


# ------------------------------------------------------------------
# the published sequence
# ------------------------------------------------------------------
class Read:
    def __init__(self, cycle, addr, expect, label):
        self.cycle = cycle
        self.addr = addr
        self.expect = expect
        self.label = label

    @property
    def time(self):
        return self.cycle * PERIOD + SAMPLE


class Sequence:
    def __init__(self):
        self.reset_release = 0      # cycle at which rst_n rises
        self.writes = {}            # cycle: (addr, data)
        self.reads = []
        self.excursions = []        # (time, head)
        self.flag_checks = []       # (time, expected bits, label)

    def write(self, cycle, addr, data):
        self.writes[cycle] = (addr, data)

    def read(self, cycle, addr, expect, label):
        self.reads.append(Read(cycle, addr, expect, label))

    def cpu(self, cycle):
        """(we, addr, wdata) driven during a cycle."""
        if cycle in self.writes:
            addr, data = self.writes[cycle]
            return 1, addr, data
        for read in self.reads:
            if read.cycle == cycle:
                return 0, read.addr, 0
        return 0, CONFIG, 0


def published_sequence():
    """Reset, configuration, then each head hot in turn, a second head
    excited under the lockout, and a clear through CONTROL."""
    sequence = Sequence()
    idle_status = {"event": 0, "multi": 0, "flags": 0, "clearing": 0}
    clear_status = {"event": 0, "multi": 0, "flags": 0, "clearing": 1}

    # reset, then the configuration under the reset's clear
    sequence.reset_release = 4
    sequence.write(8, CONFIG, config_word())
    sequence.read(10, CONFIG, {"config": config_word()}, "configuration")
    sequence.flag_checks.append((2.99e-6, 0, "reset clear"))
    sequence.read(30, STATUS, clear_status, "reset clear")
    sequence.flag_checks.append((4.29e-6, 0, "armed"))
    sequence.read(43, STATUS, idle_status, "armed")

    # one round a head, 5.5 us each
    for k in range(4):
        start = 45 + 55 * k
        other = (k + 1) % 4
        phase = 20e-9 + 23e-9 * k
        hot = {"event": 1, "head": k, "multi": 0, "flags": 1 << k, "clearing": 0}
        name = f"head {k}"

        sequence.excursions.append((start * PERIOD + phase, k))
        sequence.flag_checks.append(((start + 6.9) * PERIOD, 1 << k, f"{name} hot"))
        sequence.read(start + 7, STATUS, hot, f"{name} hot")
        sequence.read(start + 8, TIMESTAMP, {"latency": (start * PERIOD + phase, k)},
                      f"{name} hot")

        sequence.excursions.append(((start + 10) * PERIOD + phase, other))
        sequence.flag_checks.append(((start + 16.9) * PERIOD, 1 << k, f"{name}, head {other} locked out"))
        sequence.read(start + 17, STATUS, hot, f"{name}, head {other} locked out")
        sequence.read(start + 18, TIMESTAMP, {"same_as": f"{name} hot"},
                      f"{name}, head {other} locked out")

        sequence.write(start + 19, CONTROL, 1)
        sequence.flag_checks.append(((start + 23.9) * PERIOD, 0, f"{name} clear"))
        sequence.read(start + 24, STATUS, clear_status, f"{name} clear")
        sequence.flag_checks.append(((start + 53.9) * PERIOD, 0, f"{name} cleared"))
        sequence.read(start + 54, STATUS, idle_status, f"{name} cleared")
    return sequence


# ------------------------------------------------------------------
# stimulus files
# ------------------------------------------------------------------
def vector_lines(sequence, end=END):
    """d_source lines: clk rst_n we addr[3:0] wdata[15:0], one line at
    every clock edge. CPU signals change with the falling edge."""
    lines = ["* generated by nowsem_meas.cosim: clk rst_n we addr[3:0] wdata[15:0]"]
    steps = int(round(end / (PERIOD / 2)))
    for i in range(steps + 1):
        cycle = i // 2
        we, addr, wdata = sequence.cpu(cycle)
        bits = [i % 2, int(cycle >= sequence.reset_release), we]
        bits += [(addr >> b) & 1 for b in range(3, -1, -1)]
        bits += [(wdata >> b) & 1 for b in range(15, -1, -1)]
        lines.append(f"{i * PERIOD / 2:.6e} " + " ".join(f"{bit}s" for bit in bits))
    return lines


def cpu_line_errors(lines):
    """Times at which the write strobe, address or write data change
    other than half a period from the nearest rising clock edge."""
    rises, changes = [], []
    clock, cpu = None, None
    for line in lines:
        if line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 24:
            raise MeasureError(f"vector line {line!r} does not hold a time and 23 states")
        when = float(words[0])
        if clock == "0s" and words[1] == "1s":
            rises.append(when)
        if cpu is not None and words[3:] != cpu:
            changes.append(when)
        clock, cpu = words[1], words[3:]
    if not rises or not changes:
        raise MeasureError("the vectors hold no rising clock edge or no change of the CPU lines")
    errors = []
    for when in changes:
        nearest = min(abs(when - rise) for rise in rises)
        if abs(nearest - PERIOD / 2) > 1e-12:
            errors.append(when)
    return errors


def pwl(idle, level, starts):
    points = [(0.0, idle)]
    for start in sorted(starts):
        points += [(start, idle), (start + EDGE, level),
                   (start + WIDTH, level), (start + WIDTH + EDGE, idle)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def stimulus_lines(sequence):
    """References and sense-pin sources of the four heads."""
    lines = ["* generated by nowsem_meas.cosim: references and sense pins"]
    for k, (source, _, threshold) in enumerate(HEADS):
        rail = threshold if source == "rail" else UNUSED["ground"]
        ground = threshold if source == "ground" else UNUSED["rail"]
        lines.append(f"vvrh{k} vrh_s{k} 0 {rail:.4f}")
        lines.append(f"vvrl{k} vrl_s{k} 0 {ground:.4f}")
    for k, (source, _, _) in enumerate(HEADS):
        starts = [t for t, head in sequence.excursions if head == k]
        for pin in ("rail", "ground"):
            node = "rail_s" if pin == "rail" else "lgnd_s"
            name = "vrail" if pin == "rail" else "vlgnd"
            if pin == source:
                lines.append(f"{name}{k} {node}{k} 0 {pwl(IDLE[pin], excursion_level(k), starts)}")
            else:
                lines.append(f"{name}{k} {node}{k} 0 {IDLE[pin]:.4f}")
    return lines


# ------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------
def sample(data, node, when):
    """Value of a node at a time, linearly interpolated."""
    t = data["time"]
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"{node}: time {when:.4e} outside the run")
    index = bisect.bisect_left(t, when)
    if t[index] == when or index == 0:
        return data[node][index]
    share = (when - t[index - 1]) / (t[index] - t[index - 1])
    return data[node][index - 1] + share * (data[node][index] - data[node][index - 1])


def register(data, when):
    """rdata read back at a time. Each bit must sit within a quarter of
    the swing of 0 or 1 V."""
    value = 0
    for k in range(16):
        level = sample(data, f"rdata{k}", when)
        if level > 0.75:
            value |= 1 << k
        elif level >= 0.25:
            raise MeasureError(f"rdata{k} at {level:.3f} V at {when * 1e6:.3f} us is neither 0 nor 1")
    return value


def status_fields(value):
    return {"event": value & 1, "head": (value >> 1) & 3, "flags": (value >> 4) & 0xF,
            "clearing": (value >> 8) & 1, "multi": (value >> 9) & 1}


def largest_step(t):
    """Longest interval between two time points of a run."""
    if len(t) < 2:
        raise MeasureError("the run holds fewer than two time points")
    steps = [b - a for a, b in zip(t, t[1:])]
    if min(steps) <= 0:
        raise MeasureError("the run's time points do not increase")
    return max(steps)


def flag_bits(data, when, half):
    return sum(1 << k for k in range(4) if sample(data, f"flag{k}", when) > half)


def last_fall(t, y, level, before):
    """Last time before a limit at which y falls through level."""
    found = None
    start = t[0]
    while True:
        when = crossing(t, y, level, "fall", start, before)
        if when is None:
            return found
        found = when
        start = when + 1e-12


def edges_up_to(when):
    """Number of rising clock edges at or before a time."""
    if when < FIRST_EDGE:
        return 0
    return int(math.floor((when - FIRST_EDGE) / PERIOD + 1e-9)) + 1


def counter_at(when, release):
    """COUNTER at a time, given the analog CLR's falling crossing at
    release. The counter is 0 after the edge that releases the clear
    and counts every edge after it."""
    return edges_up_to(when) - edges_up_to(release)


# ------------------------------------------------------------------
# judging the run
# ------------------------------------------------------------------
class Result:
    def __init__(self):
        self.checks = 0
        self.errors = 0
        self.lines = []
        self.latencies = []

    def compare(self, label, name, got, want):
        self.checks += 1
        wrong = got != want
        self.errors += int(wrong)
        verdict = "WRONG" if wrong else "ok"
        self.lines.append(f"check {self.checks:3d} {label}: {name} {got}, expected {want}, {verdict}")

    def within(self, label, name, got, low, high):
        self.checks += 1
        wrong = not low <= got <= high
        self.errors += int(wrong)
        verdict = "WRONG" if wrong else "ok"
        self.lines.append(f"check {self.checks:3d} {label}: {name} {got}, expected {low} to {high}, {verdict}")


def judge(data, sequence, vdd):
    """Compare a run's waveforms with what the sequence expects."""
    t = data["time"]
    half = vdd / 2
    if t[-1] < END * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {t[-1] * 1e6:.3f} us, before {END * 1e6:.3f} us")
    if max(data["halt"]) > 0.5:
        raise MeasureError("the wrapper raised HALT on an unknown output")

    result = Result()
    events = [(when, "flags", (expected, label)) for when, expected, label in sequence.flag_checks]
    events += [(read.time, "read", read) for read in sequence.reads]
    timestamps = {}
    for when, kind, item in sorted(events, key=lambda event: event[0]):
        if kind == "flags":
            expected, label = item
            got = flag_bits(data, when, half)
            for k in range(4):
                result.compare(label, f"FLAG{k}", (got >> k) & 1, (expected >> k) & 1)
            continue

        read = item
        value = register(data, when)
        if read.addr == CONFIG:
            result.compare(read.label, "CONFIG", f"0x{value & 0xFFF:03x}", f"0x{read.expect['config']:03x}")
        elif read.addr == STATUS:
            fields = status_fields(value)
            for name in ("event", "head", "multi", "flags", "clearing"):
                if name in read.expect:
                    result.compare(read.label, f"STATUS.{name.upper()}", fields[name], read.expect[name])
        elif read.addr == TIMESTAMP:
            timestamps[read.label] = value
            if "latency" in read.expect:
                start, head = read.expect["latency"]
                edge = crossing(t, data[f"flag{head}"], half, "rise", start, start + 1e-6)
                if edge is None:
                    raise MeasureError(f"{read.label}: FLAG{head} never rises after {start * 1e6:.3f} us")
                release = last_fall(t, data["clr"], half, start)
                if release is None:
                    raise MeasureError(f"{read.label}: no release of CLR before {start * 1e6:.3f} us")
                count = counter_at(edge, release)
                latency = value - count
                result.latencies.append(latency)
                result.lines.append(f"{read.label}: FLAG{head} edge at {edge * 1e6:.4f} us, CLR released at "
                                    f"{release * 1e6:.4f} us, COUNTER {count} at the edge, TIMESTAMP {value}")
                result.within(read.label, "TIMESTAMP cycles after the flag edge", latency, 0, 3)
            else:
                earlier = read.expect["same_as"]
                if earlier not in timestamps:
                    raise MeasureError(f"{read.label}: no earlier TIMESTAMP read '{earlier}'")
                result.compare(read.label, "TIMESTAMP", value, timestamps[earlier])
        else:
            raise MeasureError(f"{read.label}: no expectation for address {read.addr}")
    return result


# ------------------------------------------------------------------
# the ngspice log
# ------------------------------------------------------------------
# ngspice, d_cosim and wrapper messages that void a run
LOG_FAILURE = re.compile(
    r"\berror\b|\bfatal\b|\babort|simulation interrupted|timestep too small|singular matrix|"
    r"could not|cannot open|capture_cosim:|mismatched|behind vtime|in the past|impossible delay|"
    r"queue overflow", re.IGNORECASE)
DONE = "cosim: transient done"


def log_problems(text):
    """Lines of an ngspice log that void the run, and a missing end mark."""
    problems = [line.strip() for line in text.splitlines() if LOG_FAILURE.search(line)]
    if DONE not in text:
        problems.append(f"no '{DONE}' line: the control script did not finish")
    return problems


# ------------------------------------------------------------------
# run
# ------------------------------------------------------------------
DECK    = "benches/cosim.sp"
SOURCES = ["benches/capture_cosim.sv", "rtl/nowsem_capture.sv"]


def environment():
    return read_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))


def deck_lines(root, folder, header, netlist):
    """benches/cosim.sp with the corner's header and netlist after its
    title, and every relative include made absolute."""
    path = os.path.join(root, DECK)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        body = handle.read().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    for line in body[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            for base in (root, folder):
                if os.path.isfile(os.path.join(base, words[1])):
                    line = f".include {os.path.join(base, words[1])}"
                    break
            else:
                raise MeasureError(f"{DECK}: included file {words[1]} not found")
        lines.append(line)
    return lines


def write_lines(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not installed")
    return path


def run():
    values = environment()
    root = os.getcwd()
    folder = values["SIGNOFF_DIR"]
    vdd = float(values["SIGNOFF_VDD"])
    sequence = published_sequence()

    # controller and wrapper
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "capture_cosim", "-o", os.path.join(folder, "capture.vvp")]
        + [os.path.join(root, source) for source in SOURCES],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError("iverilog failed:\n" + compiled.stdout + compiled.stderr)

    # stimulus and deck
    vectors = vector_lines(sequence)
    late = cpu_line_errors(vectors)
    if late:
        raise MeasureError(f"CPU lines change away from the falling clock edge at {late[0] * 1e9:.1f} ns")
    write_lines(os.path.join(folder, "vectors.txt"), vectors)
    write_lines(os.path.join(folder, "sequence.spice"), stimulus_lines(sequence))
    write_lines(os.path.join(folder, "run.sp"),
                deck_lines(root, folder, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"]))

    # transient
    with open(os.path.join(folder, "run.log"), "w") as log:
        finished = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=folder,
                                  stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    problems = log_problems(text)
    if finished.returncode != 0:
        problems.append(f"ngspice exited with {finished.returncode}")
    if problems:
        raise MeasureError("the run failed:\n  " + "\n  ".join(problems))

    data = read_wrdata(os.path.join(folder, "cosim.txt"), NODES)
    step = largest_step(data["time"])
    if step > MAX_STEP * (1 + 1e-6):
        raise MeasureError(f"a time step of {step * 1e9:.3f} ns, over the deck's {MAX_STEP * 1e9:.0f} ns")
    print(f"largest time step: {step * 1e9:.3f} ns")
    result = judge(data, sequence, vdd)
    for line in result.lines:
        print(line)
    print(f"errors = {result.errors}")
    print(f"checks = {result.checks}")
    print(f"latency_min_cycles = {min(result.latencies)}")
    print(f"latency_max_cycles = {max(result.latencies)}")


def main():
    try:
        run()
    except (MeasureError, OSError, ValueError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
