# ------------------------------------------------------------------------------
# step.py    deviation and settling of a load-step transient
# ------------------------------------------------------------------------------

import numpy as np

from mystic_rail import ExtractionError

SETTLE = 10e-6
AVERAGE = 1e-6


def value_at(time, values, at):
    """Linear interpolation on a nonuniform grid.

    Where a time is printed more than once, the last sample at that time is
    taken, which is the value after a sharp edge.
    """
    index = int(np.searchsorted(time, at, side="right"))
    if index == 0 or (index == len(time) and time[-1] != at):
        raise ExtractionError(f"time {at:g} s lies outside the waveform")
    if time[index - 1] == at:
        return float(values[index - 1])
    fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
    return float(values[index - 1] + fraction * (values[index] - values[index - 1]))


def window(time, values, start, stop):
    """Samples in [start, stop] with interpolated end points."""
    if not stop > start:
        raise ExtractionError(f"empty window {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(
        ([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return window_time, window_values


def extremes(time, values, start, stop):
    """Min and max over [start, stop], every sample at the end times included."""
    window_time, window_values = window(time, values, start, stop)
    edges = (time == start) | (time == stop)
    candidates = np.concatenate((window_values, values[edges]))
    return float(candidates.min()), float(candidates.max())


def excursion(time, values, edge, stop):
    """Largest distance in either direction from the level at `edge`."""
    level = value_at(time, values, edge)
    low, high = extremes(time, values, edge, stop)
    return max(level - low, high - level)


def mean(time, values, start, stop):
    window_time, window_values = window(time, values, start, stop)
    area = np.sum(0.5 * (window_values[1:] + window_values[:-1]) * np.diff(window_time))
    return float(area / (stop - start))


def load_step(time, voltage, rise, fall, end, settle=SETTLE, average=AVERAGE):
    """Figures in mV for a load rising at `rise` and falling at `fall`."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.size != voltage.size:
        raise ExtractionError("waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ExtractionError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise ExtractionError("time not increasing")
    if not rise < fall < end:
        raise ExtractionError(f"edges out of order: rise {rise:g}, fall {fall:g}, end {end:g} s")
    if rise < time[0]:
        raise ExtractionError(f"rise edge {rise:g} s lies before the waveform starts")
    if end > time[-1] * (1 + 1e-6):
        raise ExtractionError(f"waveform ends at {time[-1]:g} s, before {end:g} s (truncated)")
    end = min(end, time[-1])

    # deviation on each edge
    # The largest excursion either way from the level at the edge, so that a
    # response of the wrong sign reads its true size instead of zero.
    undershoot = excursion(time, voltage, rise, fall)
    overshoot = excursion(time, voltage, fall, end)

    # distance from final after the settling time
    final_rise = mean(time, voltage, fall - average, fall)
    final_fall = mean(time, voltage, end - average, end)
    low, high = extremes(time, voltage, rise + settle, fall)
    settle_rise = max(high - final_rise, final_rise - low)
    low, high = extremes(time, voltage, fall + settle, end)
    settle_fall = max(high - final_fall, final_fall - low)

    return {
        "undershoot_mv": 1000 * undershoot,
        "overshoot_mv": 1000 * overshoot,
        "settle_rise_mv": 1000 * settle_rise,
        "settle_fall_mv": 1000 * settle_fall,
    }
