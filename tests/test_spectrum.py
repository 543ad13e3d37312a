import numpy as np
import pytest

from imprill import spectrum
from imprill.measure import MeasureError

POINTS = 16384
TONE = 157
BAND = 512


def tone(amplitude, order=1, phase=0.4):
    n = np.arange(POINTS)
    return amplitude * np.cos(2 * np.pi * order * TONE * n / POINTS + phase)


def test_tone_level_known_answer():
    assert spectrum.tone_level_dbfs(tone(7 * 10 ** (-3 / 20)), TONE, BAND, 7) == pytest.approx(-3.0, abs=1e-6)


def test_tone_factor_of_two():
    full = spectrum.tone_level_dbfs(tone(4.0), TONE, BAND, 7)
    half = spectrum.tone_level_dbfs(tone(2.0), TONE, BAND, 7)
    assert full - half == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_sndr_known_answer():
    # White noise of power s^2 puts (BAND - DC and tone bins) / (POINTS / 2) of it in band
    noise = np.random.default_rng(5).standard_normal(POINTS) * 0.01
    signal = tone(1.0)
    inside = (BAND - spectrum.DC_BINS + 1 - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)) / (POINTS / 2)
    expected = 10 * np.log10(0.5 / (1e-4 * inside))
    assert spectrum.sndr_db(signal + noise, TONE, BAND) == pytest.approx(expected, abs=0.3)


def test_sndr_noise_twice_as_large_is_six_db_lower():
    noise = np.random.default_rng(5).standard_normal(POINTS) * 0.01
    quiet = spectrum.sndr_db(tone(1.0) + noise, TONE, BAND)
    loud = spectrum.sndr_db(tone(1.0) + 2 * noise, TONE, BAND)
    assert quiet - loud == pytest.approx(20 * np.log10(2), abs=0.05)


def test_noise_out_of_band_is_not_counted():
    n = np.arange(POINTS)
    far = 0.1 * np.cos(2 * np.pi * 3000 * n / POINTS)
    near = 0.001 * np.cos(2 * np.pi * 400 * n / POINTS)
    assert spectrum.sndr_db(tone(1.0) + far + near, TONE, BAND) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("second, third, worst", [(1e-3, 1e-4, 2), (1e-4, 1e-3, 3)])
def test_worst_harmonic_in_both_orders(second, third, worst):
    levels = tone(1.0) + tone(second, 2) + tone(third, 3) + 1e-7 * np.random.default_rng(1).standard_normal(POINTS)
    order, level = spectrum.worst_harmonic(levels, TONE, BAND)
    assert order == worst
    assert level == pytest.approx(-60.0, abs=0.05)


def test_harmonic_folding():
    assert spectrum.harmonic_bin(2, TONE, POINTS) == 314
    assert spectrum.harmonic_bin(3, 3000, POINTS) == POINTS - 9000


@pytest.mark.parametrize("levels", [None, [], np.zeros(10), "abc", np.r_[np.zeros(POINTS - 1), np.nan]])
def test_bad_records_fail(levels):
    with pytest.raises((MeasureError, ValueError)):
        spectrum.sndr_db(levels, TONE, BAND)


def test_silent_record_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(np.zeros(POINTS), TONE, BAND)


def test_tone_outside_band_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(tone(1.0), 600, BAND)
