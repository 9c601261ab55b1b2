"""Sampled ngspice waveforms: wrdata files, crossings, slews, integrals and settling."""

import math

DIRECTIONS = ("rise", "fall")


class MeasureError(RuntimeError):
    pass


# wrdata output
def read_wrdata(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames), keyed by vector name, with time first."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line is not a header that starts with time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    by_name = dict(zip(header, columns))
    return {"time": time, **{name: by_name[name.lower()] for name in names}}


def direction_of(direction):
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    return direction


# crossings
def passes(before, after, level, direction):
    return before < level <= after if direction == "rise" else before > level >= after


def interpolated(time, values, index, level):
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def crossings(time, values, level, direction):
    """Every time at which the waveform passes level going up (rise) or down (fall), by linear interpolation."""
    direction_of(direction)
    return [interpolated(time, values, index, level) for index in range(len(time) - 1)
            if passes(values[index], values[index + 1], level, direction)]


def crossing(time, values, level, direction, start, end):
    """The first crossing in [start, end); one that does not happen there is an error, never extrapolated."""
    direction_of(direction)
    for index in range(len(time) - 1):
        if time[index] >= end:
            break
        if passes(values[index], values[index + 1], level, direction):
            moment = interpolated(time, values, index, level)
            if start <= moment < end:
                return moment
    raise MeasureError(f"no {direction} through {level:.4g} V between {start * 1e9:.4g} and {end * 1e9:.4g} ns")


def slew(time, values, vdd, direction, start, end):
    """20 to 80% transition time of the first edge in the window."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if direction_of(direction) == "rise":
        first = crossing(time, values, low, "rise", start, end)
        return crossing(time, values, high, "rise", first, end) - first
    first = crossing(time, values, high, "fall", start, end)
    return crossing(time, values, low, "fall", first, end) - first


# values and integrals
def value_at(time, values, moment):
    slack = 1e-9 * (time[-1] - time[0])
    if time[-1] < moment <= time[-1] + slack:
        return values[-1]
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment * 1e9:.4g} ns lies outside the run (0 to {time[-1] * 1e9:.4g} ns)")
    for index in range(len(time) - 1):
        if time[index] <= moment <= time[index + 1]:
            share = (moment - time[index]) / (time[index + 1] - time[index])
            return values[index] + share * (values[index + 1] - values[index])
    return values[-1]


def integral(time, values, start, end):
    """Trapezoidal integral over [start, end], with the ends interpolated."""
    if end <= start:
        raise MeasureError(f"an empty window {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
    points.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


# settling
def settle(time, values, vdd, direction, start, end, share):
    """Some sample in [start, end] lies within share of vdd of the rail that direction heads for.

    A window with start equal to end is read by interpolation at that moment instead.
    """
    rail = vdd if direction_of(direction) == "rise" else 0.0
    if end < start:
        raise MeasureError(f"an empty window {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    if start == end:
        value = value_at(time, values, start)
        if abs(value - rail) > share * vdd:
            raise MeasureError(
                f"the output is at {value:.4g} V at {start * 1e9:.4g} ns, not within {share:.0%} of {rail:.4g} V"
            )
        return
    for moment, value in zip(time, values):
        if start <= moment <= end and abs(value - rail) <= share * vdd:
            return
    raise MeasureError(f"the output does not {direction} to within {share:.0%} of its rail by {end * 1e9:.4g} ns")
