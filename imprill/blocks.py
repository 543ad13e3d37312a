"""Block figures for the real-number model, each from a short deck at the run's corner and sample."""

import math
import re
import resource
from pathlib import Path

import numpy as np

from imprill import deck, mismatch, rawfile

BENCHES = deck.ROOT / "benches"
CELLS = 7

# Mismatch in the op-amps' common-mode loops moved an output common mode by up to 17 mV in
# the 5-sample runs, so every output is held to VCM +/- 50 mV. A servo at its limit or a
# saturated op-amp lies far outside it.
WINDOW_V = 0.050

NOISE_BAND = (1e3, 2.5e6)
SWING_CHECKED = 0.9             # share of OA2's swing over which its common mode is checked

# The model takes one thermal-noise figure, so it takes the noise at 2k - 7 = 5 (six cells one
# way), the code a -3 dBFS input holds in most cycles and the worse of the noise row's two.
SIGNAL_COUNT = 6
COMPARATOR = 3                  # threshold at zero differential

STAGES = {
    "integrator1": {
        "bench": "int1_loop",
        "vg": ("xint1.vgp", "xint1.vgn"),
        "out": ("o1p", "o1n"),
        "saved": "vcm inp inn inp_s inn_s o1p o1n o2p o2n xint1.vgp xint1.vgn",
        "v0": "v(inp) - v(inn)",
        "i0": "(v(inp_s) - v(inp) - v(inn_s) + v(inn))/200",
    },
    "integrator2": {
        "bench": "int2_loop",
        "vg": ("xint2.vgp", "xint2.vgn"),
        "out": ("o2p", "o2n"),
        "saved": "vcm i2p i2n vi2p#branch vi2n#branch o1p o1n o2p o2n xint2.vgp xint2.vgn",
        "v0": "v(i2p) - v(i2n)",
        "i0": "(i(vi2p) - i(vi2n))/2",
    },
}


# DECKS AND LOGS
def bench_deck(env, name, control=None):
    """A deck bench of the project with the corner's header under its title line.

    Its includes are made absolute, because the deck runs in the run's own folder. With
    control given, the bench keeps its circuit and gets that control section instead.
    """
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    body = [lines[0], deck.header_text(env).rstrip("\n")]
    for line in lines[1:]:
        words = line.split()
        if control is not None and words[:1] in ([".control"], [".end"]):
            break
        if words[:1] == [".include"] and len(words) == 2:
            path = words[1].replace("$ROOT", str(deck.ROOT))
            line = f".include {Path(deck.ROOT, path)}"
        body.append(line)
    if control is not None:
        body += [".control", *control, ".endc", ".end"]
    return "\n".join(body) + "\n"


def run(env, name, text):
    path = Path(env["dir"]) / f"{name}.sp"
    path.write_text(text)
    return deck.run_ngspice(path, path.with_suffix(".log"))


_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


def printed(text, names):
    """{name: value} of the "name = value" lines of an ngspice log, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise deck.SimulationError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise deck.SimulationError(f"unreadable line {line.strip()!r}") from error
        if not math.isfinite(value):
            raise deck.SimulationError(f"{name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise deck.SimulationError("log lacks " + ", ".join(missing))
    return found


def check_outputs(levels, window=WINDOW_V):
    """Each output level (against VCM, V) must lie inside the window."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise deck.SimulationError(f"output levels {levels} are missing or not finite")
    worst = levels[np.argmax(np.abs(levels))]
    if not abs(worst) <= window:
        raise deck.SimulationError(f"an output lies {worst * 1e3:.1f} mV from VCM, outside +/- {window * 1e3:g} mV")


# DAC1 UNIT CURRENTS
DAC2_RATIO = 5.6 / 14.3
HALVES = tuple(f"half{cell}{side}_margin" for cell in range(CELLS) for side in "ab")
REFERENCES = ("ref0_margin", "ref1_margin")
DAC2_SOURCES = tuple(f"dac2_{cell}_margin" for cell in range(CELLS))


