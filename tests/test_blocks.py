import math
from pathlib import Path

import numpy as np
import pytest

from imprill import blocks, deck, mismatch

CASES = Path(__file__).resolve().parent / "cases"
OP_AMP_NAMES = ("out1p_mv", "out1n_mv", "out2p_mv", "out2n_mv", "dc_gain", "gain_100hz", "fa", "beta")
COMPARATOR_NAMES = ("out_uv", "servo_mv", "gain_low", "f3db", "onoise_total")
FAILURES = (deck.SimulationError, ValueError)


def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n.param dvdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator1 INP INN\n.ends\n")
    return {"header": header, "netlist": netlist, "dir": tmp_path, "vdd": 1.2, "dvdd": 1.2,
            "temp": 27.0, "corner": "tt"}


# PRINTED FIGURES
def test_printed_reads_the_log():
    values = blocks.printed((CASES / "blocks_op_amp.log").read_text(), OP_AMP_NAMES)
    assert values["dc_gain"] == pytest.approx(3212.5265151)
    assert values["fa"] == pytest.approx(6.294213e8)
    assert values["out2n_mv"] == pytest.approx(-3.264089312)


def test_printed_skips_the_meas_lines():
    # meas writes its own line with padded spaces ahead of the print line
    values = blocks.printed("fa                  =  1.0e+08\nfa = 2.0e+08\n", ("fa",))
    assert values == {"fa": 2.0e8}


@pytest.mark.parametrize("text", [
    "dc_gain = 3.2e+03\n",                     # beta missing
    "dc_gain = 3.2e+03\nbeta = 0.19\nbeta = 0.19\n",
    "dc_gain = 3.2e+03\nbeta = 1.9e-01x\n",
    "dc_gain = nan\nbeta = 0.19\n",
    "dc_gain = inf\nbeta = 0.19\n",
    "",
])
def test_printed_bad_log(text):
    with pytest.raises(deck.SimulationError):
        blocks.printed(text, ("dc_gain", "beta"))


# OUTPUT WINDOW
def test_outputs_inside_the_window():
    blocks.check_outputs([0.049, -0.049, 0.0])


@pytest.mark.parametrize("levels", [[0.051, 0.0], [0.0, 0.051], [-0.051, 0.01], [0.01, -0.051],
                                    [math.nan, 0.0], [0.0, math.nan], []])
def test_outputs_outside_the_window(levels):
    with pytest.raises(deck.SimulationError):
        blocks.check_outputs(levels)


# DAC1 UNIT CURRENTS
def dac1_sweep(currents, order=range(7), out_p=0.001, out_n=-0.001):
    currents = np.asarray(currents)
    order = list(order)
    return {
        "cell": np.array(order, dtype=float),
        "difference": np.array([2 * currents[k] - currents.sum() for k in order]),
        "out_p": np.full(7, out_p),
        "out_n": np.full(7, out_n),
    }


def test_dac1_currents_known_answer():
    currents = 14.3e-6 * (1 + 0.001 * np.arange(-3, 4))
    assert blocks.dac1_currents(dac1_sweep(currents)) == pytest.approx(currents, rel=1e-12)


def test_dac1_currents_in_cell_order():
    currents = 14.3e-6 * (1 + 0.002 * np.array([3, -1, 0, 2, -2, 1, -3]))
    swept = dac1_sweep(currents, order=[6, 2, 4, 0, 1, 5, 3])
    assert blocks.dac1_currents(swept) == pytest.approx(currents, rel=1e-12)


@pytest.mark.parametrize("out_p, out_n", [(0.06, -0.001), (0.001, -0.06)])
def test_dac1_output_outside_window_fails(out_p, out_n):
    with pytest.raises(deck.SimulationError):
        blocks.dac1_currents(dac1_sweep(np.full(7, 14.3e-6), out_p=out_p, out_n=out_n))


def test_dac2_currents_change_sign():
    currents = 5.6e-6 * (1 + 0.003 * np.array([1, -2, 0, 3, -1, 2, -3]))
    swept = dac1_sweep(np.full(7, 14.3e-6))
    swept["difference2"] = -np.array([2 * currents[k] - currents.sum() for k in range(7)])
    swept["out2_p"], swept["out2_n"] = np.full(7, 0.002), np.full(7, -0.002)
    assert blocks.dac2_currents(swept) == pytest.approx(currents, rel=1e-12)
    swept["difference2"] = -swept["difference2"]
    with pytest.raises(mismatch.MismatchError):
        blocks.dac2_currents(swept)


