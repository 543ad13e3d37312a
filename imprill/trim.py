"""Integrator RC measurement and the trim-code search."""

import dataclasses
import math
import re
import resource
from pathlib import Path

import numpy as np

from imprill import deck, rawfile
from imprill import measure as waveform

NOMINAL_RC = {"integrator1": 8e3 * 3.6e-12, "integrator2": 11.86e3 * 1.5e-12}
OP_AMP_BIAS_PIN = {"integrator1": "ib1", "integrator2": "ib2"}
FREQUENCY = 1e6
CODES = range(8)
WINDOW_V = 0.020

# With mismatch drawn, the CMFB's own offset moved an output common mode by up to 20 mV
# (rc_trim at ff_passives_worst, one of five samples), so the common mode gets a wider window.
# A servo at its limit or a saturated op-amp still lies far outside it.
COMMON_WINDOW_V = 0.050
IDLE_RAMP = 20e-9
RIN_DROP = 0.3            # input common mode less the virtual ground
IDLE_STOP = 1e-6

# Four cells one way and three the other, as in operation, with the servo taking up the
# odd cell. Both switches of one cell on would join the virtual grounds through 2 Ron and
# read as a few percent of extra C1.
SELQ = "dv dv dv 0 0 0 dv"
SELQB = "0 0 0 dv dv dv 0"


def _tag(cell, code):
    return f"{cell[-1]}_{code}"


def _copy(cell, tag, code):
    # The servo's pole at 0.1 mHz and gain of 1000 cross over near 50 Hz
    trim = " ".join("dv" if code >> bit & 1 else "0" for bit in range(3))
    return f"""
* {cell} AT CODE {code}
Xbias_{tag} ibias_{tag} idac_{tag} vbd_{tag} ib1_{tag} ib2_{tag} avdd 0 bias
Xdut_{tag} inp_{tag} inn_{tag} outp_{tag} outn_{tag} {SELQ} {SELQB} {trim} vcm vbd_{tag} {OP_AMP_BIAS_PIN[cell]}_{tag} avdd 0 {cell}
Rspare_{tag} {'ib2' if cell == 'integrator1' else 'ib1'}_{tag} avdd 100k
Eerror_{tag} error_{tag} 0 outp_{tag} outn_{tag} 1000
Rservo_{tag} error_{tag} servo_{tag} 1g
Cservo_{tag} servo_{tag} 0 1.6
Bsrcp_{tag} srcp_{tag} 0 V=0.6+0.5*V(servo_{tag})
Bsrcn_{tag} srcn_{tag} 0 V=0.6-0.5*V(servo_{tag})
Vacp_{tag} acp_{tag} srcp_{tag} DC 0 AC 0.5
Vacn_{tag} acn_{tag} srcn_{tag} DC 0 AC 0.5 180
Rsrcp_{tag} acp_{tag} inp_{tag} 50
Rsrcn_{tag} acn_{tag} inn_{tag} 50
"""


def measure_deck(env, copies, temp=None):
    """Deck measuring RC of each (cell, code) in copies, at temp or the corner's own temperature."""
    body = [f"* integrator RC at {FREQUENCY:g} Hz", deck.header_text(env, temp),
            f".include {deck.SPICE / 'integrator2.sp'}", f".include {deck.SPICE / 'bias.sp'}",
            "Vavdd avdd 0 {vdd}", "Vdvdd dv 0 {dvdd}", "Vvcm vcm_src 0 0.6", "Rvcm vcm_src vcm 50",
            deck.bias_sources([f"_{_tag(cell, code)}" for cell, code in copies])]
    tags = [_tag(cell, code) for cell, code in copies]
    body += [_copy(cell, tag, code) for (cell, code), tag in zip(copies, tags)]
    control = ["set num_threads=1", "op"]
    for tag in tags:
        control.append(f"let ocm_{tag} = (v(outp_{tag})+v(outn_{tag}))/2")
        control.append(f"let odiff_{tag} = v(outp_{tag})-v(outn_{tag})")
        control.append(f"echo op_{tag} = \"$&ocm_{tag}\" \"$&odiff_{tag}\"")
    control.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for tag in tags:
        control.append(f"let hr_{tag} = real(v(outp_{tag})-v(outn_{tag}))")
        control.append(f"let hi_{tag} = imag(v(outp_{tag})-v(outn_{tag}))")
        control.append(f"echo ac_{tag} = \"$&hr_{tag}\" \"$&hi_{tag}\"")
    return "\n".join(body) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


_OP = re.compile(r"^op_(\d)_(\d) = (\S+) (\S+)\s*$")
_AC = re.compile(r"^ac_(\d)_(\d) = (\S+) (\S+)\s*$")


