import math

import pytest

from imprill import deck, trim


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


def test_nearest_code_wins_for_each_integrator():
    rc = {**spread("integrator1", 5), **spread("integrator2", 1)}
    assert trim.choose_codes(rc) == {"integrator1": 5, "integrator2": 1}


def test_code_choice_does_not_depend_on_order():
    rc = {**spread("integrator2", 6), **spread("integrator1", 2)}
    backwards = dict(reversed(list(rc.items())))
    assert trim.choose_codes(rc) == trim.choose_codes(backwards) == {"integrator1": 2, "integrator2": 6}


def test_operating_point_outside_window_fails():
    rc = spread("integrator1", 3)
    with pytest.raises(deck.SimulationError):
        trim.parse(log_for(rc, common=0.65), list(rc))
    with pytest.raises(deck.SimulationError):
        trim.parse(log_for(rc, differential=0.1), list(rc))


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
