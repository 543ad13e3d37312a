import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from imprill import mismatch

ROOT = Path(__file__).resolve().parent.parent


def write_raw(path, columns, points=None):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    points = len(table) if points is None else points
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


# CROSSING
def test_crossing_of_a_line():
    x = np.linspace(-0.26, 0.26, 1041)
    assert mismatch.crossing(x, 3.2 * (x - 0.0731)) == pytest.approx(0.0731, abs=1e-12)


def test_crossing_of_a_curve_between_samples():
    x = np.linspace(-0.26, 0.26, 1041)
    y = np.tanh(8 * (x + 0.1402))
    assert mismatch.crossing(x, y) == pytest.approx(-0.1402, abs=2e-6)


def test_crossing_level_and_direction():
    x = np.linspace(0.0, 1.0, 11)
    assert mismatch.crossing(x, 2 * x, level=0.5) == pytest.approx(0.25)
    assert mismatch.crossing(x, -2 * x, level=-0.5) == pytest.approx(0.25)
    assert mismatch.crossing(x[::-1], 2 * x[::-1], level=0.5) == pytest.approx(0.25)


def test_crossing_on_a_sample():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert mismatch.crossing(x, x - 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("x, y", [
    ([0, 1, 2, 3], [1, 2, 3, 4]),              # never reaches the level
    ([0, 1, 2, 3], [1, -1, 1, 2]),             # crosses twice
    ([0, 1, 2, 3], [1, 0, 1, 2]),              # touches only
    ([0, 1, 2, 3, 4], [-1, 0, 0, 0, 1]),       # flat at the level
    ([0, 1, 2, 3], [0, 0, 0, 0]),
    ([0, 2, 1, 3], [-1, 0.5, -0.5, 1]),        # x not monotonic
    ([0, 1, 1, 3], [-1, -0.5, 0.5, 1]),
    ([0, 1, 2], [-1, float("nan"), 1]),
    ([0, 1, 2], [-1, 1]),
    ([0], [1]),
    (None, [1, 2]),
    ([0, 1], "ab"),
])
def test_crossing_bad_input(x, y):
    with pytest.raises(mismatch.MismatchError):
        mismatch.crossing(x, y)


# WORST ELEMENT
@pytest.mark.parametrize("values, index, worst", [
    ([1.0, -3.0, 2.0], 1, -3.0),
    ([2.0, -3.0, 1.0], 1, -3.0),
    ([-3.0, 2.0], 0, -3.0),
    ([2.0, -3.0], 1, -3.0),
    ([3.0, -2.0], 0, 3.0),
    ([-2.0, 3.0], 1, 3.0),
])
def test_worst_magnitude_either_order(values, index, worst):
    assert mismatch.worst_magnitude(values) == (index, worst)


def test_relative_errors_known():
    assert mismatch.relative_errors([1.0, 2.0, 3.0]) == pytest.approx([-0.5, 0.0, 0.5])


def test_worst_relative_error_either_order():
    values = [10.0, 10.0, 11.0, 9.5]
    mean = np.mean(values)
    assert mismatch.worst_relative_error(values) == (2, pytest.approx(11.0 / mean - 1))
    assert mismatch.worst_relative_error(values[::-1]) == (1, pytest.approx(11.0 / mean - 1))
    low = [10.0, 8.0, 10.5, 10.5]
    assert mismatch.worst_relative_error(low) == (1, pytest.approx(8.0 / np.mean(low) - 1))
    assert mismatch.worst_relative_error(low[::-1]) == (2, pytest.approx(8.0 / np.mean(low) - 1))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, -1.0], [0.0, 0.0], [1.0, float("inf")], None])