@pytest.mark.parametrize("dac1, dac2, error", [
    (np.full(7, 14.3e-6), np.full(7, 5.6e-6), 0.0),
    (np.full(7, 14.3e-6), np.full(7, 2.8e-6), -0.5),
    (np.full(7, 7.15e-6), np.full(7, 5.6e-6), 1.0),
])
def test_dac2_ratio_error_known(dac1, dac2, error):
    assert blocks.dac2_ratio_error(dac1, dac2) == pytest.approx(error, abs=1e-12)


@pytest.mark.parametrize("dac1, dac2", [([], [5.6e-6]), ([14.3e-6], [math.nan]), ([14.3e-6], [-5.6e-6])])
def test_dac2_ratio_error_bad_input_fails(dac1, dac2):
    with pytest.raises(mismatch.MismatchError):
        blocks.dac2_ratio_error(dac1, dac2)


def test_saturation_margin_is_the_worst_in_either_order():
    waves = {"a": np.array([0.09, 0.07, 0.08]), "b": np.array([0.12, 0.11, 0.05])}
    assert blocks.saturation_margin(waves, ("a", "b")) == pytest.approx(0.05)
    waves["a"], waves["b"] = waves["b"][::-1], waves["a"][::-1]
    assert blocks.saturation_margin(waves, ("a", "b")) == pytest.approx(0.05)


def test_saturation_margin_missing_or_garbled_fails():
    with pytest.raises(mismatch.MismatchError):
        blocks.saturation_margin({"a": np.array([0.1])}, ("a", "b"))
    with pytest.raises(mismatch.MismatchError):
        blocks.saturation_margin({"a": np.array([0.1, math.nan])}, ("a",))


def test_dac1_missing_or_wrong_selection_fails():
    swept = dac1_sweep(np.full(7, 14.3e-6))
    del swept["difference"]
    with pytest.raises(mismatch.MismatchError):
        blocks.dac1_currents(swept)
    with pytest.raises(mismatch.MismatchError):
        blocks.dac1_currents(dac1_sweep(np.full(7, 14.3e-6), order=[0, 1, 2, 3, 4, 5, 5]))


# COMPARATOR OFFSETS
PERIOD = 12.5e-9


def search_record(offsets, supply=1.2, first=5.1e-9, invert=False):
    """A record of the offset bench's search over comparators with the given offsets."""
    edges = first + PERIOD * np.arange(blocks.SEARCH_DECISIONS)
    time = np.arange(0.0, edges[-1] + 4e-9, 0.02e-9)
    phase = (time - first) % PERIOD
    waves = {"time": time, "v(clock)": np.where((time >= first) & (phase < PERIOD / 2), supply, 0.0),
             "v(supply)": np.full(time.size, supply)}
    for k, offset in enumerate(offsets):
        acc = np.zeros(time.size)
        level = np.zeros(time.size)
        tested = 0.0
        for n, edge in enumerate(edges):
            above = tested > offset
            level[time >= edge + 1e-9] = supply * (above != invert)
            tested += -0.0256 / 2 ** n if above else 0.0256 / 2 ** n
            acc[time >= edge + 4.5e-9] = tested
        waves[f"v(acc_{k})"] = acc
        waves[f"v(therm{k})"] = level
    return waves


def test_threshold_known_answer_in_either_order():
    tested = np.array([0.0, 0.0128, 0.0064, 0.0032, 0.0048, 0.0056, 0.0060, 0.0062])
    decisions = tested > 0.0061
    assert blocks.threshold(tested, decisions) == pytest.approx(0.0061, abs=1e-12)
    assert blocks.threshold(tested[::-1], decisions[::-1]) == pytest.approx(0.0061, abs=1e-12)
    assert blocks.threshold(-tested, ~decisions) == pytest.approx(-0.0061, abs=1e-12)


@pytest.mark.parametrize("tested, decisions", [
    ([0.0, 0.01, 0.005], [True, True, True]),           # threshold below the search
    ([0.0, 0.01, 0.005], [False, False, False]),        # and above it
    ([0.0, 0.01, 0.005], [False, True, True]),          # bracket of 5 mV
    ([0.0, 0.0005, 0.0004], [True, False, False]),      # a high decision below a low one
    ([0.0, 0.0005], [True]),
    ([0.0, float("nan")], [False, True]),
    ([0.0], [False]),
])
def test_threshold_bad_search_fails(tested, decisions):
    with pytest.raises(mismatch.MismatchError):
        blocks.threshold(tested, decisions)


