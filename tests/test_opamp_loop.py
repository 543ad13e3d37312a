import math

import numpy as np
import pytest

from imprill import deck, opamp_loop

FREQ = np.logspace(6, 10, 1601)


# DOUBLE INJECTION
def driven_loop(gain, driver, load):
    """Both injection runs of a driver (-gain times the gate voltage, behind impedance driver)
    into a load impedance, broken between the two."""
    gate = 1 / (1 + gain + driver / load)
    sense = gate - 1
    node = 1 / ((1 + gain) / driver + 1 / load)
    source = node * (1 + gain) / driver
    return sense, gate, source


@pytest.mark.parametrize("driver, load", [(20e3, 1 / (2j * math.pi * FREQ * 100e-15)),
                                          (1 / (2j * math.pi * FREQ * 1e-12), 5e3)])
def test_double_injection_gives_the_loop_gain(driver, load):
    gain = 300 / (1 + 1j * FREQ / 1e6)
    tv, ti = opamp_loop.injection_ratios(*driven_loop(gain, driver, load))
    expected = gain * load / (load + driver)
    assert np.allclose(opamp_loop.middlebrook(tv, ti), expected, rtol=1e-9)


def test_voltage_ratio_alone_reads_high_with_a_heavy_load():
    gain = 300 / (1 + 1j * FREQ / 1e6)
    driver, load = 20e3, 20e3
    tv, ti = opamp_loop.injection_ratios(*driven_loop(gain, driver, load))
    loop = opamp_loop.middlebrook(tv, ti)
    assert np.allclose(tv, gain + 1)
    assert np.allclose(loop, gain / 2)


# DIFFERENTIAL LOOP
def test_differential_gain_without_feed_forward():
    own = 2000 / (1 + 1j * FREQ / 2e5)
    beta = 0.8 * np.ones_like(FREQ)
    drive = {"x": np.ones_like(own), "y": own, "v0": 2 * np.ones_like(own), "i0": 4 * np.ones_like(own)}
    y = 0.5 / (1 + own * beta) * 1e-3
    inject = {"x": -beta * y, "y": y, "v0": np.ones_like(own), "i0": 2 * np.ones_like(own)}
    gain, found_beta = opamp_loop.differential_gain(drive, inject)
    assert np.allclose(gain, own)
    assert np.allclose(found_beta, beta)


# CROSSINGS AND MARGINS
def test_unity_crossing_of_an_integrator():
    assert opamp_loop.unity_crossing(FREQ, 3e8 / FREQ) == pytest.approx(3e8, rel=1e-6)


def test_unity_crossing_takes_the_last_fall():
    magnitude = np.where(FREQ < 1e7, 2.0, np.where(FREQ < 1e8, 0.5, 4e8 / FREQ))
    assert opamp_loop.unity_crossing(FREQ, magnitude) == pytest.approx(4e8, rel=1e-6)


def test_unity_crossing_none_when_below_one():
    assert opamp_loop.unity_crossing(FREQ, 0.5 * np.ones_like(FREQ)) is None


@pytest.mark.parametrize("second_pole", [2e8, 1e9])
def test_phase_margin_of_two_poles(second_pole):
    loop = 3e8 / (1j * FREQ * (1 + 1j * FREQ / second_pole))
    crossover, margin = opamp_loop.phase_margin(FREQ, loop)
    ratio = crossover / second_pole
    assert 3e8 / (crossover * math.sqrt(1 + ratio ** 2)) == pytest.approx(1, rel=1e-4)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.05)


def test_phase_margin_through_an_unstable_pair():
    # A right-half-plane pair at 5 MHz that the loop itself holds: the phase rises by 360 deg
    pair = 1 / (1 - 2j * 0.1 * FREQ / 5e6 - (FREQ / 5e6) ** 2)
    stable = 3e8 / (1j * FREQ * (1 + 1j * FREQ / 2e8))
    crossover, margin = opamp_loop.phase_margin(FREQ, stable)
    assert opamp_loop.phase_margin(FREQ, stable * np.conj(pair) / pair)[1] == pytest.approx(margin, abs=1)


def test_phase_margin_refuses_positive_feedback():
    loop = 3e8 / (1j * FREQ * (1 + 1j * FREQ / 1e9))
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.phase_margin(FREQ, -loop)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e9))


# WORST CODE
def figures(pm, cm, ugb, sink):
    return {"pm_deg": pm, "cm_pm_deg": cm, "ugb_hz": ugb, "device_margin_mv": {"sink": sink}}


@pytest.mark.parametrize("first, second", [(0, 7), (7, 0)])
def test_worst_takes_the_lower_code_each(first, second):
    per_code = {first: figures(52.0, 49.0, 3e8, 70.0), second: figures(48.0, 55.0, 2.6e8, 61.0)}
    worst = opamp_loop.worst(per_code)
    assert worst["pm_deg"] == (48.0, second)
    assert worst["cm_pm_deg"] == (49.0, first)
    assert worst["ugb_hz"] == (2.6e8, second)
    assert worst["sink_margin_mv"] == (61.0, second)


