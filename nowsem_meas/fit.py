# ------------------------------------------------------------------
# fit.py  --  head model parameters from block runs
# ------------------------------------------------------------------
import math

import numpy as np

from .waves import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{what}: no points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: a point is missing or not finite")
    return array


# ------------------------------------------------------------------
# follower: gain and slew
# ------------------------------------------------------------------
def follower_gain(input_steps, output_steps):
    """Shifted output step over input step, by least squares through
    the origin over every step."""
    x = _finite(input_steps, "follower gain")
    y = _finite(output_steps, "follower gain")
    if x.size != y.size or not np.any(x != 0):
        raise MeasureError("follower gain: needs input steps of its outputs' number")
    gain = float(np.dot(x, y) / np.dot(x, x))
    if gain <= 0:
        raise MeasureError(f"follower gain: {gain:.4g} is not positive")
    return gain


def follower_zero_time(start, final, ramp, current, capacitance):
    """Time after the input edge starts at which the model's shifted
    output, at rest at start, crosses zero on its way to final. Its
    target ramps linearly in ramp seconds and it follows at no more
    than current / capacitance."""
    if start * final >= 0:
        raise MeasureError("follower step does not cross zero")
    ramp_limited = ramp * abs(start) / abs(final - start)
    slew_limited = abs(start) * capacitance / current
    return max(ramp_limited, slew_limited)


def fit_follower_capacitance(steps, ramp):
    """C that best gives the zero-crossing times of the steps, each
    (start, final, current, measured time), by least squares. A step
    whose time the input ramp sets carries no information about C and
    drops out of the sum."""
    rows = [tuple(_finite(step, "follower step")) for step in steps]
    if not rows:
        raise MeasureError("follower fit: no steps")
    for start, final, current, measured in rows:
        if current <= 0 or measured <= 0:
            raise MeasureError("follower fit: a current or time is not positive")
        if start * final >= 0:
            raise MeasureError("follower fit: a step does not cross zero")
    slope = [abs(start) / current for start, _, current, _ in rows]
    floor = [ramp * abs(start) / abs(final - start) for start, final, _, _ in rows]
    measured = [row[3] for row in rows]

    # active set: the steps that the slew limits at the current estimate
    active = list(range(len(rows)))
    for _ in range(2 * len(rows) + 2):
        if not active:
            raise MeasureError("follower fit: every step is set by its input ramp")
        capacitance = (sum(slope[i] * measured[i] for i in active) /
                       sum(slope[i] ** 2 for i in active))
        limited = [i for i in range(len(rows)) if slope[i] * capacitance > floor[i]]
        if limited == active:
            break
        active = limited
    else:
        raise MeasureError("follower fit: the set of slew-limited steps does not settle")
    if capacitance <= 0:
        raise MeasureError("follower fit: capacitance is not positive")
    return capacitance


# ------------------------------------------------------------------
# comparator: t0 + Q / (I tanh(Vod / (2 n Ut))) for each output edge
# ------------------------------------------------------------------
N_RANGE = (0.2, 20.0)


def comparator_delay(overdrive, current, t0, charge, n, ut):
    return t0 + charge / (current * math.tanh(overdrive / (2.0 * n * ut)))


def _edge_fit(points, n, ut):
    """t0 and Q of one edge at a given n, least squares in relative
    error, with t0 held at zero if it would go negative."""
    overdrive, current, measured = (np.array(column) for column in zip(*points))
    x = 1.0 / (current * np.tanh(overdrive / (2.0 * n * ut)))
    weight = 1.0 / measured
    matrix = np.vstack([weight, x * weight]).T
    (t0, charge), *_ = np.linalg.lstsq(matrix, np.ones_like(measured), rcond=None)
    if t0 < 0:
        t0 = 0.0
        charge = float(np.sum(x * weight) / np.sum((x * weight) ** 2))
    residual = (t0 + charge * x) / measured - 1.0
    return float(t0), float(charge), float(np.sum(residual ** 2))


def fit_comparator(points, ut):
    """t0 and Q for the rising and the falling output, and one n, from
    points (edge, overdrive, current, delay) with edge 'rise' or 'fall'.
    Returns (parameters, rms relative error)."""
    edges = {"rise": [], "fall": []}
    for edge, overdrive, current, measured in points:
        if edge not in edges:
            raise MeasureError(f"comparator fit: unknown edge {edge!r}")
        row = tuple(_finite((overdrive, current, measured), "comparator point"))
        if min(row) <= 0:
            raise MeasureError("comparator fit: an overdrive, current or delay is not positive")
        edges[edge].append(row)
    for edge, rows in edges.items():
        if len({(od, i) for od, i, _ in rows}) < 3 or len({i for _, i, _ in rows}) < 2:
            raise MeasureError(f"comparator fit: {edge} needs three points over two currents")

    def cost(n):
        return sum(_edge_fit(rows, n, ut)[2] for rows in edges.values())

    # coarse scan in log n, then golden section around the best point
    grid = np.exp(np.linspace(math.log(N_RANGE[0]), math.log(N_RANGE[1]), 121))
    costs = [cost(n) for n in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"comparator fit: n ran to the end of its range ({grid[best]:.3g})")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if cost(math.exp(a)) < cost(math.exp(b)):
            high = b
        else:
            low = a
    n = math.exp((low + high) / 2.0)

    parameters = {"n": n}
    total = 0.0
    for edge, rows in edges.items():
        t0, charge, squares = _edge_fit(rows, n, ut)
        if charge <= 0:
            raise MeasureError(f"comparator fit: {edge} charge is not positive")
        parameters[f"t0_{edge}"] = t0
        parameters[f"q_{edge}"] = charge
        total += squares
    count = sum(len(rows) for rows in edges.values())
    return parameters, math.sqrt(total / count)