def test_rising_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 1.2, 1.2, 0.0, 0.3, 0.9])
    assert blocks.rising_edges(time, wave, 0.6) == pytest.approx([0.5, 4.5])


def test_clocked_offsets_known_answer():
    expected = [0.004, -0.012, 0.0, 0.0071, -0.0003, 0.015, -0.009]
    assert blocks.clocked_offsets(search_record(expected)) == pytest.approx(expected, abs=3e-5)


def test_clocked_offsets_bare_names():
    waves = {name.removeprefix("v(").removesuffix(")"): wave
             for name, wave in search_record([0.002] * 7).items()}
    assert blocks.clocked_offsets(waves) == pytest.approx([0.002] * 7, abs=3e-5)


def test_clocked_offsets_with_swapped_outputs_fail():
    with pytest.raises(mismatch.MismatchError, match="contradict"):
        blocks.clocked_offsets(search_record([0.004] * 7, invert=True))


def test_clocked_offsets_beyond_the_search_fail():
    with pytest.raises(mismatch.MismatchError, match="comparator 2"):
        blocks.clocked_offsets(search_record([0.0, 0.0, 0.06, 0.0, 0.0, 0.0, 0.0]))


def test_clocked_offsets_missing_short_or_undecided_fail():
    waves = search_record([0.0] * 7)
    del waves["v(therm6)"]
    with pytest.raises(mismatch.MismatchError, match="therm6"):
        blocks.clocked_offsets(waves)

    waves = search_record([0.0] * 7)
    cut = waves["time"] < waves["time"][-1] - PERIOD
    with pytest.raises(mismatch.MismatchError, match="clock edges"):
        blocks.clocked_offsets({name: wave[cut] for name, wave in waves.items()})

    waves = search_record([0.0] * 7)
    waves["v(therm4)"] = np.full(waves["time"].size, 0.6)
    with pytest.raises(mismatch.MismatchError, match="undecided"):
        blocks.clocked_offsets(waves)


# COMPARATOR NOISE
def test_comparator_noise_known_answer():
    values = blocks.printed((CASES / "blocks_comparator_noise.log").read_text(), COMPARATOR_NAMES)
    assert blocks.comparator_rms(values) == pytest.approx(2.1254518840e-03 / 3.2974730190)


@pytest.mark.parametrize("name, value", [
    ("out_uv", 150.0), ("out_uv", -150.0), ("servo_mv", 60.0), ("servo_mv", -60.0),
    ("gain_low", 0.5), ("f3db", -1.0), ("onoise_total", 0.0),
])
def test_comparator_noise_outside_its_checks(name, value):
    values = {"out_uv": 0.0, "servo_mv": 0.0, "gain_low": 3.3, "f3db": 2e8, "onoise_total": 2e-3}
    values[name] = value
    with pytest.raises(deck.SimulationError):
        blocks.comparator_rms(values)


def test_comparator_noise_missing_total_fails():
    text = (CASES / "blocks_comparator_noise.log").read_text().replace("onoise_total =", "onoise =")
    with pytest.raises(deck.SimulationError):
        blocks.printed(text, COMPARATOR_NAMES)


# OP-AMPS
def test_op_amp_known_answer():
    values = blocks.printed((CASES / "blocks_op_amp.log").read_text(), OP_AMP_NAMES)
    assert blocks.op_amp_figures(values) == pytest.approx(
        {"dc_gain": 3212.5265151, "ugb_hz": 6.294213e8, "beta": 0.1885327})


@pytest.mark.parametrize("name, value", [
    ("gain_100hz", 3000.0), ("dc_gain", 0.5), ("fa", -1.0), ("beta", 1.2), ("beta", 0.0),
    ("out1p_mv", 60.0), ("out2n_mv", -60.0),
])
def test_op_amp_outside_its_checks(name, value):
    values = blocks.printed((CASES / "blocks_op_amp.log").read_text(), OP_AMP_NAMES)
    values[name] = value
    with pytest.raises(deck.SimulationError):
        blocks.op_amp_figures(values)


def test_op_amp_unknown_stage_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.op_amp(environment(tmp_path), "integrator3")


# OA2 SWING
def swing_sweep(negative_edge, positive_edge, gain=3200.0, step=0.02):
    """A transfer whose incremental gain is gain (1 - (out/edge)^2), so half at edge/sqrt(2)."""
    output = np.arange(-0.98 * negative_edge, 0.98 * positive_edge, step)
    edge = np.where(output < 0, negative_edge, positive_edge)
    drive = edge / gain * np.arctanh(output / edge)
    return output, drive


