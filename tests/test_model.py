import dataclasses

import numpy as np
import pytest

from imprill import deck, loop, model, spectrum

RECORD = 16384
SETTLE = 256
TONE_BIN = 157
BAND_BIN = 512

# A sampled loop of the kind the slow corner gives, typed in for the test
SAMPLED = model.Parameters(b=(0.4712, 0.7305, -0.2150), e=(1.5230, -0.1968), input_gain=1.012)


def stimulus(dbfs=-3.0):
    return model.sine_windows(7 * 10 ** (dbfs / 20), TONE_BIN, RECORD, RECORD + SETTLE)


def figures(counts):
    levels = model.levels(counts)[SETTLE:]
    return spectrum.sndr_db(levels, TONE_BIN, BAND_BIN), spectrum.tone_level_dbfs(levels, TONE_BIN, BAND_BIN, 7)


@pytest.fixture(scope="module")
def binary():
    if not model.BINARY.is_file():
        pytest.fail(f"{model.BINARY} is missing: run make model first")
    return model.BINARY


# AGAINST THE PLAIN LOOPS
def test_sampled_coefficients_match_plain_loop(binary):
    parameters = dataclasses.replace(SAMPLED, p1=0.99962, p2=0.99931)
    sndr, tone = figures(model.run(parameters, stimulus()))
    plain_sndr, plain_tone = figures(model.plain_loop(parameters, stimulus()))
    assert sndr == pytest.approx(plain_sndr, abs=0.05)
    assert tone == pytest.approx(plain_tone, abs=0.05)


def test_ideal_coefficients_match_ideal_loop(binary):
    sndr, tone = figures(model.run(model.Parameters(), stimulus()))
    ideal_sndr, ideal_tone = figures(model.ideal_loop(stimulus()))
    assert sndr == pytest.approx(ideal_sndr, abs=0.05)
    assert tone == pytest.approx(ideal_tone, abs=0.05)
    assert 60 < ideal_sndr < 66


def test_plain_loop_sees_a_changed_coefficient(binary):
    # Direct DAC2 term twice its value, as with Rz built at twice its value
    changed = dataclasses.replace(SAMPLED, e=(SAMPLED.e[0] + 0.875, SAMPLED.e[1] - 0.875))
    sndr, _ = figures(model.run(changed, stimulus()))
    plain_sndr, _ = figures(model.run(SAMPLED, stimulus()))
    assert sndr < plain_sndr - 3


def test_dac_errors_with_and_without_dwa(binary):
    errors = dataclasses.replace(SAMPLED, unit_error=(0.01, -0.008, 0.004, -0.006, 0.009, -0.005, -0.004))
    levels_on = model.levels(model.run(errors, stimulus(), dwa=True))[SETTLE:]
    levels_off = model.levels(model.run(errors, stimulus(), dwa=False))[SETTLE:]
    _, worst_on = spectrum.worst_harmonic(levels_on, TONE_BIN, BAND_BIN)
    _, worst_off = spectrum.worst_harmonic(levels_off, TONE_BIN, BAND_BIN)
    assert worst_off > worst_on + 6


def test_noise_source_is_seeded(binary):
    noisy = dataclasses.replace(SAMPLED, comparator_sigma=0.3, input_sigma=0.01, seed=7)
    first = model.run(noisy, stimulus())
    again = model.run(noisy, stimulus())
    other = model.run(dataclasses.replace(noisy, seed=8), stimulus())
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# PARAMETER FILES AND RUNS
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    original = dataclasses.replace(SAMPLED, unit_error=(0.001, -0.002, 0.0, 0.0, 0.0, 0.0, 0.001), seed=3)
    model.write_parameters(original, path)
    assert model.read_parameters(path) == original