def test_relative_error_bad_input(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst_relative_error(values)


# UNIT CURRENTS
UNITS = np.array([14.0, 14.5, 15.0, 14.2, 14.8, 14.3, 14.6]) * 1e-6


def single_cell_differences(units):
    return 2 * units - units.sum()


def test_unit_currents_known():
    currents = mismatch.unit_currents(single_cell_differences(UNITS))
    assert currents == pytest.approx(UNITS, rel=1e-12)


def test_unit_currents_in_any_order():
    order = [6, 2, 0, 5, 1, 4, 3]
    currents = mismatch.unit_currents(single_cell_differences(UNITS)[order])
    assert currents == pytest.approx(UNITS[order], rel=1e-12)


def test_unit_currents_constant_offset():
    offset = 0.3e-6
    currents = mismatch.unit_currents(single_cell_differences(UNITS) + offset)
    assert currents == pytest.approx(UNITS - offset / 5, rel=1e-12)


def test_unit_currents_three_cells():
    units = np.array([1.0, 2.0, 4.0])
    assert mismatch.unit_currents(single_cell_differences(units)) == pytest.approx(units)


@pytest.mark.parametrize("differences", [
    [-1.0, -1.0],
    [1.0, 1.0, 1.0, 1.0],
    [-10.0, -1.0, -1.0, -1.0],
    [-1.0, float("nan"), -1.0],
    None,
])
def test_unit_currents_bad_input(differences):
    with pytest.raises(mismatch.MismatchError):
        mismatch.unit_currents(differences)


# COMPARATOR POST SCRIPT
def comparator_search(offsets, span=0.28, supply=1.08, period=12.5e-9, first=5.1e-9):
    """The offset bench's record: clock, and each comparator's search voltage and output."""
    edges = first + period * np.arange(11)
    time = np.arange(0.0, edges[-1] + 4e-9, 0.02e-9)
    phase = (time - first) % period
    columns = {"time": time, "v(clock)": np.where((time >= first) & (phase < period / 2), supply, 0.0),
               "v(supply)": np.full(time.size, supply), "v(span_v)": np.full(time.size, span)}
    for k, offset in enumerate(offsets):
        acc = np.zeros(time.size)
        level = np.zeros(time.size)
        tested = 0.0
        for n, edge in enumerate(edges):
            above = tested > offset
            level[time >= edge + 0.9e-9] = supply * above
            tested += (-1 if above else 1) * 0.0256 / 2 ** n
            acc[time >= edge + 4.6e-9] = tested
        columns[f"v(acc_{k})"] = acc
        columns[f"v(therm{k})"] = level
    return columns


def test_comparator_offsets_known(tmp_path):
    offsets = [0.001, -0.004, 0.0, 0.0125, -0.002, 0.003, -0.0095]
    write_raw(tmp_path / "comparator_offset.raw", comparator_search(offsets))
    result = run_post("comparator_offsets.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    for k, offset in enumerate(offsets):
        assert printed[f"offset_{k}_mv"] == pytest.approx(offset * 1e3, abs=0.03)
    assert printed["offset_mv"] == pytest.approx(12.5, abs=0.03)
    assert printed["ladder_span_mv"] == pytest.approx(280.0)


@pytest.mark.parametrize("offsets", [[0, 0, 0.006, 0, -0.011, 0, 0], [0, 0, -0.011, 0, 0.006, 0, 0],
                                     [0, 0, 0.011, 0, -0.006, 0, 0], [0, 0, -0.006, 0, 0.011, 0, 0]])
def test_comparator_offsets_worst_in_either_order(tmp_path, offsets):
    write_raw(tmp_path / "comparator_offset.raw", comparator_search(offsets))
    printed = figures(run_post("comparator_offsets.py", tmp_path).stdout)
    assert printed["offset_mv"] == pytest.approx(11.0, abs=0.03)


def test_comparator_offsets_missing_data(tmp_path):
    result = run_post("comparator_offsets.py", tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout

    columns = comparator_search([0] * 7)
    del columns["v(therm5)"]
    write_raw(tmp_path / "comparator_offset.raw", columns)
    result = run_post("comparator_offsets.py", tmp_path)
    assert result.returncode != 0
    assert "therm5" in result.stderr

    columns = comparator_search([0] * 7)
    del columns["v(span_v)"]
    write_raw(tmp_path / "comparator_offset.raw", columns)
    result = run_post("comparator_offsets.py", tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_comparator_offsets_beyond_the_search(tmp_path):
    write_raw(tmp_path / "comparator_offset.raw", comparator_search([0, 0, 0, 0, 0, 0, 0.08]))
    result = run_post("comparator_offsets.py", tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


# DAC1 POST SCRIPT
DAC2_UNITS = np.array([5.5, 5.7, 5.6, 5.65, 5.55, 5.6, 5.62]) * 1e-6


def dac1_points(units=UNITS, out_p=0.004, out_n=0.003, dac2=DAC2_UNITS, half_margin=0.08, dac2_margin=0.06):
    order = [3, 0, 6, 1, 5, 2, 4]
    points = {
        "cell": np.array(order, dtype=float),
        "difference": single_cell_differences(units)[order],
        "difference2": -single_cell_differences(dac2)[order],
        "out_p": np.full(7, out_p),
        "out_n": np.full(7, out_n),
        "out2_p": np.full(7, -0.002),
        "out2_n": np.full(7, 0.001),
        "vg_cm": np.full(7, 0.287),
        "vg_diff": np.full(7, 3e-4),
        "vg2_cm": np.full(7, 0.272),
    }
    for cell in range(7):
        for side in "ab":
            points[f"half{cell}{side}_margin"] = np.full(7, 0.12)
        points[f"dac2_{cell}_margin"] = np.full(7, 0.09)
    points["half4b_margin"] = np.linspace(0.1, half_margin, 7)
    points["dac2_2_margin"] = np.linspace(dac2_margin, 0.1, 7)
    points["ref0_margin"] = np.full(7, 0.14)
    points["ref1_margin"] = np.full(7, 0.15)
    return points


def test_dac1_currents_known(tmp_path):
    write_raw(tmp_path / "dac1_match.raw", dac1_points())
    result = run_post("dac1_currents.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    for k, unit in enumerate(UNITS):
        assert printed[f"dac1_{k}_ua"] == pytest.approx(unit * 1e6, abs=1e-4)
    worst = 100 * np.max(np.abs(UNITS / UNITS.mean() - 1))
    assert printed["dac1_error_pct"] == pytest.approx(worst, abs=1e-4)
    ratio = DAC2_UNITS.mean() / UNITS.mean()
    assert printed["dac2_ratio"] == pytest.approx(ratio, abs=1e-5)
    assert printed["dac2_ratio_error_pct"] == pytest.approx(100 * abs(ratio / (5.6 / 14.3) - 1), abs=1e-3)
    assert printed["vds_margin_mv"] == pytest.approx(80.0)
    assert printed["dac2_vds_margin_mv"] == pytest.approx(60.0)


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_dac2_ratio_error_is_a_magnitude(tmp_path, scale):
    write_raw(tmp_path / "dac1_match.raw", dac1_points(dac2=DAC2_UNITS * scale))
    printed = figures(run_post("dac1_currents.py", tmp_path).stdout)
    ratio = scale * DAC2_UNITS.mean() / UNITS.mean()
    assert printed["dac2_ratio"] == pytest.approx(ratio, abs=1e-5)
    assert printed["dac2_ratio_error_pct"] == pytest.approx(100 * abs(ratio / (5.6 / 14.3) - 1), abs=1e-3)
    assert printed["dac2_ratio_error_pct"] > 5


def test_worst_margin_is_taken_from_either_group(tmp_path):
    write_raw(tmp_path / "dac1_match.raw", dac1_points(half_margin=0.2))
    printed = figures(run_post("dac1_currents.py", tmp_path).stdout)
    assert printed["vds_margin_mv"] == pytest.approx(100.0)
    assert printed["reference_margin_mv"] == pytest.approx(140.0)

    points = dac1_points(half_margin=0.2)
    points["ref1_margin"] = np.full(7, 0.031)
    write_raw(tmp_path / "dac1_match.raw", points)
    printed = figures(run_post("dac1_currents.py", tmp_path).stdout)
    assert printed["vds_margin_mv"] == pytest.approx(31.0)


def test_missing_margin_fails(tmp_path):
    points = dac1_points()
    del points["half6a_margin"]
    write_raw(tmp_path / "dac1_match.raw", points)
    result = run_post("dac1_currents.py", tmp_path)
    assert result.returncode != 0
    assert "vds_margin_mv" not in result.stdout


def test_dac1_currents_outside_window(tmp_path):
    write_raw(tmp_path / "dac1_match.raw", dac1_points(out_n=-0.06))
    result = run_post("dac1_currents.py", tmp_path)
    assert result.returncode != 0
    assert "dac1_error_pct" not in result.stdout


def test_dac1_currents_missing_or_short(tmp_path):
    result = run_post("dac1_currents.py", tmp_path)
    assert result.returncode != 0

    points = {name: values[:6] for name, values in dac1_points().items()}
    write_raw(tmp_path / "dac1_match.raw", points)
    result = run_post("dac1_currents.py", tmp_path)
    assert result.returncode != 0
    assert "dac1_error_pct" not in result.stdout