def _unit_currents(waves, difference, outputs, sign=1):
    names = ("cell", difference, *outputs)
    missing = [name for name in names if name not in waves]
    if missing:
        raise mismatch.MismatchError("operating points lack " + ", ".join(missing))
    cells = np.rint(waves["cell"]).astype(int)
    if sorted(cells) != list(range(CELLS)):
        raise mismatch.MismatchError(f"selections {list(cells)} are not cells 0 to {CELLS - 1}")
    check_outputs([value for name in outputs for value in waves[name]])
    return mismatch.unit_currents(sign * np.asarray(waves[difference])[np.argsort(cells)])


def dac1_currents(waves):
    """Unit currents of the seven DAC1 cells in cell order, from the dac1_match sweep."""
    return _unit_currents(waves, "difference", ("out_p", "out_n"))


def dac2_currents(waves):
    """Unit currents of the seven DAC2 cells in cell order, from the same sweep.

    DAC2 is wired in the opposite sense to DAC1, so its differential pin current changes sign.
    """
    return _unit_currents(waves, "difference2", ("out2_p", "out2_n"), sign=-1)


def dac2_ratio_error(dac1, dac2):
    """Signed error of DAC2's mean unit against 5.6/14.3 of DAC1's mean unit."""
    dac1, dac2 = np.asarray(dac1, dtype=float), np.asarray(dac2, dtype=float)
    if dac1.size == 0 or dac2.size == 0 or not (np.all(np.isfinite(dac1)) and np.all(np.isfinite(dac2))):
        raise mismatch.MismatchError("unit currents are missing or not finite")
    if not dac1.mean() > 0 or not dac2.mean() > 0:
        raise mismatch.MismatchError("a mean unit current is not positive")
    return dac2.mean() / dac1.mean() / DAC2_RATIO - 1


def saturation_margin(waves, names):
    """Worst Vds - Vdsat (V) over the named devices and every step of the sweep."""
    missing = [name for name in names if name not in waves]
    if missing or not names:
        raise mismatch.MismatchError("operating points lack " + (", ".join(missing) or "margins"))
    values = np.concatenate([np.atleast_1d(np.asarray(waves[name], dtype=float)) for name in names])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise mismatch.MismatchError("a saturation margin is missing or not finite")
    return float(values.min())


def dac1_unit_currents(env):
    run(env, "dac1_match", bench_deck(env, "dac1_match"))
    waves = rawfile.read_raw(Path(env["dir"]) / "dac1_match.raw")
    return [float(current) for current in dac1_currents(waves)]


# COMPARATOR OFFSETS
SEARCH_DECISIONS = 11           # rising edges of the offset bench's search
INPUT_LEAD = 0.3e-9             # input read this long before each CLKC edge
DECISION_DELAY = 3.0e-9         # output read this long after it, before the search moves
SEARCH_RESOLUTION = 1e-3        # widest bracket accepted, V


