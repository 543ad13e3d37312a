import math

import numpy as np
import pytest

from imprill import deck, trim
from imprill.measure import MeasureError


def log_for(rc_by_copy, common=0.6, differential=0.0):
    lines = []
    for (cell, code), rc in rc_by_copy.items():
        tag = f"{cell[-1]}_{code}"
        imaginary = 1 / (2 * math.pi * trim.FREQUENCY * rc)
        lines.append(f"op_{tag} = {common} {differential}")
        lines.append(f"ac_{tag} = -0.0123 {imaginary}")
    return "\n".join(lines)


def spread(cell, nominal_code, step=0.058):
    nominal = trim.NOMINAL_RC[cell]
    return {(cell, code): nominal * (1 + step * (code - nominal_code)) for code in trim.CODES}


def test_parse_gives_rc_back():
    rc = spread("integrator1", 3)
    measured = trim.parse(log_for(rc), list(rc))
    for copy, value in rc.items():
        assert measured[copy] == pytest.approx(value, rel=1e-6)


def test_operating_point_outside_window_fails():
    rc = spread("integrator1", 3)
    with pytest.raises(deck.SimulationError):
        trim.parse(log_for(rc, common=0.66), list(rc))
    with pytest.raises(deck.SimulationError):
        trim.parse(log_for(rc, common=0.54), list(rc))
    with pytest.raises(deck.SimulationError):
        trim.parse(log_for(rc, differential=0.1), list(rc))


def test_common_mode_offset_of_mismatch_passes():
    rc = spread("integrator1", 3)
    assert trim.parse(log_for(rc, common=0.58), list(rc)) == pytest.approx(trim.parse(log_for(rc), list(rc)))


def test_non_inverting_response_fails():
    rc = {("integrator1", 3): trim.NOMINAL_RC["integrator1"]}
    text = log_for(rc).replace("-0.0123 ", "-0.0123 -")
    with pytest.raises(deck.SimulationError):
        trim.parse(text, list(rc))


def test_missing_copy_fails():
    rc = spread("integrator1", 3)
    text = "\n".join(line for line in log_for(rc).splitlines() if "_4 " not in line)
    with pytest.raises(deck.SimulationError):
        trim.parse(text, list(rc))


def test_garbled_number_fails():
    rc = {("integrator1", 3): trim.NOMINAL_RC["integrator1"]}
    text = log_for(rc).replace("-0.0123", "nonsense")
    with pytest.raises(deck.SimulationError):
        trim.parse(text, list(rc))


# REPLICA FIT
def replica_periods(rc_code3, offset=50e-9, codes=(0, 7)):
    """Periods of an ideal replica whose Rin C1 at code 3 is rc_code3."""
    unit = rc_code3 / (trim.FIXED_TO_UNIT + 3)
    factor = 2 * math.log(2)
    return {code: trim.REPLICA_RATIO * factor * unit * (trim.FIXED_TO_UNIT + code) + offset for code in codes}


def test_period_factor_of_thirds_is_two_ln2():
    assert trim.period_factor(1 / 3) == pytest.approx(2 * math.log(2), rel=1e-12)
    assert trim.period_factor(0.4) == pytest.approx(2 * math.log(1.5), rel=1e-12)


def test_fit_gives_back_rc_and_drops_the_offset():
    periods = replica_periods(29.0e-9, offset=80e-9)
    slope, offset = trim.fit_line(periods)
    assert offset == pytest.approx(80e-9, rel=1e-9)
    rc = trim.rc_by_code(slope)
    assert rc[3] == pytest.approx(29.0e-9, rel=1e-9)
    assert rc[7] / rc[0] == pytest.approx((trim.FIXED_TO_UNIT + 7) / trim.FIXED_TO_UNIT, rel=1e-9)


def test_fit_does_not_depend_on_order():
    periods = replica_periods(27.0e-9)
    backwards = dict(reversed(list(periods.items())))
    assert trim.fit_line(periods) == pytest.approx(trim.fit_line(backwards))


def test_twice_the_periods_give_twice_the_rc():
    single = trim.rc_by_code(trim.fit_line(replica_periods(28.8e-9, offset=0))[0])
    double = trim.rc_by_code(trim.fit_line({code: 2 * period for code, period in replica_periods(28.8e-9, offset=0).items()})[0])
    assert double[3] == pytest.approx(2 * single[3], rel=1e-12)


def test_fit_other_codes():
    slope, offset = trim.fit_line(replica_periods(30e-9, offset=10e-9, codes=(2, 5)))
    assert trim.rc_by_code(slope)[3] == pytest.approx(30e-9, rel=1e-9)
    assert offset == pytest.approx(10e-9, rel=1e-9)


def test_wider_thresholds_scale_the_rc():
    slope, _ = trim.fit_line(replica_periods(28.8e-9))
    wide = trim.rc_by_code(slope, factor=trim.period_factor(0.25))
    assert wide[3] == pytest.approx(28.8e-9 * 2 * math.log(2) / (2 * math.log(3)), rel=1e-9)


@pytest.mark.parametrize("periods", [{}, {0: 300e-9}, {0: 300e-9, 3: 350e-9, 7: 400e-9},
                                     {0: 300e-9, 7: float("nan")}, {0: 300e-9, 7: -400e-9},
                                     {0: 400e-9, 7: 300e-9}])
def test_fit_bad_periods_fail(periods):
    with pytest.raises(MeasureError):
        trim.fit_line(periods)


def test_bad_lower_threshold_fails():
    for lower in (0, 0.5, 0.7, -0.1):
        with pytest.raises(MeasureError):
            trim.period_factor(lower)