def test_worst_of_nothing_fails():
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.worst({})


def test_window():
    assert opamp_loop.outside_window({"a": 19.9, "b": -19.9}) == []
    assert opamp_loop.outside_window({"a": 20.1, "b": -3.0, "c": math.nan}) == ["a", "c"]


def test_code_parameters():
    assert opamp_loop.code_parameters(6) == ".param trim_bit0=0 trim_bit1=1 trim_bit2=1"
    assert opamp_loop.code_parameters(1) == ".param trim_bit0=1 trim_bit1=0 trim_bit2=0"
    with pytest.raises(ValueError):
        opamp_loop.code_parameters(8)


# WRDATA FILES
def test_read_wrdata(tmp_path):
    path = tmp_path / "cm.txt"
    path.write_text(" frequency sense sense gate gate\n 1e6 1 2 3 4\n 2e6 5 6 7 8\n")
    freq, data = opamp_loop.read_wrdata(path, ("sense", "gate"))
    assert list(freq) == [1e6, 2e6]
    assert list(data["gate"]) == [3 + 4j, 7 + 8j]
    assert list(data["sense"]) == [1 + 2j, 5 + 6j]


@pytest.mark.parametrize("text", [
    "",
    " frequency gate gate sense sense\n 1e6 1 2 3 4\n 2e6 5 6 7 8\n",
    " frequency sense sense gate gate\n 1e6 1 2 3 4\n 2e6 5 6 7\n",
    " frequency sense sense gate gate\n 1e6 1 2 3 nan\n 2e6 5 6 7 8\n",
    " frequency sense sense gate gate\n 1e6 1 2 3 4\n",
])
def test_read_wrdata_bad(tmp_path, text):
    path = tmp_path / "cm.txt"
    path.write_text(text)
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.read_wrdata(path, ("sense", "gate"))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.read_wrdata(tmp_path / "absent.txt", ("sense",))


# NETLIST COPIES
FLAT = """.subckt integrator1 OUTP OUTN AVSS
X1 xoa_vcmfb xoa_ncms xoa_cmt AVSS sg13_lv_nmos w=4u l=1u
X2 xoa_cmt xoa_ncms
+ xoa_vcmfb AVSS sg13_lv_nmos w=4u l=1u
X3 OUTP xoa_ncms AVSS rppd w=0.5u l=18u
Cw1 AVSS xoa_ncms 1f
.ends
"""

OPAMP = """.subckt opamp OUTP OUTN VCM AVSS
XMQ1 vcmfb ncms cmt AVSS sg13_lv_nmos w=32u l=1u ng=8
XMQ2 cmd VCM cmt AVSS sg13_lv_nmos w=32u l=1u ng=8
XRSA OUTP ncms AVSS rppd w=0.5u l=77u
.ends opamp
"""

HIERARCHY = """.include opamp.sp
.subckt integrator1 OUTP OUTN VCM AVSS
XC1 OUTP vgp cap_cmim w=1u l=1u
xoa OUTP OUTN VCM AVSS opamp
.ends integrator1
"""


def test_split_of_a_flat_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT)
    subckts = opamp_loop.read_subckts(path, [tmp_path])
    assert opamp_loop.extracted(subckts, "integrator1")
    name, text = opamp_loop.split_gates(subckts, "integrator1", ["xoa"], "ncms")
    lines = text.splitlines()
    assert name == "integrator1_cmprobe"
    assert lines[0] == ".subckt integrator1_cmprobe OUTP OUTN AVSS xoa_ncms xoa_ncms_gate"
    assert "X1 xoa_vcmfb xoa_ncms_gate xoa_cmt AVSS sg13_lv_nmos w=4u l=1u" in lines
    assert "X2 xoa_cmt xoa_ncms_gate xoa_vcmfb AVSS sg13_lv_nmos w=4u l=1u" in lines
    assert "X3 OUTP xoa_ncms AVSS rppd w=0.5u l=18u" in lines
    assert "Cw1 AVSS xoa_ncms 1f" in lines


def test_split_through_the_hierarchy(tmp_path):
    (tmp_path / "opamp.sp").write_text(OPAMP)
    (tmp_path / "integrator1.sp").write_text(HIERARCHY)
    subckts = opamp_loop.read_subckts(tmp_path / "integrator1.sp", [tmp_path])
    assert not opamp_loop.extracted(subckts, "integrator1")
    name, text = opamp_loop.split_gates(subckts, "integrator1", ["xoa"], "ncms")
    lines = text.splitlines()
    assert ".subckt opamp_cmprobe OUTP OUTN VCM AVSS ncms ncms_gate" in lines
    assert "XMQ1 vcmfb ncms_gate cmt AVSS sg13_lv_nmos w=32u l=1u ng=8" in lines
    assert "XMQ2 cmd VCM cmt AVSS sg13_lv_nmos w=32u l=1u ng=8" in lines
    assert ".subckt integrator1_cmprobe OUTP OUTN VCM AVSS cmprobe_sense cmprobe_gate" in lines
    assert "xoa OUTP OUTN VCM AVSS cmprobe_sense cmprobe_gate opamp_cmprobe" in lines
    assert lines.index(".subckt opamp_cmprobe OUTP OUTN VCM AVSS ncms ncms_gate") < lines.index(
        ".subckt integrator1_cmprobe OUTP OUTN VCM AVSS cmprobe_sense cmprobe_gate")


