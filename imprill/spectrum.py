"""In-band SNDR and harmonics of a modulator output record."""

import numpy as np

from imprill.measure import MeasureError

SIGNAL_HALF_WIDTH = 3      # Hann main lobe and its first leakage bins either side
DC_BINS = 3


def _record(levels):
    if levels is None:
        raise MeasureError("levels are missing")
    array = np.asarray(levels, dtype=float)
    if array.ndim != 1 or array.size < 64:
        raise MeasureError("levels must be a sequence of at least 64 values")
    if not np.all(np.isfinite(array)):
        raise MeasureError("levels hold NaN or infinity")
    return array


def power_spectrum(levels):
    """One-sided power per bin of a Hann-windowed record, scaled so that a tone's bins sum to its mean square."""
    levels = _record(levels)
    window = np.hanning(levels.size)
    spectrum = np.fft.rfft((levels - levels.mean()) * window)
    return 2.0 * np.abs(spectrum) ** 2 / (levels.size * np.sum(window ** 2))


def _bins(center, size, band):
    low, high = max(center - SIGNAL_HALF_WIDTH, 0), min(center + SIGNAL_HALF_WIDTH, band)
    return np.arange(low, high + 1) if low <= high else np.arange(0)


def _check(levels, tone_bin, band_bin):
    size = _record(levels).size
    if not DC_BINS + SIGNAL_HALF_WIDTH < tone_bin < band_bin - SIGNAL_HALF_WIDTH:
        raise MeasureError(f"tone bin {tone_bin} does not lie inside the band of {band_bin} bins")
    if not band_bin < size // 2:
        raise MeasureError(f"band edge {band_bin} lies beyond the Nyquist bin {size // 2}")
    return size


def sndr_db(levels, tone_bin, band_bin):
    """Signal against everything else in bins DC_BINS .. band_bin, Hann window."""
    _check(levels, tone_bin, band_bin)
    power = power_spectrum(levels)
    signal_bins = _bins(tone_bin, power.size, band_bin)
    signal = power[signal_bins].sum()
    inside = np.zeros(power.size, dtype=bool)
    inside[DC_BINS:band_bin + 1] = True
    inside[signal_bins] = False
    rest = power[inside].sum()
    if signal <= 0:
        raise MeasureError("no tone in the record")
    if rest <= 0:
        raise MeasureError("no noise in the band, so the record is not a modulator output")
    return 10.0 * np.log10(signal / rest)


def harmonic_bin(order, tone_bin, size):
    """Bin of a harmonic after folding about Nyquist."""
    folded = (order * tone_bin) % size
    return min(folded, size - folded)


def harmonics_dbc(levels, tone_bin, band_bin, orders=range(2, 10)):
    """{order: level in dBc} of every harmonic that falls in band, clear of DC and of the tone."""
    size = _check(levels, tone_bin, band_bin)
    power = power_spectrum(levels)
    signal = power[_bins(tone_bin, power.size, band_bin)].sum()
    if signal <= 0:
        raise MeasureError("no tone in the record")
    found = {}
    for order in orders:
        center = harmonic_bin(order, tone_bin, size)
        if center > band_bin or center <= DC_BINS + SIGNAL_HALF_WIDTH:
            continue
        if abs(center - tone_bin) <= 2 * SIGNAL_HALF_WIDTH:
            continue
        level = power[_bins(center, power.size, band_bin)].sum()
        found[order] = 10.0 * np.log10(max(level, 1e-30) / signal)
    if not found:
        raise MeasureError("no harmonic falls in band")
    return found


def worst_harmonic(levels, tone_bin, band_bin):
    """(order, dBc) of the largest in-band harmonic."""
    found = harmonics_dbc(levels, tone_bin, band_bin)
    order = max(found, key=found.get)
    return order, found[order]


def tone_level_dbfs(levels, tone_bin, band_bin, full_scale):
    """Tone amplitude against full_scale, from the Hann-windowed spectrum."""
    _check(levels, tone_bin, band_bin)
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    power = power_spectrum(levels)
    signal = power[_bins(tone_bin, power.size, band_bin)].sum()
    if signal <= 0:
        raise MeasureError("no tone in the record")
    return 10.0 * np.log10(signal / (full_scale ** 2 / 2))
