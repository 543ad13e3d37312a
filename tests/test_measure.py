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
