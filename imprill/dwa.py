import math
from numbers import Real

import numpy as np

CELLS = 7


def bits_of(word):
    """Seven cell bits of a word, cell 0 in bit 0."""
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
        raise TypeError(f"a cell word must be an integer, not {word!r}")
    if not 0 <= word < 1 << CELLS:
        raise ValueError(f"a cell word must lie in 0 to {(1 << CELLS) - 1}, not {word}")
    return np.array([(int(word) >> cell) & 1 for cell in range(CELLS)], dtype=np.uint8)


def word_of(bits):
    """Word of seven cell bits, cell 0 in bit 0."""
    row = _codes([bits], "bits")[0]
    return int(sum(int(bit) << cell for cell, bit in enumerate(row)))


def thermometer(level):
    """Thermometer code of a level, ones from cell 0."""
    if not 0 <= level <= CELLS:
        raise ValueError(f"level {level} is outside 0 to {CELLS}")
    return np.array([1 if cell < level else 0 for cell in range(CELLS)], dtype=np.uint8)


def logic_levels(voltages, supply, margin=0.3):
    """Bits of sampled cell voltages (cycles by 7).

    A voltage between margin and 1 - margin of the supply is not a logic level,
    and raises rather than being rounded."""
    if supply is None or not isinstance(supply, Real) or not supply > 0:
        raise ValueError(f"supply must be a positive number, not {supply!r}")
    rows = _rows(voltages, "voltages")
    levels = np.empty((len(rows), CELLS), dtype=np.uint8)
    for cycle, row in enumerate(rows):
        for cell, value in enumerate(row):
            if not _is_number(value) or not math.isfinite(value):
                raise ValueError(f"voltages: cycle {cycle} cell {cell} holds {value!r}")
            fraction = value / supply
            if margin < fraction < 1 - margin:
                raise ValueError(f"voltages: cycle {cycle} cell {cell} sits at {value:.3f} V, "
                                 f"between logic levels")
            levels[cycle, cell] = fraction >= 0.5
    return levels


def reference_selection(therm, enable=None):
    """Selected cells of every cycle (cycles by 7), pointer at 0 from reset.

    therm holds one code a cycle, cycles by 7 bits. enable, one flag a cycle,
    defaults to high. A low enable selects the code as it is and returns the
    pointer to 0 at the next edge."""
    codes = _codes(therm, "therm")
    if enable is None:
        flags = np.ones(len(codes), dtype=bool)
    else:
        flags = _flags(enable, len(codes))

    selection = np.zeros_like(codes)
    pointer = 0
    for cycle, (code, enabled) in enumerate(zip(codes, flags)):
        count = int(code.sum())
        if not enabled:
            selection[cycle] = code
            pointer = 0
            continue
        for step in range(count):
            selection[cycle, (pointer + step) % CELLS] = 1
        pointer = (pointer + count) % CELLS
    return selection


def mismatched_cycles(therm, selq):
    """Cycles whose sampled selection differs from the reference."""
    expected = reference_selection(therm)
    sampled = _codes(selq, "selq")
    if len(sampled) != len(expected):
        raise ValueError(f"selq has {len(sampled)} cycles and therm {len(expected)}")
    return [int(cycle) for cycle in np.flatnonzero(np.any(sampled != expected, axis=1))]


def dwa_errors(therm, selq):
    """Number of cycles whose sampled selection differs from the reference."""
    return len(mismatched_cycles(therm, selq))


# INPUT CHECKS
def _is_number(value):
    return isinstance(value, (Real, np.number)) and not isinstance(value, (bool, np.bool_))


def _rows(data, name):
    if data is None:
        raise ValueError(f"{name} is missing")
    if isinstance(data, (str, bytes)) or not hasattr(data, "__len__"):
        raise TypeError(f"{name} must be a sequence of cycles, not {type(data).__name__}")
    if len(data) == 0:
        raise ValueError(f"{name} holds no cycle")
    rows = []
    for cycle, row in enumerate(data):
        if row is None or isinstance(row, (str, bytes)) or not hasattr(row, "__len__"):
            raise ValueError(f"{name}: cycle {cycle} holds {row!r}, not {CELLS} values")
        if len(row) != CELLS:
            raise ValueError(f"{name}: cycle {cycle} holds {len(row)} values, not {CELLS}")
        rows.append(list(row))
    return rows


def _codes(data, name):
    rows = _rows(data, name)
    codes = np.empty((len(rows), CELLS), dtype=np.uint8)
    for cycle, row in enumerate(rows):
        for cell, value in enumerate(row):
            if isinstance(value, (bool, np.bool_)):
                codes[cycle, cell] = bool(value)
            elif _is_number(value) and value in (0, 1):
                codes[cycle, cell] = int(value)
            else:
                raise ValueError(f"{name}: cycle {cycle} cell {cell} holds {value!r}, not 0 or 1")
    return codes


def _flags(data, cycles):
    if data is None or isinstance(data, (str, bytes)) or not hasattr(data, "__len__"):
        raise ValueError(f"enable must be a sequence of flags, not {data!r}")
    if len(data) != cycles:
        raise ValueError(f"enable has {len(data)} cycles and therm {cycles}")
    flags = np.empty(cycles, dtype=bool)
    for cycle, value in enumerate(data):
        if isinstance(value, (bool, np.bool_)) or (_is_number(value) and value in (0, 1)):
            flags[cycle] = bool(value)
        else:
            raise ValueError(f"enable: cycle {cycle} holds {value!r}, not 0 or 1")
    return flags
