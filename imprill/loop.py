"""Sampled pulse response of the transistor loop filter, and the model coefficients fitted to it."""

import dataclasses
import math
import resource

import numpy as np

from imprill import deck, rawfile
from imprill import measure as waveform

HALF_STEP = 0.035                     # V differential, half the 70 mV quantizer step
INPUT_UNIT = deck.FULL_SCALE_V / 7    # V differential of one DAC unit at the input
DAC_STEP = 2.0                        # one cell moved across is 2 DAC units
BASE_COUNT = 3
PULSE_CELL = 3                        # the cell added for one window
PULSE_WINDOW = 2                      # window of the DAC pulse, counted from the first edge
# Two input pulses of one DAC unit stop the DAC pulse's ramp. One pulse of two units in
# window 4 left the first and second paths nearly indistinguishable (condition number 1e4
# against 75), which gave a false ramp slope of 1.33 at ss_hot.
INPUT_PULSES = ((3, 1.0), (5, 1.0))   # (window, DAC units)
SAMPLES = 10                          # rising edges read from the DAC pulse on
SEL_DELAY = 2e-9                      # SEL changes after each rising edge, as THERM does
EDGE = 50e-12
MAX_STEP = 50e-12
DRIFT_LIMIT = 1e-4                    # V, largest move of either integrator before the pulse
DAC2_SWITCH = "xint2.xdac2.xcell{cell}.xmsw{side}"


class FitError(ValueError):
    pass


# TRANSISTOR DECK
def _sel_levels():
    """{cell: [level of window 0, 1, ...]} with 1 for a selected cell."""
    windows = PULSE_WINDOW + SAMPLES + 2
    levels = {cell: [1 if cell < BASE_COUNT else 0] * windows for cell in range(7)}
    levels[PULSE_CELL][PULSE_WINDOW] = 1
    return levels


def _pwl(values, high, period=deck.PERIOD):
    """PWL text of a level per window, each changing SEL_DELAY after its rising edge."""
    points = [f"0 {values[0] * high:g}"]
    for window in range(1, len(values)):
        if values[window] == values[window - 1]:
            continue
        edge = window * period + SEL_DELAY
        points.append(f"{edge:.6g} {values[window - 1] * high:g}")
        points.append(f"{edge + EDGE:.6g} {values[window] * high:g}")
    return " ".join(points)


def _input_pwl(period=deck.PERIOD):
    """Differential input pulses over the DAC's nominal windows, each from its falling edge on."""
    points = ["0 0"]
    for window, units in INPUT_PULSES:
        start = (window + 0.5) * period
        level = units * INPUT_UNIT
        points.append(f"{start:.6g} 0 {start + EDGE:.6g} {level:g} {start + period:.6g} {level:g} "
                      f"{start + period + EDGE:.6g} 0")
    return " ".join(points)


def loop_filter_header(env):
    """The corner's header and sign-off netlist, with every block of the loop filter and quantizer."""
    files = ("integrator2.sp", "quantizer.sp", "retimer.sp", "clock_buffer.sp", "bias.sp")
    return deck.header_text(env) + "\n".join(f".include {deck.SPICE / name}" for name in files)


def references_and_clock(period=deck.PERIOD):
    """VCM, the ladder references and both bias currents through real source impedances, and CLK."""
    return f"""Vvcm vcm_src 0 {deck.VCM}
Rvcm vcm_src vcm 50
Vrefp refp_src 0 {deck.VREFP}
Rrefp refp_src refp 50
Vrefn refn_src 0 {deck.VREFN}
Rrefn refn_src refn 50
{deck.bias_sources()}
* CLOCK
Vclk clk_src 0 PULSE(0 {{dvdd}} {period - 25e-12:g} 50p 50p {period / 2 - 50e-12:g} {period:g})
Rclk clk_src clk 50"""


def servo_input(extra="0"):
    """Differential input from a servo on the second integrator's output, plus an extra voltage.

    The servo balances the odd DAC cell at the operating point. Its time constant of 1.6 s
    freezes it in the transient.
    """
    return f"""Esense sense 0 out2n out2p 1000
Rservo sense servo 1g
Cservo servo 0 1.6
Bsrcp srcp 0 V={deck.VCM}+0.5*(V(servo)+{extra})
Bsrcn srcn 0 V={deck.VCM}-0.5*(V(servo)+{extra})
Rsrcp srcp inp 50
Rsrcn srcn inn 50"""


