"""Arc delays and the figures the benches print, from sampled waveforms."""

import math

from rerow.spice import waves
from rerow.spice.waves import MeasureError, crossing, crossings

# an output must come within 10% of its rail before the next input edge
SETTLE = 0.1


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
        moment = crossing(time, vout, half, output_direction, start, end)
        waves.settle(time, vout, vdd, output_direction, moment, end, SETTLE)
        delays[output_direction] = moment - start
    return delays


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