def parse(text, copies):
    """RC in seconds for each (cell, code), after checking every operating point."""
    points = {}
    responses = {}
    for line in text.splitlines():
        for pattern, store in ((_OP, points), (_AC, responses)):
            match = pattern.match(line.strip())
            if match:
                try:
                    store[match.group(1, 2)] = (float(match.group(3)), float(match.group(4)))
                except ValueError as error:
                    raise deck.SimulationError(f"unreadable line {line.strip()!r}") from error

    result = {}
    for cell, code in copies:
        key = (cell[-1], str(code))
        if key not in points or key not in responses:
            raise deck.SimulationError(f"{cell} code {code}: no operating point or response in the log")
        common, differential = points[key]
        if abs(common - deck.VCM) > COMMON_WINDOW_V or abs(differential) > 2 * WINDOW_V:
            raise deck.SimulationError(
                f"{cell} code {code}: outputs at {common:.3f} V common, {differential * 1e3:.1f} mV differential")
        imaginary = responses[key][1]
        if not imaginary > 0:
            raise deck.SimulationError(f"{cell} code {code}: response {responses[key]} is not an inverting integrator")
        result[(cell, code)] = 1.0 / (2 * np.pi * FREQUENCY * imaginary)
    return result


def measure(env, copies, name, temp=None):
    path = Path(env["dir"]) / f"{name}.sp"
    path.write_text(measure_deck(env, copies, temp))
    text = deck.run_ngspice(path, path.with_suffix(".log"))
    return parse(text, copies)


# REPLICA OSCILLATOR
REPLICA_RATIO = 10                  # Rrep / Rin
FIXED_TO_UNIT = 0.83 / 0.058        # designed Cfix / Cunit of the cap_array
LOWER_THRESHOLD = 1 / 3             # of AVDD, the upper one at 1 - LOWER_THRESHOLD
SEARCH_CODES = (0, 7)
SEARCH_TEMP = 27

# The first integrator's RC by AC at 1 MHz is its Rin C1 times (1 + noise gain / loop gain),
# and the benches' 50 ohm source adds 0.6 %. The replica sees neither, so its Rin C1 is scaled
# by the ratio of the extracted integrator at tt (rc_trim, integrator1_rc_vs_rin_c1_pct = 2.82 %).
LOOP_FACTOR = 1.028


def period_factor(lower=LOWER_THRESHOLD):
    """Period over Rrep Crep for thresholds at lower and 1 - lower of the supply."""
    if not 0 < lower < 0.5:
        raise waveform.MeasureError(f"lower threshold {lower!r} is not between 0 and half the supply")
    return 2 * math.log((1 - lower) / lower)


def fit_line(periods, ratio=FIXED_TO_UNIT):
    """Slope a and offset b of T(k) = a (ratio + k) + b through the periods of two codes."""
    if len(periods) != 2:
        raise waveform.MeasureError(f"the fit takes the periods of two codes, not {len(periods)}")
    (low, low_period), (high, high_period) = sorted(periods.items())
    if not all(math.isfinite(value) and value > 0 for value in (low_period, high_period)):
        raise waveform.MeasureError(f"periods {low_period!r} and {high_period!r} are not positive")
    slope = (high_period - low_period) / (high - low)
    if not slope > 0:
        raise waveform.MeasureError(f"the period falls from code {low} to code {high}")
    return slope, low_period - slope * (ratio + low)


def rc_by_code(slope, ratio=FIXED_TO_UNIT, factor=None):
    """Rin C1 at every code from the slope of the replica's period."""
    factor = period_factor() if factor is None else factor
    if not (math.isfinite(slope) and slope > 0 and factor > 0):
        raise waveform.MeasureError(f"slope {slope!r} or factor {factor!r} is not positive")
    return {code: slope * (ratio + code) / (REPLICA_RATIO * factor) for code in CODES}


def integrator_rc(rc, factor=LOOP_FACTOR):
    """The first integrator's own RC at every code, from the replica's Rin C1."""
    if not (math.isfinite(factor) and factor > 0):
        raise waveform.MeasureError(f"loop factor {factor!r} is not positive")
    return {code: value * factor for code, value in rc.items()}


def choose_code(rc, nominal=NOMINAL_RC["integrator1"]):
    """The code whose RC lies nearest nominal; the lower code on a tie."""
    if not rc:
        raise waveform.MeasureError("no RC to choose from")
    if not all(math.isfinite(value) and value > 0 for value in rc.values()):
        raise waveform.MeasureError(f"RC values {list(rc.values())} are not all positive")
    return min(rc, key=lambda code: (abs(rc[code] / nominal - 1), code))


