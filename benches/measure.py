"""Delay measurements on sampled waveforms, read from ngspice's wrdata output."""

import math

from rerow.characterise.measure import MeasureError


# threshold crossings
def crossings(time, values, level, direction):
    """Times at which the waveform passes level going up (rise) or down (fall), by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    found = []
    for index in range(len(time) - 1):
        before, after = values[index], values[index + 1]
        if direction == "rise":
            passed = before < level <= after
        else:
            passed = before > level >= after
        if passed:
            share = (level - before) / (after - before)
            found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def first_crossing(time, values, level, direction, start, end):
    """The first crossing in [start, end); a crossing that never happens is an error, never a guess."""
    for moment in crossings(time, values, level, direction):
        if start <= moment < end:
            return moment
    raise MeasureError(f"no {direction} through {level:.4g} V between {start * 1e9:.4g} and {end * 1e9:.4g} ns")


# delays of one arc
def arc_delays(time, vin, vout, vdd, inverting):
    """Delays of one arc from 50% in to 50% out, keyed by the output's edge.

    The input must rise once and then fall once. Each output edge must happen between its input
    edge and the next one, and settle within 10% of its rail there.
    """
    half = vdd / 2
    rising = crossings(time, vin, half, "rise")
    falling = crossings(time, vin, half, "fall")
    if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
        raise MeasureError(
            f"the input must rise once and then fall once, it rose {len(rising)} and fell {len(falling)} times"
        )

    edges = [(rising[0], falling[0]), (falling[0], time[-1])]
    input_directions = ("rise", "fall")
    delays = {}
    for (start, end), input_direction in zip(edges, input_directions):
        if inverting:
            output_direction = "fall" if input_direction == "rise" else "rise"
        else:
            output_direction = input_direction
        moment = first_crossing(time, vout, half, output_direction, start, end)
        settle(time, vout, vdd, output_direction, moment, end)
        delays[output_direction] = moment - start
    return delays


def settle(time, values, vdd, direction, start, end):
    """The output reaches within 10% of its rail in [start, end]."""
    for moment, value in zip(time, values):
        if start <= moment <= end:
            if (direction == "rise" and value >= 0.9 * vdd) or (direction == "fall" and value <= 0.1 * vdd):
                return
    raise MeasureError(f"the output does not {direction} to within 10% of its rail by {end * 1e9:.4g} ns")


# figures from delays
def positive(value, name):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} is {value}, a delay here must be positive")
    return value


def mean(rise, fall):
    return (positive(rise, "rise") + positive(fall, "fall")) / 2


def imbalance(rise, fall):
    """|rise - fall| over their mean."""
    average = mean(rise, fall)
    return abs(rise - fall) / average


def ratio(numerator, denominator):
    return positive(numerator, "numerator") / positive(denominator, "denominator")


def arcs_measured(arcs):
    """How many of the arcs have a positive rise and fall delay."""
    count = 0
    for edges in arcs:
        try:
            mean(edges["rise"], edges["fall"])
        except (KeyError, MeasureError):
            continue
        count += 1
    return count


# printed figures
def figure_line(name, value):
    """A figure as signoff reads it, in the shortest decimal that reads back as the same double.

    Nothing is rounded, because a rounded figure can land on the other side of its bound (a ratio
    of 1.00004 printed to four places meets max = 1).
    """
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is {value!r}, not a finite number")
    return f"{name} = {value!r}"
