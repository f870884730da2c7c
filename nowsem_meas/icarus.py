# ------------------------------------------------------------------
# icarus.py  --  controller bench and reset test, figures for signoff
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CONTROLLER = ["rtl/nowsem_capture.sv"]
MODEL      = ["model/nowsem_head_model.sv", "model/nowsem_top_model.sv"]

# name, sources, figures, closing line
RUNS = (
    ("bench", ["benches/capture/nowsem_capture_bench.sv"] + CONTROLLER + MODEL,
     ("latency_min_cycles", "latency_max_cycles", "index_errors", "failures"),
     "capture bench finished"),
    ("reset", ["benches/capture/nowsem_capture_reset.sv"] + CONTROLLER,
     ("reset_unknowns", "reset_mode_errors"),
     "reset test finished"),
)

# a hang guard only: the benches end on their own simulated-time guards
HANG_SECONDS = 600

FIGURE = re.compile(r"^(\w+) = (.*)$")


class IcarusError(Exception):
    pass


# ------------------------------------------------------------------
# output of one run
# ------------------------------------------------------------------
def figures(text, names, closing):
    """Integer figures printed as 'name = value', each exactly once."""
    values = {}
    finished = False
    for line in text.splitlines():
        if line.startswith(("FATAL", "ERROR")) or "internal error" in line.lower():
            raise IcarusError(f"simulation error: {line.strip()}")
        if line.strip() == closing:
            finished = True
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            raise IcarusError(f"unexpected figure {name!r}")
        if name in values:
            raise IcarusError(f"figure {name} printed twice")
        if not re.fullmatch(r"-?\d+", value.strip()):
            raise IcarusError(f"figure {name}: {value!r} is not an integer")
        values[name] = int(value)
    if not finished:
        raise IcarusError(f"no closing line {closing!r}: the run stopped early")
    missing = [name for name in names if name not in values]
    if missing:
        raise IcarusError(f"figures missing: {', '.join(missing)}")
    return values


# ------------------------------------------------------------------
# compile and run
# ------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise IcarusError(f"{name} is not installed")
    return path


def simulate(work, name, sources):
    for source in sources:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise IcarusError(f"{source}: no such file")
    image = os.path.join(work, f"{name}.vvp")
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", os.path.join(ROOT, "model"),
         "-o", image]
        + [os.path.join(ROOT, source) for source in sources],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise IcarusError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")
    try:
        ran = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True,
                             cwd=work, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{name} hung for {HANG_SECONDS} s") from None
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise IcarusError(f"vvp {name} exited with status {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def main(argv):
    work = argv[0] if argv else os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "capture")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    try:
        results = []
        for name, sources, names, closing in RUNS:
            text = simulate(work, name, sources)
            values = figures(text, names, closing)
            for line in text.splitlines():
                if not FIGURE.match(line.strip()) and not line.startswith(" "):
                    print(f"{name}: {line}")
            results.extend(values.items())
    except IcarusError as error:
        print(f"icarus: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
