import numpy as np
import pytest

from imprill import measure


def coherent_tone(amplitude, tone_bin=2, points=128, phase=0.3, offset=0.0):
    n = np.arange(points)
    return offset + amplitude * np.cos(2 * np.pi * tone_bin * n / points + phase)


# TONE
def test_tone_known_amplitude():
    levels = coherent_tone(7 * 10 ** (-3 / 20))
    assert measure.tone_dbfs(levels, 2, 7) == pytest.approx(-3.0, abs=1e-9)


def test_tone_factor_of_two_is_six_db():
    full = measure.tone_dbfs(coherent_tone(4.0), 2, 7)
    half = measure.tone_dbfs(coherent_tone(2.0), 2, 7)
    assert full - half == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_tone_ignores_offset_and_other_bins():
    levels = coherent_tone(3.0, offset=0.5) + coherent_tone(1.0, tone_bin=6)
    assert measure.tone_dbfs(levels, 2, 7) == pytest.approx(20 * np.log10(3 / 7), abs=1e-9)


def test_tone_silent_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.tone_dbfs(np.zeros(128), 2, 7)


@pytest.mark.parametrize("levels", [None, [], [1.0, float("nan"), 2.0, 3.0], "abc"])
def test_tone_bad_input(levels):
    with pytest.raises((measure.MeasureError, ValueError)):
        measure.tone_dbfs(levels, 2, 7)


def test_tone_bin_out_of_range():
    with pytest.raises(measure.MeasureError):
        measure.tone_dbfs(coherent_tone(1.0), 64, 7)


# SAMPLING
def test_sample_interpolates_and_keeps_edge_order():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rising = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.sample(time, rising, [1.5, 2.5]) == pytest.approx([0.5, 1.0])
    assert measure.sample(time, rising[::-1], [1.5, 2.5]) == pytest.approx([0.5, 0.0])


def test_sample_outside_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [1.5])


def test_sample_time_must_rise():
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])


# POWER
def test_power_of_constant_supplies():
    time = np.linspace(0, 10e-9, 11)
    volts = np.full(11, 1.2)
    amps = np.full(11, 5e-3)
    pairs = [(volts, amps), (volts, amps / 5)]
    assert measure.average_power(time, pairs, 2e-9, 8e-9) == pytest.approx(1.2 * 6e-3)


def test_power_window_is_respected():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0])
    amps = np.array([1.0, 1.0, 3.0, 3.0])
    volts = np.ones(4)
    assert measure.average_power(time, [(volts, amps)], 0.0, 0.5) == pytest.approx(1.0)
    assert measure.average_power(time, [(volts, amps)], 1.5, 2.0) == pytest.approx(3.0)


def test_power_bad_input():
    time = np.linspace(0, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [], 0.1, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(np.ones(4), np.ones(5))], 0.1, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(np.ones(5), np.ones(5))], 0.5, 2.0)


# START-UP
def test_settling_takes_the_later_signal_in_either_order():
    time = np.arange(101) * 1e-9
    early = np.where(time < 29.5e-9, 0.0, 0.6)
    late = np.where(time < 69.5e-9, 0.0, 0.6)
    assert measure.settling_time(time, [early, late], 0.6, 0.02) == pytest.approx(70e-9)
    assert measure.settling_time(time, [late, early], 0.6, 0.02) == pytest.approx(70e-9)


def test_settling_counts_a_late_excursion():
    time = np.arange(101) * 1e-9
    signal = np.full(101, 0.6)
    signal[:10] = 0.0
    signal[50] = 0.65
    assert measure.settling_time(time, [signal], 0.6, 0.02) == pytest.approx(51e-9)


def test_settling_never_reached_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, [np.zeros(11)], 0.6, 0.02)


# SWING
def test_peak_deviation_both_signs():
    time = np.linspace(0, 1, 5)
    signal = np.array([0.6, 0.8, 0.6, 0.3, 0.6])
    assert measure.peak_deviation(time, signal, 0.6, 0, 1) == pytest.approx(0.3)
    assert measure.peak_deviation(time, 1.2 - signal, 0.6, 0, 1) == pytest.approx(0.3)
    assert measure.peak_deviation(time, signal, 0.6, 0, 0.3) == pytest.approx(0.2)


