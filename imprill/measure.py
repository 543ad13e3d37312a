"""Figures of transient runs: tone, power, start-up, swing, crossings and periods."""

import numpy as np


class MeasureError(ValueError):
    pass


def _finite_array(values, name):
    if values is None:
        raise MeasureError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty sequence")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return array


def _time_axis(time):
    time = _finite_array(time, "time")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise monotonically")
    return time


def sample(time, values, instants):
    """Values at the given instants, linearly interpolated; every instant must lie inside the record."""
    time = _time_axis(time)
    values = _finite_array(values, "values")
    instants = _finite_array(instants, "instants")
    if values.size != time.size:
        raise MeasureError("values and time differ in length")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, values)


def tone_dbfs(levels, tone_bin, full_scale):
    """Amplitude of a coherent tone in bin tone_bin of a rectangular-window DFT, in dB of full_scale."""
    levels = _finite_array(levels, "levels")
    if not 0 < tone_bin < levels.size // 2:
        raise MeasureError(f"tone bin {tone_bin} is outside 1 .. {levels.size // 2 - 1}")
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    spectrum = np.fft.rfft(levels)
    amplitude = 2.0 * abs(spectrum[tone_bin]) / levels.size
    if amplitude == 0:
        raise MeasureError("no tone in the record")
    return 20.0 * np.log10(amplitude / full_scale)


def average_power(time, voltage_current_pairs, start, stop):
    """Mean of the summed v * i products over [start, stop], in the units of v * i."""
    time = _time_axis(time)
    if not voltage_current_pairs:
        raise MeasureError("no supply given")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the record")
    total = np.zeros_like(time)
    for voltage, current in voltage_current_pairs:
        voltage = _finite_array(voltage, "supply voltage")
        current = _finite_array(current, "supply current")
        if voltage.size != time.size or current.size != time.size:
            raise MeasureError("supply vectors differ in length from time")
        total += voltage * current
    return average(time, total, start, stop)


def settling_time(time, signals, target, tolerance):
    """Time after which every signal stays within target +/- tolerance up to the end of the record."""
    time = _time_axis(time)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not signals:
        raise MeasureError("no signal given")
    settled = time[0]
    for signal in signals:
        signal = _finite_array(signal, "signal")
        if signal.size != time.size:
            raise MeasureError("signal and time differ in length")
        outside = np.flatnonzero(np.abs(signal - target) > tolerance)
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == time.size - 1:
            raise MeasureError("a signal is still outside its window at the end of the record")
        settled = max(settled, time[last + 1])
    return settled - time[0]


def period_settling_time(time, values, period, tolerance, final_periods=32):
    """Start of the first period after which every period's mean stays within a relative tolerance.

    The settled value is the mean of the last final_periods whole periods, so that the
    switching ripple inside each period does not count.
    """
    time = _time_axis(time)
    values = _finite_array(values, "values")
    if values.size != time.size:
        raise MeasureError("values and time differ in length")
    if period <= 0 or tolerance <= 0:
        raise MeasureError("period and tolerance must be positive")
    count = int((time[-1] - time[0]) // period)
    if count < 2 * final_periods:
        raise MeasureError(f"record holds {count} periods, {2 * final_periods} needed")
    starts = time[0] + period * np.arange(count)
    means = np.array([average(time, values, start, start + period) for start in starts])
    final = np.mean(means[-final_periods:])
    if final == 0:
        raise MeasureError("settled value is zero")
    outside = np.flatnonzero(np.abs(means / final - 1) > tolerance)
    if outside.size == 0:
        return 0.0
    if outside[-1] >= count - final_periods:
        raise MeasureError("the value still moves in the periods that define its settled level")
    return float(starts[outside[-1] + 1] - time[0])


def peak_deviation(time, signal, reference, start, stop):
    """Largest |signal - reference| within [start, stop]."""
    time = _time_axis(time)
    signal = _finite_array(signal, "signal")
    if signal.size != time.size:
        raise MeasureError("signal and time differ in length")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("window holds no point of the record")
    return float(np.max(np.abs(signal[inside] - reference)))


def average(time, values, start, stop):
    """Time average of values over [start, stop]."""
    time = _time_axis(time)
    values = _finite_array(values, "values")
    if values.size != time.size:
        raise MeasureError("values and time differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def crossings(time, values, level, edge):
    """Times at which values pass level on the given edge ("rising" or "falling"), interpolated."""
    time = _time_axis(time)
    values = _finite_array(values, "values")
    if values.size != time.size:
        raise MeasureError("values and time differ in length")
    if edge == "rising":
        found = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    elif edge == "falling":
        found = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    else:
        raise MeasureError(f"edge must be rising or falling, not {edge!r}")
    before, after = values[found], values[found + 1]
    return time[found] + (level - before) / (after - before) * (time[found + 1] - time[found])


def period(time, values, level):
    """Time between the first two falling crossings of level, which must hold one rising crossing."""
    falling = crossings(time, values, level, "falling")
    rising = crossings(time, values, level, "rising")
    if falling.size < 2:
        raise MeasureError(f"{falling.size} falling crossings of {level:g}, a period needs two")
    between = np.count_nonzero((rising > falling[0]) & (rising < falling[1]))
    if between != 1:
        raise MeasureError(f"{between} rising crossings between the first two falling ones")
    return falling[1] - falling[0]