def pulse_deck(env, code):
    """The loop filter as built, SEL driven from the bench, with the DAC pulse and the input pulses."""
    period = deck.PERIOD
    dvdd = env["dvdd"]
    stop = (PULSE_WINDOW + SAMPLES + 0.6) * period
    levels = _sel_levels()
    trims = [f"Vtrim{bit} trim{bit} 0 {dvdd if code >> bit & 1 else 0:g}" for bit in range(3)]
    sels = []
    for cell in range(7):
        sels.append(f"Vsel{cell} sel_src{cell} 0 PWL({_pwl(levels[cell], dvdd)})")
        sels.append(f"Rsel{cell} sel_src{cell} sel{cell} 2k")
    selq = " ".join(f"selq{cell}" for cell in range(7))
    selqb = " ".join(f"selqb{cell}" for cell in range(7))
    sel = " ".join(f"sel{cell}" for cell in range(7))
    therm = " ".join(f"therm{cell}" for cell in range(7))
    trim = "trim0 trim1 trim2"

    # The master latch of each retimer flop holds at the operating point with CLK low. A
    # nodeset left every flop high, so the masters start from the state that SEL gives them.
    initial = " ".join(f"v(xretime.xbit{cell}.master)={0 if levels[cell][0] else dvdd:g}" for cell in range(7))
    # Rz's node and the pulsed DAC2 cell's switch currents show how the direct step arrives
    saved = ["v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)", f"v(selq{PULSE_CELL})", "v(xint2.zp)", "v(xint2.zn)",
             "v(xint2.vgp)", "v(xint2.vgn)"]
    saved += [f"@n.{DAC2_SWITCH.format(cell=PULSE_CELL, side=side)}.nsg13_lv_nmos[ids]" for side in "pn"]
    return f"""* loop filter pulse response
{loop_filter_header(env)}

* SUPPLIES AND REFERENCES
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
{references_and_clock()}
{chr(10).join(trims)}

* INPUT
{servo_input("V(pulse)")}
Vpulse pulse 0 PWL({_input_pwl()})

* SEL FROM THE BENCH
* Output drive of a small standard cell
{chr(10).join(sels)}

* LOOP FILTER
Xbias ibias idac vbd ib1 ib2 avdd 0 bias
Xint1 inp inn out1p out1n {selq} {selqb} {trim} vcm vbd ib1 avdd 0 integrator1
Xint2 out1p out1n out2p out2n {selq} {selqb} {trim} vcm vbd ib2 avdd 0 integrator2
Xclock clk clkc clkr dvdd 0 clock_buffer
Xretime {sel} clkr {selq} {selqb} dvdd 0 retimer

* QUANTIZER LOAD
* Its clock is held low, so the preamps load the second integrator as they do while tracking
Xquant out2p out2n refp refn 0 {therm} avdd 0 dvdd 0 quantizer

* WIRE ESTIMATES OF THE MODULATOR
Cwire_out1p out1p 0 30f
Cwire_out1n out1n 0 30f
Cwire_out2p out2p 0 60f
Cwire_out2n out2n 0 60f

.ic {initial}
* reltol 1e-3 moved h1 to h4 by less than 0.0004 against 1e-4 at tt and took 30 % less CPU
.options reltol=1e-3
.control
set num_threads=1
save {' '.join(saved)}
tran 10p {stop:.6g} 0 {MAX_STEP:g}
write pulse_response.raw
.endc
.end
"""


def _edges(count, period=deck.PERIOD):
    """Rising edges from t = 0, so that sample n follows window n - 1 by half a period."""
    return np.arange(count) * period