def test_split_fails_without_a_gate(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT.replace("xoa_ncms xoa_cmt", "xoa_other xoa_cmt").replace("xoa_ncms\n", "xoa_other\n"))
    subckts = opamp_loop.read_subckts(path, [tmp_path])
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.split_gates(subckts, "integrator1", ["xoa"], "ncms")


def test_split_fails_when_the_net_reaches_a_channel(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT.replace("Cw1 AVSS xoa_ncms 1f", "X4 xoa_ncms xoa_vcmfb AVSS AVSS sg13_lv_nmos w=1u l=1u"))
    subckts = opamp_loop.read_subckts(path, [tmp_path])
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.split_gates(subckts, "integrator1", ["xoa"], "ncms")


def test_read_subckts_fails_on_a_missing_file_or_end(tmp_path):
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.read_subckts(tmp_path / "absent.spice", [tmp_path])
    path = tmp_path / "cells.spice"
    path.write_text(FLAT.replace(".ends\n", ""))
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.read_subckts(path, [tmp_path])


def test_probe_instance_joins_continuations():
    circuit = "* title\nXint1 a b\n+ c integrator1\nR1 a 0 1k\n"
    text = opamp_loop.probe_instance(circuit, "xint1", "integrator1", "integrator1_cmprobe", "s", "g")
    assert text == "* title\nXint1 a b c s g integrator1_cmprobe\nR1 a 0 1k\n"
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.probe_instance(circuit, "xint1", "integrator2", "integrator2_cmprobe", "s", "g")
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.probe_instance(circuit, "xint3", "integrator1", "integrator1_cmprobe", "s", "g")


def test_replica_follows_the_device_line():
    opamp = opamp_loop.logical_lines(OPAMP.replace("XMQ2 cmd VCM cmt AVSS", "XMQ2 cmd VCM AVSS AVSS"))
    lines, model = opamp_loop.replica_lines(opamp, "XMQ2", "rep", lambda net: f"x.{net}")
    assert model == "sg13_lv_nmos"
    assert lines == ["Erepd repd 0 x.cmd 0 1", "Erepg repg 0 x.VCM 0 1",
                     "Xrep repd repg 0 0 sg13_lv_nmos w=32u l=1u ng=8"]
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.replica_lines(opamp, "XRSA", "rep", str)


# WHOLE DECKS
def schematic_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n.param dvdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {deck.SPICE / 'integrator1.sp'}\n")
    return {"header": header, "netlist": netlist, "dir": tmp_path, "vdd": 1.2, "dvdd": 1.2,
            "temp": 27.0, "corner": "tt"}


@pytest.mark.parametrize("stage, instance, code, bits", [
    ("integrator1", "Xint1", 7, "trim_bit0=1 trim_bit1=1 trim_bit2=1"),
    ("integrator2", "Xint2", 0, "trim_bit0=0 trim_bit1=0 trim_bit2=0"),
])
def test_deck_opens_the_stage_under_test(tmp_path, stage, instance, code, bits):
    text = opamp_loop.build_deck(schematic_environment(tmp_path), stage, code)
    lines = text.splitlines()
    assert f".param {bits}" in lines
    assert text.count("set num_threads=1") == 1
    assert text.rstrip().endswith(".end")
    assert ".subckt opamp_cmprobe INP INN OUTP OUTN VCM IB AVDD AVSS ncms ncms_gate" in lines
    assert "XMQ1 vcmfb ncms_gate cmt AVSS sg13_lv_nmos w=32u l=1u ng=8 ad=5.8p as=5.8p pd=42.9u ps=42.9u" in lines
    probed = [line for line in lines if line.startswith(f"{instance} ")]
    assert len(probed) == 1 and probed[0].endswith(f"cmprobe_s cmprobe_g {stage}_cmprobe")
    other = "Xint2" if instance == "Xint1" else "Xint1"
    assert not any(line.startswith(other) and "cmprobe" in line for line in lines)
    assert "VCMPROBE cmprobe_g cmprobe_s dc 0 ac 0" in lines
    assert "ICMPROBE 0 cmprobe_g dc 0 ac 0" in lines


def test_deck_replicas_read_the_op_amp_nets(tmp_path):
    text = opamp_loop.build_deck(schematic_environment(tmp_path), "integrator1", 0)
    assert "Erepsink0d repsink0d 0 xint1.xoa.fa 0 1" in text
    assert "Erepcascode1s repcascode1s 0 xint1.xoa.fb 0 1" in text
    assert "let sink0_vdss = @n.xrepsink0.nsg13_lv_nmos[vdss]" in text
