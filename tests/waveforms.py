# Synthetic waveforms shared by the measurement tests


def piecewise(points, times):
    """A piecewise-linear waveform through (time, value) points, sampled at times."""
    values = []
    for moment in times:
        if moment <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values
