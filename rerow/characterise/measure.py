"""Crossings, slews, charges and energies on sampled ngspice waveforms."""

import math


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


# crossings
def crossing(time, values, level, direction, start, end):
    """First time in [start, end) at which the waveform passes level going up or down.

    Found by linear interpolation between samples. A crossing that does not happen in the
    window is an error; it is never extrapolated.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    for index in range(len(time) - 1):
        if time[index + 1] < start:
            continue
        if time[index] >= end:
            break
        before, after = values[index], values[index + 1]
        passed = before < level <= after if direction == "rise" else before > level >= after
        if not passed:
            continue
        moment = time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
        if start <= moment < end:
            return moment
    raise MeasureError(f"no {direction} through {level:.4g} V between {start * 1e9:.4g} and {end * 1e9:.4g} ns")


def slew(time, values, vdd, direction, start, end):
    """20 to 80% transition time of the first edge in the window."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if direction == "rise":
        first = crossing(time, values, low, "rise", start, end)
        return crossing(time, values, high, "rise", first, end) - first
    first = crossing(time, values, high, "fall", start, end)
    return crossing(time, values, low, "fall", first, end) - first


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


def settled(time, values, vdd, level, moment, share=0.02):
    """The output is within share of vdd of its rail (level 0 or 1) at moment."""
    value = value_at(time, values, moment)
    target = vdd if level else 0.0
    if abs(value - target) > share * vdd:
        raise MeasureError(
            f"the output is at {value:.4g} V at {moment * 1e9:.4g} ns, not within {share:.0%} of {target:.4g} V"
        )


# worst side state
def slowest(candidates):
    """The (label, delay, slew) with the greatest delay; a tie keeps the first listed."""
    if not candidates:
        raise MeasureError("no side state was measured")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1] > best[1]:
            best = candidate
    return best
