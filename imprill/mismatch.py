"""Mismatch figures: threshold crossings, unit currents and the worst element error."""

import numpy as np


class MismatchError(ValueError):
    pass


def _finite_array(values, name, least=1):
    if values is None:
        raise MismatchError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MismatchError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < least:
        raise MismatchError(f"{name} must be a sequence of at least {least} values")
    if not np.all(np.isfinite(array)):
        raise MismatchError(f"{name} holds NaN or infinity")
    return array


def crossing(x, y, level=0.0):
    """The x at which the sampled curve y(x) crosses level, linearly interpolated.

    x must rise or fall strictly. Exactly one crossing is accepted: a curve that never
    reaches the level, only touches it, or crosses it more than once raises.
    """
    x = _finite_array(x, "x", least=2)
    y = _finite_array(y, "y", least=2)
    if x.size != y.size:
        raise MismatchError("x and y differ in length")
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MismatchError("x must rise or fall strictly")

    distance = y - level
    off_level = np.flatnonzero(distance != 0)
    signs = np.sign(distance[off_level])
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    if changes.size == 0:
        raise MismatchError(f"curve does not cross {level:g}")
    if changes.size > 1:
        raise MismatchError(f"curve crosses {level:g} {changes.size} times")

    before = off_level[changes[0]]
    after = off_level[changes[0] + 1]
    if after - before == 2:
        return float(x[before + 1])
    if after - before > 2:
        raise MismatchError(f"curve stays at {level:g} over several points")
    fraction = distance[before] / (distance[before] - distance[after])
    return float(x[before] + fraction * (x[after] - x[before]))


def worst_magnitude(values):
    """Index and value of the element of largest magnitude, the value with its sign."""
    values = _finite_array(values, "values")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def relative_errors(values):
    """Each value over the mean of all, minus one."""
    values = _finite_array(values, "values", least=2)
    mean = values.mean()
    if mean <= 0:
        raise MismatchError("mean must be positive")
    return values / mean - 1.0


def worst_relative_error(values):
    """Index and signed value of the largest |value/mean - 1|."""
    return worst_magnitude(relative_errors(values))


def unit_currents(differences):
    """Unit currents of an n-cell steering DAC from its single-cell differential currents.

    differences[k] is the differential output current with cell k alone on the positive
    side and every other cell on the negative one, D_k = 2 I_k - I_total. Their sum is
    -(n - 2) I_total, which gives the total and then each I_k = (D_k + I_total)/2.
    A constant offset c on every reading (for example a resistor imbalance) moves every
    I_k by -c/(n - 2) alike.
    """
    differences = _finite_array(differences, "differences", least=3)
    count = differences.size
    total = -differences.sum() / (count - 2)
    if total <= 0:
        raise MismatchError("differences give no positive total current")
    currents = (differences + total) / 2
    if np.any(currents <= 0):
        raise MismatchError("a unit current comes out zero or negative")
    return currents
