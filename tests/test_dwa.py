import math

import numpy as np
import pytest

from imprill.dwa import (bits_of, dwa_errors, logic_levels, mismatched_cycles,
                         reference_selection, thermometer, word_of)


def codes_of(words):
    return [bits_of(word) for word in words]


def words_of(selection):
    return [word_of(row) for row in selection]


def therm_of(counts):
    return [thermometer(count) for count in counts]


def rule_selection(pointer, count):
    """Selection by the pointer adder and the XOR of two thermometer codes."""
    end = pointer + count
    wrap = end >= 7
    if wrap:
        end -= 7
    code = (thermometer(pointer) ^ thermometer(end)).astype(np.uint8)
    return 1 - code if wrap else code


# KNOWN ANSWERS
def test_three_counts_of_three_rotate_and_wrap():
    selection = reference_selection(therm_of([3, 3, 3]))
    assert words_of(selection) == [0b0000111, 0b0111000, 0b1000011]


def test_five_then_four_wraps_to_cell_one():
    selection = reference_selection(therm_of([5, 4, 2]))
    assert words_of(selection) == [0b0011111, 0b1100011, 0b0001100]


def test_full_count_selects_every_cell_at_any_pointer():
    selection = reference_selection(therm_of([4, 7, 0, 7]))
    assert words_of(selection) == [0b0001111, 0b1111111, 0b0000000, 0b1111111]


def test_bubble_counts_its_ones():
    selection = reference_selection(codes_of([0b0001011, 0b0000101, 0b0000001]))
    assert words_of(selection) == [0b0000111, 0b0011000, 0b0100000]


def test_words_and_bits_agree():
    assert word_of(bits_of(0b1000011)) == 0b1000011
    assert list(bits_of(0b1000011)) == [1, 1, 0, 0, 0, 0, 1]


# RULE FOR EVERY POINTER AND COUNT
@pytest.mark.parametrize("pointer", range(7))
def test_every_count_from_every_pointer_follows_the_rule(pointer):
    for count in range(8):
        selection = reference_selection(therm_of([pointer, count]))
        assert np.array_equal(selection[1], rule_selection(pointer, count)), (pointer, count)
        assert int(selection[1].sum()) == count


def test_pointer_counts_modulo_seven():
    counts = [6, 6, 6, 6, 6, 6, 6, 1]
    selection = reference_selection(therm_of(counts))
    assert word_of(selection[-1]) == 0b0000001


def test_each_cell_used_equally_over_seven_cycles():
    selection = reference_selection(therm_of([3] * 70))
    assert np.all(selection.sum(axis=0) == 30)

    rng = np.random.default_rng(5)
    counts = rng.integers(0, 8, size=140)
    use = reference_selection(therm_of(counts)).sum(axis=0)
    assert use.max() - use.min() <= 1


# ENABLE
def test_disabled_cycles_pass_the_code_and_reset_the_pointer():
    codes = codes_of([0b0000111, 0b0001011, 0b0000011, 0b0000111])
    selection = reference_selection(codes, enable=[1, 0, 1, 1])
    assert words_of(selection) == [0b0000111, 0b0001011, 0b0000011, 0b0011100]


# FAULTS THAT MUST BE CAUGHT
def test_correct_selection_gives_no_error():
    therm = therm_of([3, 5, 2, 7, 0, 6])
    assert dwa_errors(therm, reference_selection(therm)) == 0


def test_pointer_updated_before_sampling_is_caught():
    therm = therm_of([3, 3, 3])
    late = [0b0111000, 0b1000011, 0b0011100]
    assert dwa_errors(therm, codes_of(late)) == 3


def test_pointer_off_by_one_is_caught():
    therm = therm_of([3, 3, 3])
    shifted = [0b0001110, 0b1110000, 0b0000111]
    assert dwa_errors(therm, codes_of(shifted)) == 3


def test_pointer_modulo_eight_is_caught_at_the_wrap():
    counts = [5, 4, 2]
    modulo_eight = [0b0011111, 0b1100011, 0b0000110]
    assert mismatched_cycles(therm_of(counts), codes_of(modulo_eight)) == [2]


def test_one_wrong_cell_in_one_cycle_counts_once():
    therm = therm_of([2, 4, 6, 1])
    sampled = reference_selection(therm)
    sampled[2, 4] ^= 1
    assert mismatched_cycles(therm, sampled) == [2]
    assert dwa_errors(therm, sampled) == 1


# BAD INPUTS
GOOD = therm_of([3, 3])


@pytest.mark.parametrize("therm", [
    None,
    [],
    "0000111",
    [[1, 1, 1, 0, 0, 0]],
    [[1, 1, 1, 0, 0, 0, 0, 0]],
    [[1, 1, 2, 0, 0, 0, 0]],
    [[1, 1, 0.5, 0, 0, 0, 0]],
    [[1, 1, math.nan, 0, 0, 0, 0]],
    [[1, 1, None, 0, 0, 0, 0]],
    [[1, 1, "1", 0, 0, 0, 0]],
    [None],
    [0b0000111],
])
def test_garbled_therm_raises(therm):
    with pytest.raises((ValueError, TypeError)):
        reference_selection(therm)
    with pytest.raises((ValueError, TypeError)):
        dwa_errors(therm, GOOD)


@pytest.mark.parametrize("selq", [
    None,
    [],
    GOOD[:1],
    GOOD + GOOD[:1],
    [[1, 1, 1, 0, 0, 0], [0, 0, 0, 1, 1, 1, 0]],
    [[1, 1, 1, 0, 0, 0, 0], [0, 0, 0, -1, 1, 1, 0]],
])
def test_garbled_selq_raises(selq):
    with pytest.raises((ValueError, TypeError)):
        dwa_errors(GOOD, selq)


def test_bad_enable_raises():
    with pytest.raises(ValueError):
        reference_selection(GOOD, enable=[1])
    with pytest.raises(ValueError):
        reference_selection(GOOD, enable=[1, 2])


def test_words_out_of_range_raise():
    with pytest.raises(ValueError):
        bits_of(128)
    with pytest.raises(TypeError):
        bits_of(1.0)


# SAMPLED VOLTAGES
def test_logic_levels_of_settled_voltages():
    voltages = [[1.19, 0.01, 0.02, 1.2, 0.0, 0.3, 0.9]]
    assert word_of(logic_levels(voltages, 1.2)[0]) == 0b1001001


@pytest.mark.parametrize("voltages", [
    [[1.2, 0.6, 0, 0, 0, 0, 0]],
    [[1.2, math.nan, 0, 0, 0, 0, 0]],
    [[1.2, None, 0, 0, 0, 0, 0]],
    [[1.2, 0, 0, 0, 0, 0]],
    None,
])
def test_voltages_between_levels_raise(voltages):
    with pytest.raises((ValueError, TypeError)):
        logic_levels(voltages, 1.2)