def rising_edges(time, wave, level):
    """Times at which wave rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not np.all(np.diff(time) >= 0):
        raise mismatch.MismatchError("a waveform needs rising time and as many values")
    above = wave > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def threshold(tested, decisions, resolution=SEARCH_RESOLUTION):
    """Threshold bracketed by the inputs a comparator was tested at and its decisions.

    A decision is true where the output went high, so the input lay above the threshold.
    The threshold is the middle of the narrowest bracket. Decisions that contradict each
    other, a threshold outside the tested range or a bracket wider than resolution raise.
    """
    tested = np.asarray(tested, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if tested.ndim != 1 or tested.size < 2 or tested.size != decisions.size or not np.all(np.isfinite(tested)):
        raise mismatch.MismatchError("tested inputs and decisions must be two finite sequences of one length")
    if decisions.all() or not decisions.any():
        raise mismatch.MismatchError("every decision is the same, so the threshold lies outside the search")
    lower = tested[~decisions].max()
    upper = tested[decisions].min()
    if lower >= upper:
        raise mismatch.MismatchError(f"decisions contradict each other between {upper * 1e3:.3f} mV "
                                     f"and {lower * 1e3:.3f} mV")
    if upper - lower > resolution:
        raise mismatch.MismatchError(f"the search ended with a bracket of {(upper - lower) * 1e3:.3f} mV")
    return float((lower + upper) / 2)


_VOLTAGE = re.compile(r"^v\((\w+)\)$")


def clocked_offsets(waves):
    """Offsets of the seven comparators from the comparator_offset search, in comparator order.

    acc_k is comparator k's input against its nominal threshold, (k - 3)/4 of the span
    between the reference pins, so ladder mismatch counts as offset, and so does the latch.
    """
    waves = {_VOLTAGE.sub(r"\1", name): wave for name, wave in waves.items()}
    names = ["time", "clock", "supply"] + [f"acc_{k}" for k in range(CELLS)] + [f"therm{k}" for k in range(CELLS)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise mismatch.MismatchError("record lacks " + ", ".join(missing))
    time = waves["time"]
    supply = float(np.mean(waves["supply"]))
    if not supply > 0:
        raise mismatch.MismatchError(f"supply of {supply:g} V")
    edges = rising_edges(time, waves["clock"], supply / 2)
    edges = edges[edges + DECISION_DELAY <= time[-1]]
    if edges.size < SEARCH_DECISIONS or edges[0] - INPUT_LEAD < time[0]:
        raise mismatch.MismatchError(f"record holds {edges.size} clock edges, the search needs {SEARCH_DECISIONS}")
    edges = edges[:SEARCH_DECISIONS]

    offsets = []
    for k in range(CELLS):
        tested = np.interp(edges - INPUT_LEAD, time, waves[f"acc_{k}"])
        levels = np.interp(edges + DECISION_DELAY, time, waves[f"therm{k}"])
        undecided = np.flatnonzero(np.abs(levels / supply - 0.5) < 0.3)
        if undecided.size:
            raise mismatch.MismatchError(f"comparator {k} is still undecided {DECISION_DELAY * 1e9:g} ns "
                                         f"after edge {undecided[0]}")
        try:
            offsets.append(threshold(tested, levels > supply / 2))
        except mismatch.MismatchError as error:
            raise mismatch.MismatchError(f"comparator {k}: {error}") from error
    return offsets


def comparator_offsets(env):
    run(env, "comparator_offset", bench_deck(env, "comparator_offset"))
    return clocked_offsets(rawfile.read_raw(Path(env["dir"]) / "comparator_offset.raw"))


# COMPARATOR NOISE
def comparator_noise_deck(env):
    plus, minus = (f"xquantizer.xcomparator_{COMPARATOR}.second_{side}" for side in ("plus", "minus"))
    return f"""* comparator noise with the latches held in reset
{deck.header_text(env)}
.include {deck.SPICE / 'quantizer.sp'}

* SUPPLIES
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}

* REFERENCES
Vrefp refp_source 0 {deck.VREFP}
Rrefp refp_source vrefp 50 noisy=0
Vrefn refn_source 0 {deck.VREFN}
Rrefn refn_source vrefn 50 noisy=0

* CLOCK
* CLK low holds every latch in reset. Its devices then carry no current and only load the
* third stage, so the latch's own noise is not part of this figure.
Vclk clk 0 0

* INPUTS
* The servo holds the gain-stage output at its threshold (unity gain far below 1 Hz)
Vind ind 0 dc 0 ac 1
Vcm cm 0 {deck.VCM}
Gservo 0 servo_in {plus} {minus} 1e-9
Cservo servo_in 0 1
Rservo servo_in 0 1e12 noisy=0
Bservo servo 0 v=0.1*tanh(v(servo_in)/0.1)
Einp0 inp_0 cm servo 0 -0.5
Einn0 inn_0 cm servo 0 0.5
Einp inp inp_0 ind 0 0.5
Einn inn inn_0 ind 0 -0.5

Xquantizer inp inn vrefp vrefn clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 avdd 0 dvdd 0 quantizer

.control
set num_threads=1
op
let out_uv = 1e6*(v({plus}) - v({minus}))
let servo_mv = 1e3*v(servo)
print out_uv servo_mv