@pytest.mark.parametrize("text", ["", "+b1=0.5\n", "b1 0.5\n", "+b1=abc\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_missing_binary_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(SAMPLED, stimulus(), binary=tmp_path / "absent")


def test_non_finite_stimulus_fails(binary):
    with pytest.raises(model.ModelError):
        model.run(SAMPLED, [0.0, float("nan"), 1.0])


def test_unknown_error_source_fails():
    with pytest.raises(model.ModelError):
        SAMPLED.without("nokit")


# LOOP FIT
def synthetic(b, e, gain, p1=1.0, p2=1.0, length=14):
    dac, signal = loop.drives(length)
    drive = gain * signal - dac
    first = loop._filter([0.5, 0.5], [p1], drive) * loop.HALF_STEP
    second = (loop._filter(b, [p1, p2], drive) - loop._filter(e, [p2], dac)) * loop.HALF_STEP
    return first, second


def test_fit_recovers_known_loop():
    first, second = synthetic(SAMPLED.b, SAMPLED.e, 1.012, 0.9996, 0.9993)
    fitted = loop.fit(first, second, 0.9996, 0.9993)
    assert fitted.b == pytest.approx(SAMPLED.b, abs=1e-9)
    assert fitted.e == pytest.approx(SAMPLED.e, abs=1e-9)
    assert fitted.input_gain == pytest.approx(1.012, abs=1e-9)
    assert fitted.residual_pct < 1e-6
    assert loop.pulse_response(model.IDEAL_B, model.IDEAL_E, 1.0, 1.0)[:3] == pytest.approx([2.0, 3.0, 4.0])


def test_fit_sees_a_doubled_input_gain():
    first, second = synthetic(SAMPLED.b, SAMPLED.e, 1.6)
    assert loop.fit(first, second, 1.0, 1.0).input_gain == pytest.approx(1.6, abs=1e-9)


def test_fit_refuses_positive_feedback():
    first, second = synthetic(SAMPLED.b, SAMPLED.e, 1.0)
    with pytest.raises(loop.FitError):
        loop.fit(first, -second, 1.0, 1.0)


@pytest.mark.parametrize("broken", ["short", "nan"])
def test_fit_refuses_broken_responses(broken):
    first, second = synthetic(SAMPLED.b, SAMPLED.e, 1.0)
    if broken == "short":
        first, second = first[:6], second[:6]
    else:
        second = second.copy()
        second[5] = np.nan
    with pytest.raises(loop.FitError):
        loop.fit(first, second, 1.0, 1.0)


def test_pole_from_gain():
    assert loop.pole(1000.0, 28.8e-9) == pytest.approx(np.exp(-12.5e-9 / (1001 * 28.8e-9)))
    assert loop.pole(2000.0, 28.8e-9) > loop.pole(1000.0, 28.8e-9)
    with pytest.raises(loop.FitError):
        loop.pole(-5.0, 28.8e-9)


def test_fit_holds_against_simulator_noise():
    # 0.1 mV of scatter on every sample, about what reltol 1e-3 leaves
    first, second = synthetic(SAMPLED.b, SAMPLED.e, 1.012, 0.9996, 0.9993)
    scatter = np.random.default_rng(3).normal(0.0, 1e-4, size=(2, first.size))
    fitted = loop.fit(first + scatter[0], second + scatter[1], 0.9996, 0.9993)
    slope = sum(fitted.b)
    assert slope == pytest.approx(sum(SAMPLED.b), abs=0.03)
    assert loop.pulse_response(fitted.b, fitted.e, 0.9996, 0.9993, 4) == pytest.approx(
        loop.pulse_response(SAMPLED.b, SAMPLED.e, 0.9996, 0.9993, 4), abs=0.05)


# NOISE TRANSFER FUNCTION
def test_ideal_ntf_peaks_at_four():
    # (1 - z^-1)^2 has a gain of 4 at half the clock rate
    assert loop.ntf_peak_db(model.IDEAL_B, model.IDEAL_E, 1.0, 1.0) == pytest.approx(20 * np.log10(4), abs=1e-3)
    assert loop.ntf_pole_radius(model.IDEAL_B, model.IDEAL_E, 1.0, 1.0) == 0.0


def test_ntf_sees_a_weak_direct_term():
    # With 0.1 less direct term the NTF's denominator is 1.4 at z = -1, so the gain there is 4 / 1.4
    weak = (model.IDEAL_E[0] - 0.1, model.IDEAL_E[1] + 0.1)
    numerator, denominator = loop.ntf_polynomials(model.IDEAL_B, weak, 1.0, 1.0)
    half_rate = np.abs(np.polyval(numerator[::-1], -1.0) / np.polyval(denominator[::-1], -1.0))
    assert half_rate == pytest.approx(4 / 1.4, rel=1e-9)
    assert loop.ntf_peak_db(model.IDEAL_B, weak, 1.0, 1.0) < 12.0


def test_ntf_pole_radius_of_a_slow_loop():
    # Both integrators leaky and the direct term halved: the poles move inside the unit circle
    radius = loop.ntf_pole_radius(model.IDEAL_B, (1.1, 0.2), 0.99, 0.98)
    assert 0 < radius < 1


@pytest.mark.parametrize("broken", ["nan", "short"])
def test_ntf_refuses_broken_coefficients(broken):
    b = (np.nan, 0.75, -0.2) if broken == "nan" else (0.5, 0.75)
    with pytest.raises(loop.FitError):
        loop.ntf_peak_db(b, model.IDEAL_E, 1.0, 1.0)


# OVERLOAD
def test_overload_level_stops_at_first_drop():
    levels = [-3.0, -2.75, -2.5, -2.25, -2.0]
    assert model.overload_level(levels, [60.0, 61.0, 57.5, 50.0, 60.0], 60.0) == -2.5
    assert model.overload_level(levels, [60.0, 61.0, 56.9, 50.0, 60.0], 60.0) == -2.75
    assert model.overload_level(levels, [60.0] * 5, 60.0) == -2.0


@pytest.mark.parametrize("broken", ["nan", "falling", "short"])
def test_overload_level_refuses_broken_sweeps(broken):
    levels, sndr = [-3.0, -2.75, -2.5], [60.0, 60.0, 60.0]
    if broken == "nan":
        sndr[1] = np.nan
    elif broken == "falling":
        levels = levels[::-1]
    else:
        sndr = sndr[:2]
    with pytest.raises(model.ModelError):
        model.overload_level(levels, sndr, 60.0)


# DIRECT STEP
def test_direct_step_of_a_known_waveform():
    # Rz falls by 61.25 mV with a 1 ns time constant from the window's start; the cell steps 11.2 uA
    period = 12.5e-9
    time = np.linspace(0, 6 * period, 6001)
    start = (loop.PULSE_WINDOW + 0.5) * period
    on = time >= start
    rz = np.where(on, -61.25e-3 * (1 - np.exp(-(time - start) / 1e-9)), 0.0)
    current = np.where(on, 11.2e-6, 0.0)
    ground = np.where(on, 2e-3, 0.0)
    direct = loop.direct_step(time, rz, current, ground, period)
    assert direct["dac2_cell_ua"] == pytest.approx(5.6, rel=1e-6)
    assert direct["vg2_sampled_mv"] == pytest.approx(2.0)
    assert direct["rz_settled_mv"] == pytest.approx(-61.25, rel=1e-3)
    assert direct["rz_sampled_mv"] == pytest.approx(-61.25 * (1 - np.exp(-6.25)), rel=1e-3)
    assert direct["direct_term_sampled"] == pytest.approx(0.875 * (1 - np.exp(-6.25)), rel=1e-3)


def test_direct_step_refuses_a_dead_cell():
    time = np.linspace(0, 75e-9, 101)
    with pytest.raises(deck.SimulationError):
        loop.direct_step(time, np.zeros(101), np.zeros(101), np.zeros(101))