def test_swing_known_answer_both_sides():
    output, drive = swing_sweep(1.2, 1.2)
    negative, positive = blocks.half_gain_swing(output, drive)
    assert negative == pytest.approx(-1.2 / math.sqrt(2), abs=0.005)
    assert positive == pytest.approx(1.2 / math.sqrt(2), abs=0.005)


@pytest.mark.parametrize("negative_edge, positive_edge", [(1.0, 1.3), (1.3, 1.0)])
def test_swing_takes_the_nearer_side(negative_edge, positive_edge):
    output, drive = swing_sweep(negative_edge, positive_edge)
    waves = {"out": output, "negated_input": drive, "out_cm": np.zeros_like(output)}
    assert blocks.swing(waves) == pytest.approx(1.0 / math.sqrt(2), abs=0.005)


def test_swing_of_an_inverting_drive():
    output, drive = swing_sweep(1.1, 1.25)
    negative, positive = blocks.half_gain_swing(output, -drive)
    assert (negative, positive) == pytest.approx((-1.1 / math.sqrt(2), 1.25 / math.sqrt(2)), abs=0.005)


def test_swing_clamped_beyond_its_edge():
    # A servo at its limit leaves the output flat past the edge, which lies beyond the half point
    output, drive = swing_sweep(1.2, 1.2)
    output = np.concatenate((np.full(5, output[0]), output, np.full(5, output[-1])))
    drive = np.concatenate((-0.4 + 0.001 * np.arange(5), drive, 0.396 + 0.001 * np.arange(5)))
    assert blocks.half_gain_swing(output, drive)[1] == pytest.approx(1.2 / math.sqrt(2), abs=0.005)


def test_swing_gain_that_never_halves_fails():
    output = np.linspace(-1.0, 1.0, 101)
    with pytest.raises(deck.SimulationError):
        blocks.half_gain_swing(output, output / 3000)


@pytest.mark.parametrize("output, drive", [
    (np.linspace(0.1, 1.0, 50), np.linspace(0.1, 1.0, 50) / 3000),           # never crosses zero
    (np.linspace(-1.0, 1.0, 4), np.linspace(-1.0, 1.0, 4)),                 # too short
    (np.linspace(-1.0, 1.0, 50), np.linspace(-1.0, 1.0, 49)),               # unequal
    (np.array([-1.0, -0.5, 0.0, 0.5, np.nan, 1.0]), np.linspace(-1, 1, 6)),
    (np.linspace(-1.0, 1.0, 50), np.zeros(50)),                             # drive stuck
])
def test_swing_bad_sweep_fails(output, drive):
    with pytest.raises(deck.SimulationError):
        blocks.half_gain_swing(output, drive)


def test_swing_output_turning_back_fails():
    output, drive = swing_sweep(1.2, 1.2)
    turn = int(np.argmin(np.abs(output - 0.5)))
    output[turn] = output[turn - 3]
    with pytest.raises(deck.SimulationError):
        blocks.half_gain_swing(output, drive)