* BANDWIDTH
ac dec 20 1k 100g
let gain = mag(v({plus}) - v({minus}))
let gain_low = gain[0]
let edge = gain_low/sqrt(2)
meas ac f3db when gain=$&edge fall=1
let fstop = 10*f3db
print gain_low f3db

* NOISE
* Output noise up to ten times the chain's -3 dB frequency over its low-frequency gain. The
* chain filters its own noise ahead of the latch, and a single pole leaves 3 % of the rms out.
noise v({plus}, {minus}) vind dec 20 1k $&fstop 1
print onoise_total
.endc
.end
"""


def comparator_rms(values):
    """Input-referred rms from the comparator noise log's figures, after the operating-point check."""
    if not abs(values["out_uv"]) <= 100:
        raise deck.SimulationError(f"gain-stage output {values['out_uv']:.1f} uV off its threshold")
    if not abs(values["servo_mv"]) <= 50:
        raise deck.SimulationError(f"comparator offset {values['servo_mv']:.1f} mV is out of the servo's range")
    if not (values["gain_low"] > 1 and values["f3db"] > 0 and values["onoise_total"] > 0):
        raise deck.SimulationError(f"gain {values['gain_low']:g}, bandwidth {values['f3db']:g} Hz or noise "
                                   f"{values['onoise_total']:g} V is not a comparator's")
    return values["onoise_total"] / values["gain_low"]


def comparator_noise(env):
    text = run(env, "comparator_noise", comparator_noise_deck(env))
    return comparator_rms(printed(text, ("out_uv", "servo_mv", "gain_low", "f3db", "onoise_total")))


# INPUT NOISE
def output_levels(stages):
    """Control lines that print every integrator output against VCM, in mV."""
    lines = []
    for index in stages:
        for side in "pn":
            lines.append(f"let out{index}{side}_mv = 1000*(v(o{index}{side}) - v(vcm))")
    return lines + ["print " + " ".join(f"out{index}{side}_mv" for index in stages for side in "pn")]


def input_noise_deck(env, count=SIGNAL_COUNT):
    """The noise bench with count DAC cells on one side and the rest on the other."""
    if count not in range(CELLS + 1):
        raise deck.SimulationError(f"{count} is not a DAC cell count")
    low, high = NOISE_BAND
    control = ["set num_threads=1", f"alter vcount dc = {count}", "op", *output_levels((1, 2)),
               f"noise v(o2p, o2n) vind dec 20 {low:g} {high:g} 1", "print inoise_total"]
    return bench_deck(env, "noise", control)


def input_noise(env):
    text = run(env, "input_noise", input_noise_deck(env))
    values = printed(text, ("out1p_mv", "out1n_mv", "out2p_mv", "out2n_mv", "inoise_total"))
    check_outputs([values[f"out{index}{side}_mv"] / 1e3 for index in (1, 2) for side in "pn"])
    if not values["inoise_total"] > 0:
        raise deck.SimulationError(f"input noise {values['inoise_total']:g} V is not positive")
    return values["inoise_total"]


# OP-AMPS IN THEIR INTEGRATOR LOAD
def op_amp_deck(env, stage, code=3):
    """The stage's loop bench at a trim code, its differential loop swept from 10 Hz, for the DC gain.

    The grid keeps the bench's 40 points a decade on the same frequencies, so ugb comes out as
    the bench reads it.
    """
    probes = STAGES[stage]
    vgp, vgn = probes["vg"]
    outp, outn = probes["out"]
    drive = [f"let x = v({vgn}) - v({vgp})", f"let y = v({outp}) - v({outn})",
             f"let v0 = {probes['v0']}", f"let i0 = {probes['i0']}"]
    control = [
        "set num_threads=1", f"save {probes['saved']}", "op", *output_levels((1, 2)),
        "alter @vind[acmag]=1", "ac dec 40 10 10g", *drive, "alter @vind[acmag]=0",
        "alter @iop[acmag]=0.5", "alter @ion[acmag]=0.5", "alter @ion[acphase]=180",
        "ac dec 40 10 10g", *drive,
        # The loop bench's split of the op-amp's own gain from the feed-forward of its network
        "let x1 = ac1.x", "let y1 = ac1.y", "let a_in = y1/x1", "let beta_f = -x/y",
        "let y12 = (i0*ac1.v0 - ac1.i0*v0)/(x1*y - x*y1)", "let yout = 0.5/(y - a_in*x)",
        "let gm = a_in*yout + y12", "let gain = gm/(yout - beta_f*y12)",
        "let amag = mag(gain)", "let bmag = mag(beta_f)",
        "meas ac fa when amag=1 fall=last", "meas ac beta find bmag at=fa",
        "let dc_gain = amag[0]", "let gain_100hz = amag[40]", "print dc_gain gain_100hz fa beta"]
    # Sparse, not KLU: with KLU the second integrator's gain above 500 MHz came out wrong at
    # ss_cold (ugb 1022 MHz against the bench's 657 MHz), after a singular-matrix warning.
    return with_trim_code(bench_deck(env, probes["bench"], control), code)