def replica_error_pct(estimate, measured):
    """|estimate / measured - 1| in percent."""
    if not all(math.isfinite(value) and value > 0 for value in (estimate, measured)):
        raise waveform.MeasureError(f"RC values {estimate!r} and {measured!r} are not positive")
    return 100 * abs(estimate / measured - 1)


def components_deck(env, code, temp=SEARCH_TEMP):
    """Rin alone at its DC drop and one C1 array at code, wired as in the first integrator."""
    # Sizes as in spice/integrator1.sp, which must change together with them
    body = [f"* Rin and C1 of the first integrator at code {code}", deck.header_text(env, temp),
            f".include {deck.SPICE / 'cap_array.sp'}",
            "Vdvdd dvdd 0 {dvdd}", trim_sources(code),
            f"Vrin rin_top 0 {RIN_DROP:g}",
            "XRin rin_top 0 0 rppd w=1u l=30.87u b=0",
            f"Vtop top 0 {deck.VCM:g}",
            f"Vvg vg 0 DC {RIN_DROP:g} AC 1",
            "XC1 top vg trim0 trim1 trim2 0 cap_array wf=22.26u wu=11.745u"]
    control = ["set num_threads=1", "op", f"let rin = {RIN_DROP:g} / -i(vrin)", 'echo "rin_ohm = $&rin"',
               f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let c1 = imag(i(vtop)) / (2 * pi * {FREQUENCY:g})",
               'echo "c1_farad = $&c1"']
    return "\n".join(body) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


_COMPONENT = re.compile(r"^(rin_ohm|c1_farad) = (\S+)\s*$")


def parse_components(text):
    """Rin in ohm and C1 in farad from the log of components_deck."""
    found = {}
    for line in text.splitlines():
        match = _COMPONENT.match(line.strip())
        if match:
            if match.group(1) in found:
                raise deck.SimulationError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise deck.SimulationError(f"unreadable line {line.strip()!r}") from error
    values = [found.get(name) for name in ("rin_ohm", "c1_farad")]
    if not all(value is not None and math.isfinite(value) and value > 0 for value in values):
        raise deck.SimulationError(f"Rin and C1 not both found and positive: {found}")
    return tuple(values)


def components(env, code, temp=SEARCH_TEMP):
    path = Path(env["dir"]) / "rin_c1.sp"
    path.write_text(components_deck(env, code, temp))
    return parse_components(deck.run_ngspice(path, path.with_suffix(".log")))


def counted_period(rcout_rising, clock_rising, cycles):
    """Window of cycles clock periods over the number of RCOUT rising edges inside it.

    The window opens at the first clock edge given, as a user's counter would.
    """
    rcout_rising = np.asarray(rcout_rising, dtype=float)
    clock_rising = np.asarray(clock_rising, dtype=float)
    if rcout_rising.ndim != 1 or clock_rising.ndim != 1:
        raise waveform.MeasureError("edge times must be sequences")
    if not (np.all(np.isfinite(rcout_rising)) and np.all(np.isfinite(clock_rising))):
        raise waveform.MeasureError("edge times hold NaN or infinity")
    if cycles < 1 or clock_rising.size <= cycles:
        raise waveform.MeasureError(f"{clock_rising.size} clock edges, a window of {cycles} cycles needs more")
    start, stop = clock_rising[0], clock_rising[cycles]
    inside = rcout_rising[(rcout_rising >= start) & (rcout_rising < stop)]
    if inside.size < 2:
        raise waveform.MeasureError(f"{inside.size} RCOUT edges inside the window")

    # A stopped or stuttering RCOUT would still give a count
    spacing = np.diff(inside).mean()
    gaps = np.concatenate(([inside[0] - start], np.diff(inside), [stop - inside[-1]]))
    if gaps.max() > 1.5 * spacing:
        raise waveform.MeasureError(f"RCOUT leaves a gap of {gaps.max():.3g} s against {spacing:.3g} s spacing")
    return (stop - start) / inside.size, inside.size


def trim_sources(code, supply="dvdd"):
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {{{supply if code >> bit & 1 else 0}}}" for bit in range(3))


# Transients of the replica now and then stopped with "timestep too small" on the enable nets
# while a logic input crossed its threshold slowly. 100 Gohm from every node to ground cured
# every case met and moves the period by less than 1e-6.
RSHUNT = ".options rshunt=1e11"


