"""Settling time and line error, measured on model waveforms as the transistor benches measure them."""

import numpy as np

SETTLE_BAND = 2.6e-3
EDGE = 10e-9
SAMPLE_BEFORE_END = 20e-9


class MeasureError(RuntimeError):
    pass


def settling_time(time, value, edge_start, final_at, window_end, band=SETTLE_BAND, edge=EDGE):
    """From the 50% point of the DAC edge to the last time |value - final| falls through the band.

    final is the value at final_at, and the crossing is searched from edge_start to
    window_end, as the settle bench's `when ... fall=last` does.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final_at > time[-1] or window_end > time[-1] or edge_start < time[0]:
        raise MeasureError("the window lies outside the waveform")
    final = float(np.interp(final_at, time, value))

    inside = (time >= edge_start) & (time <= window_end)
    t = time[inside]
    error = np.abs(value[inside] - final)
    crossings = np.where((error[:-1] > band) & (error[1:] <= band))[0]
    if crossings.size == 0:
        raise MeasureError(f"no settling crossing of {band * 1e3:.2f} mV after {edge_start * 1e6:.3f} us")
    k = crossings[-1]
    instant = t[k] + (error[k] - band) / (error[k] - error[k + 1]) * (t[k + 1] - t[k])
    return instant - (edge_start + edge / 2)


def worst(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return values[index], index


def line_errors(sample_times, far, levels, offsets):
    """Far-end error at each sample instant, less the level and the systematic offset there."""
    if not (len(sample_times) == len(far) == len(levels) == len(offsets)):
        raise MeasureError("lines, samples, levels and offsets differ in number")
    return [v - level - offset for v, level, offset in zip(far, levels, offsets)]
