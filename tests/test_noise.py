import math
from pathlib import Path

import pytest

from imprill import noise


def write_plot(path, values, count=None):
    names = list(values)
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names) if count is None else count}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[names[0]]!r}")
    lines += [f"\t{values[name]!r}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def plot_values(rin=30e-6, dac=40e-6, stage2=10e-6):
    total = math.sqrt(rin ** 2 + dac ** 2 + stage2 ** 2)
    return {
        "onoise_total": 1e-3,
        "inoise_total": total,
        "inoise_total_n.xint1.xrinp.nr1": rin / math.sqrt(2),
        "inoise_total_n.xint1.xrinp.nr1_thermal": rin / math.sqrt(2),
        "inoise_total_n.xint1.xrinn.nr1": rin / math.sqrt(2),
        "inoise_total_n.xint1.xdac1.xcell0.xmsrc.nsg13_lv_nmos": dac,
        "inoise_total_n.xint1.xdac1.xcell0.xmsrc.nsg13_lv_nmos_flicker": dac * 0.9,
        "inoise_total_n.xint2.xoa.xm1.nsg13_lv_pmos": stage2,
    }


def test_known_groups(tmp_path):
    path = tmp_path / "noise.raw"
    write_plot(path, plot_values())
    total, groups = noise.contributors(noise.read_integrated(path))
    assert total == pytest.approx(math.sqrt(30e-6 ** 2 + 40e-6 ** 2 + 10e-6 ** 2))
    assert groups["rin"] == pytest.approx(30e-6)
    assert groups["dac1"] == pytest.approx(40e-6)
    assert groups["stage2"] == pytest.approx(10e-6)
    assert groups["oa1"] == 0


def test_reference_resistors_have_their_own_group():
    values = {"inoise_total": math.sqrt(20e-6 ** 2 + 5e-6 ** 2),
              "inoise_total_n.xrid.nr1": 20e-6, "inoise_total_n.xrib.nr1": 5e-6}
    _, groups = noise.contributors(values)
    assert groups["references"] == pytest.approx(math.sqrt(20e-6 ** 2 + 5e-6 ** 2))
    assert groups["other"] == 0
    assert groups["bias"] == 0


def test_groups_swap_with_their_devices(tmp_path):
    path = tmp_path / "noise.raw"
    write_plot(path, plot_values(rin=40e-6, dac=30e-6))
    _, groups = noise.contributors(noise.read_integrated(path))
    assert groups["rin"] == pytest.approx(40e-6)
    assert groups["dac1"] == pytest.approx(30e-6)


def test_devices_that_do_not_add_up_fail(tmp_path):
    values = plot_values()
    values["inoise_total"] *= 2
    path = tmp_path / "noise.raw"
    write_plot(path, values)
    with pytest.raises(noise.NoiseError):
        noise.contributors(noise.read_integrated(path))


def test_missing_total_fails(tmp_path):
    values = plot_values()
    del values["inoise_total"]
    path = tmp_path / "noise.raw"
    write_plot(path, values)
    with pytest.raises(noise.NoiseError):
        noise.contributors(noise.read_integrated(path))


@pytest.mark.parametrize("damage", ["count", "values", "text"])
def test_garbled_plot_fails(tmp_path, damage):
    path = tmp_path / "noise.raw"
    write_plot(path, plot_values(), count=99 if damage == "count" else None)
    if damage == "values":
        path.write_text(path.read_text().rsplit("\n", 2)[0] + "\n")
    if damage == "text":
        path.write_text(path.read_text().replace("Values:", "Numbers:"))
    with pytest.raises(noise.NoiseError):
        noise.read_integrated(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_integrated(tmp_path / "none.raw")


def test_extracted_devices_are_grouped_by_their_nets():
    netlist = (Path(__file__).parent / "cases" / "integrator1_extracted.spice").read_text()
    groups = dict(noise.extracted_groups(netlist))
    assert groups["rin"] == ("n.xint1.x0.", "n.xint1.x10.")
    assert groups["lift"] == ("n.xint1.x1.", "n.xint1.x2.")
    assert groups["dac1"] == ("n.xint1.x3.", "n.xint1.x4.")
    assert groups["oa1"] == ("n.xint1.x5.", "n.xint1.x6.", "n.xint1.x7.")
    assert groups["c1_trim"] == ("n.xint1.x8.", "n.xint1.x9.")


def test_extracted_groups_reach_the_contributors(tmp_path):
    netlist = (Path(__file__).parent / "cases" / "integrator1_extracted.spice").read_text()
    values = {"inoise_total": math.sqrt(30e-6 ** 2 + 40e-6 ** 2),
              "inoise_total_n.xint1.x0.nr1": 30e-6, "inoise_total_n.xint1.x3.nsg13_lv_nmos": 40e-6}
    _, plain = noise.contributors(values)
    _, grouped = noise.contributors(values, noise.extracted_groups(netlist))
    assert plain["other"] == pytest.approx(50e-6)
    assert grouped["rin"] == pytest.approx(30e-6)
    assert grouped["dac1"] == pytest.approx(40e-6)
    assert grouped["other"] == 0


def test_netlist_without_the_cell_fails():
    with pytest.raises(noise.NoiseError):
        noise.extracted_groups(".subckt opamp A B\nX0 A B AVSS rppd l=1u w=1u\n.ends opamp\n")