def test_swing_common_mode_and_missing_vectors():
    output, drive = swing_sweep(1.2, 1.2)
    common = np.zeros_like(output)
    common[output.size // 2] = 0.06
    with pytest.raises(deck.SimulationError):
        blocks.swing({"out": output, "negated_input": drive, "out_cm": common})
    with pytest.raises(deck.SimulationError):
        blocks.swing({"out": output, "out_cm": common})


# DECKS
def test_bench_deck_takes_the_header_and_absolute_includes(tmp_path):
    env = environment(tmp_path)
    text = blocks.bench_deck(env, "comparator_offset")
    lines = text.splitlines()
    assert lines[0] == "Quantizer comparator offset testbench"
    assert lines[1] == "* tt"
    assert f".include {env['netlist']}" in lines
    assert f".include {deck.SPICE / 'quantizer.sp'}" in lines
    assert "$ROOT" not in text
    assert "tran 20p 134n" in lines


def test_bench_deck_with_its_own_control(tmp_path):
    text = blocks.bench_deck(environment(tmp_path), "noise", ["set num_threads=1", "op"])
    assert f".include {deck.SPICE / 'integrator2.sp'}" in text
    assert "write noise_totals.raw all" not in text
    assert text.endswith("CQN   o2n 0 355f\n\n.control\nset num_threads=1\nop\n.endc\n.end\n")


@pytest.mark.parametrize("count", [4, 6, 7])
def test_input_noise_deck_sets_its_code(tmp_path, count):
    lines = blocks.input_noise_deck(environment(tmp_path), count).splitlines()
    control = lines[lines.index(".control"):]
    assert control.index(f"alter vcount dc = {count}") < control.index("op")
    assert sum(line.startswith("alter vcount") for line in control) == 1
    assert any(line.startswith("VCOUNT count 0") for line in lines)


def test_input_noise_deck_defaults_to_the_signal_code(tmp_path):
    assert "alter vcount dc = 6" in blocks.input_noise_deck(environment(tmp_path))


@pytest.mark.parametrize("count", [-1, 8, 2.5])
def test_input_noise_deck_refuses_other_counts(tmp_path, count):
    with pytest.raises(deck.SimulationError):
        blocks.input_noise_deck(environment(tmp_path), count)


@pytest.mark.parametrize("build", [
    lambda env: blocks.bench_deck(env, "dac1_match"),
    lambda env: blocks.bench_deck(env, "comparator_offset"),
    blocks.comparator_noise_deck,
    blocks.input_noise_deck,
    lambda env: blocks.op_amp_deck(env, "integrator1"),
    lambda env: blocks.op_amp_deck(env, "integrator2"),
    blocks.swing_deck,
])
def test_every_deck_runs_one_thread(tmp_path, build):
    text = build(environment(tmp_path))
    assert text.count("set num_threads=1") == 1
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("build", [
    blocks.comparator_noise_deck,
    blocks.input_noise_deck,
    lambda env: blocks.op_amp_deck(env, "integrator1"),
    lambda env: blocks.op_amp_deck(env, "integrator2"),
])
def test_small_signal_decks_keep_the_default_solver(tmp_path, build):
    assert "klu" not in build(environment(tmp_path)).lower()


# ALL BLOCKS
def test_measure_all_adds_up_cpu(tmp_path, monkeypatch):
    figures = {"dac1_unit_currents": [14.3e-6] * 7, "comparator_offsets": [0.0] * 7,
               "comparator_noise": 6e-4, "input_noise": 6e-5, "oa2_swing": 0.89}
    for name, value in figures.items():
        monkeypatch.setattr(blocks, name, lambda env, value=value: value)
    monkeypatch.setattr(blocks, "op_amp", lambda env, stage, code: {"stage": stage, "code": code})
    result = blocks.measure_all(environment(tmp_path), 6)
    assert result["integrator2"] == {"stage": "integrator2", "code": 6}
    assert result["oa2_swing"] == 0.89
    cpu = result.pop("cpu_s")
    assert set(cpu) == set(result) | {"total"}
    assert cpu["total"] == pytest.approx(sum(value for name, value in cpu.items() if name != "total"))


def test_measure_all_passes_a_failure_on(tmp_path, monkeypatch):
    def failing(env):
        raise deck.SimulationError("ngspice failed")
    monkeypatch.setattr(blocks, "dac1_unit_currents", failing)
    with pytest.raises(FAILURES):
        blocks.measure_all(environment(tmp_path))


# TRIM CODE OF THE OP-AMP DECKS
@pytest.mark.parametrize("code, bits", [(0, "0 0 0"), (6, "0 1 1"), (1, "1 0 0")])
def test_op_amp_deck_sets_the_trim_code(tmp_path, code, bits):
    text = blocks.op_amp_deck(environment(tmp_path), "integrator1", code)
    expected = ".param " + " ".join(f"trim_bit{bit}={value}" for bit, value in enumerate(bits.split()))
    assert expected in text.splitlines()


def test_trim_code_needs_its_line():
    with pytest.raises(deck.SimulationError):
        blocks.with_trim_code("* no trim here\n", 3)
    with pytest.raises(ValueError):
        blocks.with_trim_code(".param trim_bit0=1 trim_bit1=1 trim_bit2=0\n", 8)


def test_swing_common_mode_at_the_rail_is_not_checked():
    # A common mode that leaves only past 90 % of the swing, where an output meets its rail
    output, drive = swing_sweep(1.2, 1.2)
    edge = 1.2 / math.sqrt(2)
    common = np.where(np.abs(output) > 0.95 * edge, 0.06, 0.0)
    assert blocks.swing({"out": output, "negated_input": drive, "out_cm": common}) == pytest.approx(edge, abs=0.005)
    common = np.where(np.abs(output) > 0.85 * edge, 0.06, 0.0)
    with pytest.raises(deck.SimulationError):
        blocks.swing({"out": output, "negated_input": drive, "out_cm": common})