def replica_deck(env, codes=SEARCH_CODES, temp=SEARCH_TEMP, name="replica", probes=()):
    """One replica on the corner's process and supply, one period at each code.

    RCEN is a static level here and is tied to its supply like the trim pins. Driven through a
    resistor, with or without a capacitor, it stopped some runs with "timestep too small".

    Each run starts at the lower threshold with the latch charging, and the period is taken
    between the first two falling edges of RCOUT, after the comparator has met a real ramp.
    """
    vdd = env["vdd"]
    saved = " ".join(["v(rcout)", *probes])
    body = [f"* replica oscillator at codes {', '.join(map(str, codes))}",
            deck.header_text(env, temp),
            f".include {deck.SPICE / 'rc_oscillator.sp'}",
            "Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {dvdd}",
            "Vrcen rcen 0 {dvdd}",
            trim_sources(codes[0]),
            "Xosc rcen rcout trim0 trim1 trim2 avdd 0 dvdd 0 rc_oscillator",
            "Cload rcout 0 1p",
            f".ic v(xosc.ramp)={vdd * LOWER_THRESHOLD:.6g} v(xosc.q)={vdd:.6g}",
            RSHUNT]
    control = ["set num_threads=1", f"save {saved}"]
    for code in codes:
        for bit in range(3):
            control.append(f"alter vtrim{bit} dc={env['dvdd'] if code >> bit & 1 else 0:g}")
        control.append(f"tran 0.2n {_stop_time(code):.4g} 0 1n")
        control.append(f"write {name}_{code}.raw {saved}")
    return "\n".join(body) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def _stop_time(code):
    # A period and a half at the slow corner, where Rrep Crep runs about 20 % long
    nominal = period_factor() * REPLICA_RATIO * NOMINAL_RC["integrator1"] * (FIXED_TO_UNIT + code) / (FIXED_TO_UNIT + 3)
    return 2.5 * nominal


@dataclasses.dataclass
class Search:
    code: int
    periods: dict
    slope: float
    offset: float
    rc: dict              # Rin C1 by code
    integrator: dict      # the first integrator's own RC by code
    cpu_s: float


def search(env):
    """Trim code for both arrays, from the replica oscillator at 27 C on the corner's process and supply."""
    path = Path(env["dir"]) / "trim_search.sp"
    path.write_text(replica_deck(env))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck.run_ngspice(path, path.with_suffix(".log"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    periods = {}
    for code in SEARCH_CODES:
        waves = rawfile.read_raw(path.parent / f"replica_{code}.raw")
        periods[code] = waveform.period(waves["time"], waves["v(rcout)"], env["dvdd"] / 2)
    slope, offset = fit_line(periods)
    rc = rc_by_code(slope)
    integrator = integrator_rc(rc)
    return Search(choose_code(integrator), periods, slope, offset, rc, integrator, cpu)


def headroom(env, code=3):
    """Period and lowest Vds of the first-stage tails over one period, at the run's temperature."""
    path = Path(env["dir"]) / "replica_headroom.sp"
    probes = ("v(xosc.source_ramp)", "v(xosc.source_ref)")
    path.write_text(replica_deck(env, (code,), env["temp"], "headroom", probes))
    deck.run_ngspice(path, path.with_suffix(".log"))
    waves = rawfile.read_raw(path.parent / f"headroom_{code}.raw")
    time = waves["time"]
    edges = waveform.crossings(time, waves["v(rcout)"], env["dvdd"] / 2, "falling")
    period = waveform.period(time, waves["v(rcout)"], env["dvdd"] / 2)
    inside = (time >= edges[0]) & (time <= edges[1])
    return period, min(float(np.min(waves[probe][inside])) for probe in probes)


def idle_deck(env, stop=IDLE_STOP):
    """The replica alone at the run's corner with RCEN held low, after a supply ramp."""
    return "\n".join([
        "* replica oscillator held off", deck.header_text(env),
        f".include {deck.SPICE / 'rc_oscillator.sp'}",
        f"Vavdd avdd 0 PWL(0 0 {IDLE_RAMP:g} {{vdd}})", f"Vdvdd dvdd 0 PWL(0 0 {IDLE_RAMP:g} {{dvdd}})",
        "Vrcen rcen 0 0", trim_sources(3),
        "Xosc rcen rcout trim0 trim1 trim2 avdd 0 dvdd 0 rc_oscillator", "Cload rcout 0 1p",
        ".control", "set num_threads=1", "save v(rcout) i(vavdd) i(vdvdd)",
        f"tran 0.2n {stop:g} 0 1n", "write replica_idle.raw", ".endc", ".end", ""])


def idle_current(env):
    """Supply current of the replica with RCEN low, averaged over the second half of a transient."""
    path = Path(env["dir"]) / "replica_idle.sp"
    path.write_text(idle_deck(env))
    deck.run_ngspice(path, path.with_suffix(".log"))
    waves = rawfile.read_raw(path.parent / "replica_idle.raw")
    current = -(waves["i(vavdd)"] + waves["i(vdvdd)"])
    return waveform.average(waves["time"], current, IDLE_STOP / 2, IDLE_STOP)