# CODE CHOICE
def test_nearest_code_is_chosen():
    ratio = trim.FIXED_TO_UNIT
    for true_code in range(8):
        for skew in (0.98, 1.02):
            rc_code3 = skew * trim.NOMINAL_RC["integrator1"] * (ratio + 3) / (ratio + true_code)
            slope, _ = trim.fit_line(replica_periods(rc_code3))
            assert trim.choose_code(trim.rc_by_code(slope)) == true_code


def test_code_choice_does_not_depend_on_order():
    rc = {0: 27.1e-9, 1: 28.2e-9, 2: 29.6e-9}
    assert trim.choose_code(rc) == trim.choose_code(dict(reversed(list(rc.items())))) == 1
    rc = {4: 29.1e-9, 5: 28.7e-9, 6: 28.0e-9}
    assert trim.choose_code(rc) == trim.choose_code(dict(reversed(list(rc.items())))) == 5


def test_tie_takes_the_lower_code():
    nominal = trim.NOMINAL_RC["integrator1"]
    rc = {5: nominal * 1.02, 4: nominal * 0.98}
    assert trim.choose_code(rc) == 4


@pytest.mark.parametrize("rc", [{}, {3: float("nan")}, {3: 0.0}, {2: 28e-9, 3: -29e-9}])
def test_code_choice_bad_input_fails(rc):
    with pytest.raises(MeasureError):
        trim.choose_code(rc)


# REPLICA ERROR
def test_replica_error_known_answer():
    assert trim.replica_error_pct(29.0e-9, 29.58e-9) == pytest.approx(100 * 0.58 / 29.58, rel=1e-9)
    assert trim.replica_error_pct(30.0e-9, 29.0e-9) == pytest.approx(100 / 29, rel=1e-9)


def test_replica_error_factor_of_two():
    assert trim.replica_error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert trim.replica_error_pct(1.0, 2.0) == pytest.approx(50.0)


@pytest.mark.parametrize("values", [(float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, float("inf"))])
def test_replica_error_bad_input_fails(values):
    with pytest.raises(MeasureError):
        trim.replica_error_pct(*values)


# COUNTED PERIOD
def test_counted_period_known_answer():
    clock = 12.5e-9 * np.arange(1001)
    rcout = 5e-9 + 400e-9 * np.arange(40)
    period, count = trim.counted_period(rcout, clock, 1000)
    assert count == 32
    assert period == pytest.approx(12.5e-6 / 32)


def test_counted_period_twice_as_slow():
    clock = 12.5e-9 * np.arange(1001)
    fast, _ = trim.counted_period(1e-9 + 200e-9 * np.arange(80), clock, 1000)
    slow, _ = trim.counted_period(1e-9 + 400e-9 * np.arange(40), clock, 1000)
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_counted_period_window_starts_at_first_clock_edge():
    clock = 1e-6 + 12.5e-9 * np.arange(101)
    rcout = 50e-9 + 100e-9 * np.arange(40)
    assert trim.counted_period(rcout, clock, 100)[1] == 12


@pytest.mark.parametrize("rcout, clock, cycles", [
    ([], 12.5e-9 * np.arange(101), 100),
    (100e-9 * np.arange(5), 12.5e-9 * np.arange(101), 100),
    (100e-9 * np.arange(40), 12.5e-9 * np.arange(50), 100),
    ([float("nan"), 1e-6, 2e-6], 12.5e-9 * np.arange(101), 100),
    (np.concatenate((100e-9 * np.arange(5), 100e-9 * np.arange(9, 15))), 12.5e-9 * np.arange(101), 100),
    (100e-9 * np.arange(40), 12.5e-9 * np.arange(101), 0),
])
def test_counted_period_bad_input_fails(rcout, clock, cycles):
    with pytest.raises(MeasureError):
        trim.counted_period(rcout, clock, cycles)


# COMPONENTS
def test_components_known_answer():
    text = "noise\nrin_ohm = 8.0010e+03\nc1_farad = 3.6137e-12\n"
    assert trim.parse_components(text) == pytest.approx((8001.0, 3.6137e-12))


@pytest.mark.parametrize("text", ["rin_ohm = 8e3\n", "c1_farad = 3.6e-12\n", "",
                                  "rin_ohm = 8e3\nc1_farad = nonsense\n",
                                  "rin_ohm = -8e3\nc1_farad = 3.6e-12\n",
                                  "rin_ohm = 8e3\nrin_ohm = 9e3\nc1_farad = 3.6e-12\n"])
def test_components_bad_log_fails(text):
    with pytest.raises(deck.SimulationError):
        trim.parse_components(text)


def test_integrator_rc_scales_every_code():
    rc = {0: 20e-9, 7: 30e-9}
    assert trim.integrator_rc(rc, 1.5) == {0: pytest.approx(30e-9), 7: pytest.approx(45e-9)}
    assert trim.integrator_rc(rc)[7] == pytest.approx(30e-9 * trim.LOOP_FACTOR)


def test_loop_factor_moves_the_choice():
    # Rin C1 of 27.5 and 29.1 ns puts code 4 nearest 28.8 ns, and 5 % more makes code 3 nearer
    rc = {3: 27.5e-9, 4: 29.1e-9}
    assert trim.choose_code(rc) == 4
    assert trim.choose_code(trim.integrator_rc(rc, 1.05)) == 3


@pytest.mark.parametrize("factor", [0, -1.0, float("nan")])
def test_bad_loop_factor_fails(factor):
    with pytest.raises(MeasureError):
        trim.integrator_rc({3: 28.8e-9}, factor)