def with_trim_code(text, code):
    """A loop bench's text with its trim lines set to code."""
    if not 0 <= code <= 7:
        raise ValueError(f"trim code {code} lies outside 0 to 7")
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".param trim_bit0=")]
    if len(found) != 1:
        raise deck.SimulationError("the loop bench has no single .param line of trim bits")
    lines[found[0]] = ".param " + " ".join(f"trim_bit{bit}={code >> bit & 1}" for bit in range(3))
    return "\n".join(lines) + "\n"


def op_amp_figures(values):
    """dc_gain, ugb_hz and beta from the op-amp deck's log figures, after their checks."""
    check_outputs([values[f"out{index}{side}_mv"] / 1e3 for index in (1, 2) for side in "pn"])
    gain, flat = values["dc_gain"], values["gain_100hz"]
    if not (gain > 1 and abs(flat / gain - 1) < 0.01):
        raise deck.SimulationError(f"gain {gain:g} at 10 Hz and {flat:g} at 100 Hz: no flat DC gain")
    if not (values["fa"] > 0 and 0 < values["beta"] < 1):
        raise deck.SimulationError(f"unity gain at {values['fa']:g} Hz with beta {values['beta']:g}")
    return {"dc_gain": gain, "ugb_hz": values["fa"], "beta": values["beta"]}


def op_amp(env, stage, code=3):
    if stage not in STAGES:
        raise ValueError(f"no op-amp deck for {stage!r}")
    text = run(env, f"op_amp_{stage}", op_amp_deck(env, stage, code))
    names = ("out1p_mv", "out1n_mv", "out2p_mv", "out2n_mv", "dc_gain", "gain_100hz", "fa", "beta")
    return op_amp_figures(printed(text, names))


# OA2 OUTPUT SWING
def swing_deck(env):
    """OA2 in a closed loop of gain -4 from kit rppd resistors, its input swept through the range.

    The loop holds every point of the sweep, where an open-loop sweep under a servo lost its
    operating point at ss_cold with mismatch drawn. The inputs sit at a common mode that puts
    the virtual grounds at 0.3 V, as in the second integrator.
    """
    return f"""* OA2 output swing in closed loop
{deck.header_text(env)}
.include {deck.SPICE / 'opamp.sp'}
.include {deck.SPICE / 'bias.sp'}

* SUPPLIES AND BIAS
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
Vvcm vcm 0 {deck.VCM}
{deck.bias_sources()}
Xbias ibias idac vbd ib1 ib2 avdd 0 bias
Rspare ib1 avdd 100k

* INPUT
* 0.225 V common mode for 0.3 V at the virtual grounds with 0.6 V at the outputs
Vdrive drive 0 0
Binp inp 0 V=0.225-0.5*V(drive)
Binn inn 0 V=0.225+0.5*V(drive)

* CLOSED LOOP
* 25 kohm in and 100 kohm back, which load the output less than the quantizer's wiring does
XRinp inp vgp 0 rppd w=1u l=96u b=0
XRinn inn vgn 0 rppd w=1u l=96u b=0
XRfbp outp vgp 0 rppd w=1u l=384u b=0
XRfbn outn vgn 0 rppd w=1u l=384u b=0
Xoa vgn vgp outp outn vcm ib2 avdd 0 opamp
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p

.control
set num_threads=1
save outp outn vcm inp inn
dc vdrive -0.6 0.6 0.01
let out = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn))/2 - v(vcm)
let negated_input = v(inn) - v(inp)
set filetype=binary
write oa2_swing.raw out out_cm negated_input
.endc
.end
"""


