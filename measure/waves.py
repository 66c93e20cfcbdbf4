"""Figures computed from sampled waveforms and operating points."""

import math
import re

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, count):
    """Read an ngspice wrdata file of `count` vectors: pairs of time and value columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * count} columns and two rows or more, found {table.shape[1]} by {table.shape[0]}")
    time = table[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: the vectors do not share one time axis")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: time runs backwards or a value is not finite")
    return time, [table[:, column] for column in range(1, 2 * count, 2)]


def printed_values(log_text, names):
    """The last value that ngspice printed under each name, as 'name = number'."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log_text)
        if not values:
            raise MeasureError(f"the run printed no {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise MeasureError(f"{name} = {values[-1]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {values[-1]} is not finite")
        found[name] = value
    return found


def _check_window(time, start, stop):
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")


def _window(time, value, start, stop):
    _check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def peak_to_peak(time, value, start, stop):
    _, part = _window(time, value, start, stop)
    return float(part.max() - part.min())


def mean(time, value, start, stop):
    """Time average over the window, trapezoidal, so uneven steps weigh by their length."""
    grid, part = _window(time, value, start, stop)
    return float(np.trapezoid(part, grid) / (stop - start))


def extremes(time, value, start, stop):
    _, part = _window(time, value, start, stop)
    return float(part.min()), float(part.max())


def settling_time(time, value, step_time, initial, final, band):
    """Time from step_time until the value last leaves final +/- band * |final - initial|."""
    tolerance = band * abs(final - initial)
    if tolerance == 0:
        raise MeasureError("the step has no height")
    after = time >= step_time
    outside = np.abs(value[after] - final) > tolerance
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == outside.size - 1:
        raise MeasureError("the value is still outside the band at the end of the run")
    times, values = time[after], value[after]
    # crossing back into the band, between the last sample outside and the next
    edge = final + math.copysign(tolerance, values[last] - final)
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - step_time)


def tone_amplitude(time, value, frequency, start, stop, points=8192, hann=False):
    """Amplitude of one sine component, by a single-bin DFT over a window of whole periods.

    The Hann window keeps a slow drift (a loop still settling) out of the bin, and is exact
    for any tone with a whole number of periods in the window, other than the two next to it.
    """
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:g} periods of {frequency:g} Hz, not a whole number")
    _check_window(time, start, stop)
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)
    phase = np.exp(-2j * np.pi * frequency * (grid - start))
    weight = 1 - np.cos(2 * np.pi * np.arange(points) / points) if hann else np.ones(points)
    return float(2 * abs(np.mean(weight * samples * phase)))


def rising_edges(time, value, threshold):
    """Times at which the value crosses the threshold going up, interpolated."""
    below = value < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    if index.size == 0:
        raise MeasureError(f"the value never rises through {threshold:g}")
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def endpoint_inl(levels):
    """Largest distance of the levels from the line through the first and the last."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3 or not np.all(np.isfinite(levels)):
        raise MeasureError("need three finite levels or more")
    line = levels[0] + (levels[-1] - levels[0]) * np.arange(levels.size) / (levels.size - 1)
    return float(np.max(np.abs(levels - line)))


def sigma_over_mean_pct(currents):
    """Sample standard deviation (n - 1) of the currents over their mean, in percent."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or not np.all(np.isfinite(currents)) or currents.mean() <= 0:
        raise MeasureError("need two positive finite currents or more")
    return float(100 * currents.std(ddof=1) / currents.mean())


def worst_relative_error_pct(measured, reference):
    """Largest |measured - reference| / reference over pairs, in percent."""
    measured, reference = np.asarray(measured, dtype=float), np.asarray(reference, dtype=float)
    if measured.shape != reference.shape or measured.size == 0 or np.any(reference <= 0) or not np.all(np.isfinite(measured)):
        raise MeasureError("need equal numbers of finite currents, with positive references")
    return float(100 * np.max(np.abs(measured - reference) / reference))


def time_below(time, first, second, threshold):
    """Total time that first + second lies below the threshold, with crossings interpolated."""
    total = np.asarray(first) + np.asarray(second)
    below = total - threshold
    length = 0.0
    for index in range(time.size - 1):
        a, b, dt = below[index], below[index + 1], time[index + 1] - time[index]
        if a < 0 and b < 0:
            length += dt
        elif a < 0 <= b:
            length += dt * a / (a - b)
        elif b < 0 <= a:
            length += dt * b / (b - a)
    return float(length)