# CROSSINGS AND PERIOD
def trapezoid_wave(period, high=1.2, edge=0.1, cycles=3, start_high=True, points_per_edge=4):
    """A wave with straight edges of edge x period, high for the first half of each period."""
    time, values = [0.0], [high if start_high else 0.0]
    for cycle in range(cycles):
        base = cycle * period
        for at, level in ((0.5 - edge, high), (0.5, 0.0), (1 - edge, 0.0), (1.0, high)):
            time.append(base + at * period)
            values.append(level if start_high else high - level)
    return np.array(time), np.array(values)


def test_crossings_known_times_on_each_edge():
    time, values = trapezoid_wave(1e-6, edge=0.1)
    falling = measure.crossings(time, values, 0.6, "falling")
    rising = measure.crossings(time, values, 0.6, "rising")
    assert falling == pytest.approx([0.45e-6, 1.45e-6, 2.45e-6], rel=1e-9)
    assert rising == pytest.approx([0.95e-6, 1.95e-6, 2.95e-6], rel=1e-9)


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.2, 1.0])
    assert measure.crossings(time, values, 0.6, "rising") == pytest.approx([1.5])
    assert measure.crossings(time, values, 0.1, "rising") == pytest.approx([0.5])
    assert measure.crossings(time, values, 0.6, "falling").size == 0


def test_period_known_and_doubled():
    assert measure.period(*trapezoid_wave(400e-9), 0.6) == pytest.approx(400e-9, rel=1e-9)
    assert measure.period(*trapezoid_wave(800e-9), 0.6) == pytest.approx(800e-9, rel=1e-9)


def test_period_starting_low_skips_to_the_falling_edges():
    time, values = trapezoid_wave(300e-9, start_high=False)
    assert measure.period(time, values, 0.6) == pytest.approx(300e-9, rel=1e-9)


def test_period_needs_two_falling_edges():
    time, values = trapezoid_wave(1e-6, cycles=1)
    with pytest.raises(measure.MeasureError):
        measure.period(time, values, 0.6)


@pytest.mark.parametrize("values", [None, [], [0.0, float("nan"), 1.0, 0.0], "abc"])
def test_crossings_bad_input(values):
    with pytest.raises((measure.MeasureError, ValueError)):
        measure.crossings([0.0, 1.0, 2.0, 3.0], values, 0.5, "rising")


def test_crossings_bad_edge_or_length():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rising")


# AVERAGE
def test_average_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.average(time, values, 1.0, 2.0) == pytest.approx(2.0)
    assert measure.average(time, values, 0.0, 3.0) == pytest.approx(4.0 / 3.0)
    assert measure.average(time, 2 * values, 0.5, 2.5) == pytest.approx(2 * measure.average(time, values, 0.5, 2.5))


def test_average_window_outside_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)


# SETTLING OF A PERIOD MEAN
def test_period_settling_of_an_exponential_with_ripple():
    # 10 uA settling with a 100 ns time constant, under a ripple that each period's mean cancels.
    # The error is 0.1 % at 100 ns x ln(1000) = 691 ns, and the mean of period 55 (687.5 to 700 ns)
    # is the first inside it.
    period = 12.5e-9
    time = np.linspace(0, 200 * period, 200 * 200 + 1)
    values = 10e-6 * (1 - np.exp(-time / 100e-9)) + 5e-6 * np.sin(2 * np.pi * time / period)
    settled = measure.period_settling_time(time, values, period, 1e-3)
    assert settled == pytest.approx(55 * period)
    assert measure.period_settling_time(time, values, period, 1e-2) < settled


def test_period_settling_refuses_a_record_still_moving():
    period = 12.5e-9
    time = np.linspace(0, 100 * period, 10001)
    with pytest.raises(measure.MeasureError):
        measure.period_settling_time(time, time * 1e3, period, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.period_settling_time(time[:500], time[:500], period, 1e-3)