def run(env, code):
    """Differential responses of both integrators at every rising edge from t = 0, in volts.

    The servo holds both integrators still at the operating point, so the response is taken
    against the first sample, and the samples before the pulse must not move.
    """
    path = env["dir"] / "pulse_response.sp"
    path.write_text(pulse_deck(env, code))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck.run_ngspice(path, path.with_suffix(".log"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    waves = rawfile.read_raw(env["dir"] / "pulse_response.raw")
    edges = _edges(PULSE_WINDOW + SAMPLES)
    responses = []
    for stage in ("1", "2"):
        sampled = waveform.sample(waves["time"], waves[f"v(out{stage}p)"] - waves[f"v(out{stage}n)"], edges)
        drift = np.max(np.abs(sampled[:PULSE_WINDOW + 1] - sampled[0]))
        if drift > DRIFT_LIMIT:
            raise deck.SimulationError(f"integrator {stage} moved {drift * 1e3:.3g} mV before the pulse")
        responses.append(sampled - sampled[0])
    crossing = waveform.crossings(waves["time"], waves[f"v(selq{PULSE_CELL})"], env["dvdd"] / 2, "rising")
    if crossing.size != 1:
        raise deck.SimulationError(f"SELQ{PULSE_CELL} rose {crossing.size} times, once expected")
    rz = (waves["v(out2p)"] - waves["v(xint2.zp)"]) - (waves["v(out2n)"] - waves["v(xint2.zn)"])
    switch = [waves[f"i(@n.{DAC2_SWITCH.format(cell=PULSE_CELL, side=side)}.nsg13_lv_nmos[ids])"] for side in "pn"]
    virtual_ground = waves["v(xint2.vgp)"] - waves["v(xint2.vgn)"]
    direct = direct_step(waves["time"], rz, switch[0] - switch[1], virtual_ground)
    return responses[0], responses[1], float(crossing[0]), cpu, direct


def direct_step(time, rz_voltage, dac2_current, virtual_ground, period=deck.PERIOD):
    """The direct DAC2 step across Rz, as the quantizer samples it and as it settles.

    rz_voltage is the differential voltage across both Rz, dac2_current the pulsed cell's
    differential switch current and virtual_ground OA2's differential input, which moves while
    OA2 settles. The DAC window runs from the falling edge at
    (PULSE_WINDOW + 0.5) T to the next one, and the quantizer samples half a period in.
    Each figure is the change against the rising edge before the window. DAC2 is wired against
    DAC1, so the direct term counts a fall of the differential Rz voltage as positive.
    """
    before = PULSE_WINDOW * period
    sampled = (PULSE_WINDOW + 1) * period
    settled = (PULSE_WINDOW + 1.5) * period
    rz = waveform.sample(time, rz_voltage, [before, sampled, settled])
    ground = waveform.sample(time, virtual_ground, [before, sampled])
    late = (PULSE_WINDOW + 1.25) * period
    current = waveform.sample(time, dac2_current, [before, late, settled])
    step = np.mean(current[1:]) - current[0]
    if not step > 0:
        raise deck.SimulationError("the pulsed DAC2 cell shows no current step")
    return {
        "dac2_cell_ua": step / 2 * 1e6,
        "rz_sampled_mv": (rz[1] - rz[0]) * 1e3,
        "rz_settled_mv": (rz[2] - rz[0]) * 1e3,
        "vg2_sampled_mv": (ground[1] - ground[0]) * 1e3,
        "direct_term_sampled": -(rz[1] - rz[0]) / (HALF_STEP * DAC_STEP),
    }


# FIT
@dataclasses.dataclass
class Loop:
    b: tuple          # first path numerator
    e: tuple          # second path numerator
    p1: float
    p2: float
    input_gain: float
    residual_pct: float
    response: np.ndarray   # measured quantizer-input samples against t = 0, half-steps
    fitted: np.ndarray
    direct: dict = dataclasses.field(default_factory=dict)   # direct DAC2 step, from run()


def _filter(numerator, poles, drive):
    """Direct-form response of numerator(z) / prod(1 - p z^-1) to a drive sequence, one period delay."""
    denominator = np.array([1.0])
    for pole in poles:
        denominator = np.convolve(denominator, [1.0, -pole])
    output = np.zeros(drive.size)
    for n in range(drive.size):
        total = sum(numerator[k] * drive[n - 1 - k] for k in range(len(numerator)) if n - 1 - k >= 0)
        total -= sum(denominator[k] * output[n - k] for k in range(1, denominator.size) if n - k >= 0)
        output[n] = total
    return output


def drives(length):
    """DAC and input drives of the pulse run in DAC units, window 0 first."""
    dac = np.zeros(length)
    dac[PULSE_WINDOW] = DAC_STEP
    signal = np.zeros(length)
    for window, units in INPUT_PULSES:
        signal[window] = units
    return dac, signal


def fit(first, second, p1, p2):
    """Coefficients of the model's two paths from the sampled responses (volts, edges 0 ..).

    The first integrator's response to the DAC pulse and to the input pulses gives the input
    gain. With the poles fixed from the op-amps' gain, the quantizer-input response is then
    linear in the five numerator terms.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size != second.size or first.size < max(window for window, _ in INPUT_PULSES) + 5:
        raise FitError("responses are too short for the fit")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise FitError("responses hold NaN or infinity")

    length = first.size
    dac, signal = drives(length)
    x1 = first / HALF_STEP
    y = second / HALF_STEP

    # FIRST INTEGRATOR: x1 = G(z) (g u - d), with G = (c1 z^-1 + c2 z^-2) / (1 - p1 z^-1)
    columns = [_filter([1.0, 0.0], [p1], -dac), _filter([0.0, 1.0], [p1], -dac),
               _filter([1.0, 0.0], [p1], signal), _filter([0.0, 1.0], [p1], signal)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), x1, rcond=None)
    dac_gain = solution[0] + solution[1]
    if abs(dac_gain) < 1e-6:
        raise FitError("the first integrator shows no response to the DAC pulse")
    input_gain = (solution[2] + solution[3]) / dac_gain
    if not 0.5 < input_gain < 2.0:
        raise FitError(f"input gain {input_gain:.4g} against the DAC is implausible")

    # QUANTIZER INPUT: y = H1 (g u - d) - H2 d
    drive = input_gain * signal - dac
    columns = [_filter(np.eye(3)[k], [p1, p2], drive) for k in range(3)]
    columns += [_filter(-np.eye(2)[k], [p2], dac) for k in range(2)]
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    fitted = matrix @ coefficients
    residual = 100.0 * np.sqrt(np.mean((fitted - y) ** 2)) / np.max(np.abs(y))
    b = tuple(float(value) for value in coefficients[:3])
    e = tuple(float(value) for value in coefficients[3:])

    # Both paths together, half-steps per DAC unit, positive for negative feedback
    response = pulse_response(b, e, p1, p2)
    if response[0] <= 0 or np.sum(response) <= 0:
        raise FitError("the loop filter's response has the wrong sign for negative feedback")
    return Loop(b, e, p1, p2, float(input_gain), float(residual), y, fitted)


def pulse_response(b, e, p1, p2, length=8):
    """Quantizer-input samples 1 .. length after one DAC unit, both paths."""
    pulse = np.zeros(length + 1)
    pulse[0] = 1.0
    return (_filter(b, [p1, p2], pulse) + _filter(e, [p2], pulse))[1:]


def pole(dc_gain, rc, period=deck.PERIOD):
    """Sampled pole of an active-RC integrator whose op-amp has the given DC gain."""
    if dc_gain <= 0 or rc <= 0:
        raise FitError("op-amp gain and RC must be positive")
    return math.exp(-period / ((1.0 + dc_gain) * rc))


# NOISE TRANSFER FUNCTION
BAND_EDGE = 2.5e6 * deck.PERIOD       # cycles per sample
NTF_POINTS = 4096


def ntf_polynomials(b, e, p1, p2):
    """Numerator and denominator of the NTF in powers of z^-1, lowest first.

    The loop filter is L = z^-1 b / ((1 - p1 z^-1)(1 - p2 z^-1)) + z^-1 e / (1 - p2 z^-1),
    the quantizer's gain is one in these units, and NTF = 1 / (1 + L).
    """
    values = [*b, *e, p1, p2]
    if len(b) != 3 or len(e) != 2 or not all(math.isfinite(value) for value in values):
        raise FitError("loop coefficients must be three b, two e and two poles, all finite")
    poles = np.convolve([1.0, -p1], [1.0, -p2])
    loop_numerator = np.convolve([0.0, 1.0], b)
    loop_numerator = np.pad(loop_numerator, (0, 1)) + np.pad(np.convolve([0.0, 1.0], np.convolve(e, [1.0, -p1])), (0, 1))
    size = max(poles.size, loop_numerator.size)
    numerator = np.pad(poles, (0, size - poles.size))
    denominator = numerator + np.pad(loop_numerator, (0, size - loop_numerator.size))
    return numerator, denominator


def ntf_peak_db(b, e, p1, p2, band_edge=BAND_EDGE):
    """Largest NTF gain between the band edge and half the clock rate, in dB."""
    numerator, denominator = ntf_polynomials(b, e, p1, p2)
    frequency = np.linspace(band_edge, 0.5, NTF_POINTS)
    powers = np.exp(-2j * np.pi * np.outer(frequency, np.arange(numerator.size)))
    gain = np.abs(powers @ numerator) / np.abs(powers @ denominator)
    return float(20 * np.log10(np.max(gain)))


def ntf_pole_radius(b, e, p1, p2):
    """Largest magnitude of the NTF's poles; one or more means the linear loop is unstable."""
    _, denominator = ntf_polynomials(b, e, p1, p2)
    roots = np.roots(np.trim_zeros(denominator, "b"))
    return float(np.max(np.abs(roots))) if roots.size else 0.0
