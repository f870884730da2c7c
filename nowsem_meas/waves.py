# ------------------------------------------------------------------
# waves.py  --  waveform reading and crossing measurements
# ------------------------------------------------------------------
import math
import os


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------
def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors of one sweep.
    The scale may rise (a transient, an upward DC sweep) or fall (a
    downward DC sweep), but never turn back.

    wrdata writes a (scale, value) column pair for every vector. The
    scales must agree, and every line must hold exactly that many
    numbers, otherwise the file is refused. Lines starting with '#' are
    comments (wrdata writes none; generated test cases carry one).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    columns = 2 * len(names)
    scale = []
    values = [[] for _ in names]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != columns:
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(math.isnan(x) or math.isinf(x) for x in row):
                raise MeasureError(f"{path}:{number}: not finite")
            for index in range(1, len(names)):
                if row[2 * index] != row[0]:
                    raise MeasureError(f"{path}:{number}: scales disagree")
            if len(scale) >= 2 and (row[0] - scale[-1]) * (scale[-1] - scale[0]) < 0:
                raise MeasureError(f"{path}:{number}: scale turns back")
            scale.append(row[0])
            for index in range(len(names)):
                values[index].append(row[2 * index + 1])
    if len(scale) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = {"time": scale}
    data.update(zip(names, values))
    return data


# ------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------
def _check(t, y):
    if len(t) != len(y) or len(t) < 2:
        raise MeasureError("waveform and scale differ in length or are empty")


def crossing(t, y, level, edge, start=None, stop=None):
    """First time after start at which y crosses level on the given edge
    ('rise' or 'fall'), linearly interpolated. None if it never does."""
    _check(t, y)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    sign = 1.0 if edge == "rise" else -1.0
    for index in range(1, len(t)):
        if start is not None and t[index] < start:
            continue
        if stop is not None and t[index - 1] > stop:
            break
        below = sign * (y[index - 1] - level) < 0
        above = sign * (y[index] - level) >= 0
        if below and above:
            span = y[index] - y[index - 1]
            share = (level - y[index - 1]) / span
            when = t[index - 1] + share * (t[index] - t[index - 1])
            if start is not None and when < start:
                continue
            if stop is not None and when > stop:
                return None
            return when
    return None


def value_at(t, y, when):
    """y at time when, linearly interpolated."""
    _check(t, y)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when} outside {t[0]} to {t[-1]}")
    for index in range(1, len(t)):
        if t[index] >= when:
            if t[index] == t[index - 1]:
                return y[index]
            share = (when - t[index - 1]) / (t[index] - t[index - 1])
            return y[index - 1] + share * (y[index] - y[index - 1])
    return y[-1]


def trip_level(t, vin, out, out_level, out_edge, start=None):
    """Input value at the moment the output first crosses out_level."""
    when = crossing(t, out, out_level, out_edge, start)
    if when is None:
        raise MeasureError("output never crosses its level")
    return value_at(t, vin, when)


def delay(t, vin, out, trip, in_edge, out_level, start=None):
    """Time from vin crossing trip on in_edge to out rising through
    out_level. None when the output never rises after the input crossed;
    an error when the input never reaches the trip level."""
    t_in = crossing(t, vin, trip, in_edge, start)
    if t_in is None:
        raise MeasureError("input never reaches the trip level")
    t_out = crossing(t, out, out_level, "rise", t_in)
    if t_out is None:
        return None
    return t_out - t_in


# ------------------------------------------------------------------
# worst case
# ------------------------------------------------------------------
def worst(values):
    """The value of largest magnitude, with its sign. Ties go to the
    first."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    for value in values:
        if value is None or math.isnan(value):
            raise MeasureError("missing value among the candidates")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


# ------------------------------------------------------------------
# settling
# ------------------------------------------------------------------
def settle_time(t, y, final, tolerance, start=None):
    """Earliest time after which y stays within tolerance (a fraction of
    final) of final to the end of the record, interpolated at the band
    edge. None if the last sample is outside the band."""
    _check(t, y)
    band = abs(final) * tolerance
    if band <= 0:
        raise MeasureError("final value is zero, no band to settle in")
    if abs(y[-1] - final) > band:
        return None
    first = 0
    while start is not None and first < len(t) and t[first] < start:
        first += 1
    last_out = None
    for index in range(first, len(t)):
        if abs(y[index] - final) > band:
            last_out = index
    if last_out is None:
        return t[0] if start is None else start
    y0, y1 = y[last_out], y[last_out + 1]
    edge = final + band if y0 > final else final - band
    share = (edge - y0) / (y1 - y0)
    return t[last_out] + share * (t[last_out + 1] - t[last_out])