def half_gain_swing(output, drive):
    """Output on each side of zero at which d output / d drive has fallen to half its mid value.

    The mid value is the gain of the step nearest zero output. Returns (negative side, positive
    side) in V, each interpolated between the steps either side of half the mid value.
    """
    output = np.asarray(output, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if output.ndim != 1 or output.shape != drive.shape or output.size < 5:
        raise deck.SimulationError("swing sweep needs two sequences of equal length, at least five points")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(drive))):
        raise deck.SimulationError("swing sweep holds NaN or infinity")
    middle = (output[1:] + output[:-1]) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.diff(output) / np.diff(drive)
    centre = int(np.argmin(np.abs(middle)))
    peak = gain[centre]
    if not (np.isfinite(peak) and peak != 0 and middle[0] < 0 < middle[-1]):
        raise deck.SimulationError(f"sweep from {output[0]:.3f} to {output[-1]:.3f} V with gain {peak:g} at zero")
    ratio = gain / peak

    sides = []
    for direction, steps in ((-1, range(centre - 1, -1, -1)), (1, range(centre + 1, middle.size))):
        previous = centre
        for index in steps:
            if not direction * (middle[index] - middle[previous]) > 0:
                raise deck.SimulationError(f"output turns back at {middle[index]:.3f} V")
            if not np.isfinite(ratio[index]):
                raise deck.SimulationError(f"drive stops while the output moves at {middle[index]:.3f} V")
            if ratio[index] < 0.5:
                fraction = (ratio[previous] - 0.5) / (ratio[previous] - ratio[index])
                sides.append(float(middle[previous] + fraction * (middle[index] - middle[previous])))
                break
            previous = index
        else:
            raise deck.SimulationError(f"gain stays above half of {abs(peak):.4g} to {middle[previous]:.3f} V")
    return tuple(sides)


def swing(waves):
    """OA2's swing, the smaller side of half_gain_swing, after the common-mode check.

    The input is negated, so that the output rises along the sweep. The common mode is checked
    up to 90 % of each side's swing: at the half-gain point one output already sits at its rail
    (10 mV from AVSS at ff_cold), and the common mode leaves with it.
    """
    missing = [name for name in ("out", "out_cm", "negated_input") if name not in waves]
    if missing:
        raise deck.SimulationError("swing sweep lacks " + ", ".join(missing))
    negative, positive = half_gain_swing(waves["out"], waves["negated_input"])
    inside = (waves["out"] >= SWING_CHECKED * negative) & (waves["out"] <= SWING_CHECKED * positive)
    check_outputs(waves["out_cm"][inside])
    return min(-negative, positive)


# OA2's swing is the differential output at which the closed-loop gain has fallen to half of
# its mid value, on the nearer side
def oa2_swing(env):
    run(env, "oa2_swing", swing_deck(env))
    return swing(rawfile.read_raw(Path(env["dir"]) / "oa2_swing.raw"))


# ALL BLOCKS
def measure_all(env, code=3):
    """Every block figure, the op-amps at the trim code given, with the CPU seconds of the ngspice runs behind each."""
    steps = {
        "dac1_unit_currents": dac1_unit_currents,
        "comparator_offsets": comparator_offsets,
        "comparator_noise": comparator_noise,
        "input_noise": input_noise,
        "integrator1": lambda env: op_amp(env, "integrator1", code),
        "integrator2": lambda env: op_amp(env, "integrator2", code),
        "oa2_swing": oa2_swing,
    }
    figures = {}
    cpu = {}
    for name, step in steps.items():
        before = _children_cpu()
        figures[name] = step(env)
        cpu[name] = _children_cpu() - before
    cpu["total"] = sum(cpu.values())
    figures["cpu_s"] = cpu
    return figures


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
