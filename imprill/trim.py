"""Integrator RC measurement and the trim-code search."""

import re
from pathlib import Path

import numpy as np

from imprill import deck

NOMINAL_RC = {"integrator1": 8e3 * 3.6e-12, "integrator2": 11.86e3 * 1.5e-12}
OP_AMP_BIAS_PIN = {"integrator1": "ib1", "integrator2": "ib2"}
FREQUENCY = 1e6
CODES = range(8)
WINDOW_V = 0.020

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
        if abs(common - deck.VCM) > WINDOW_V or abs(differential) > 2 * WINDOW_V:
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


def choose_codes(rc_by_copy):
    """For each integrator, the code whose RC lies nearest its nominal."""
    codes = {}
    for cell, nominal in NOMINAL_RC.items():
        candidates = {code: rc for (name, code), rc in rc_by_copy.items() if name == cell}
        if not candidates:
            raise deck.SimulationError(f"no RC measured for {cell}")
        codes[cell] = min(candidates, key=lambda code: (abs(candidates[code] / nominal - 1), code))
    return codes


def search(env):
    """Trim codes chosen from RC measured at 27 C on the corner's process."""
    copies = [(cell, code) for cell in NOMINAL_RC for code in CODES]
    return choose_codes(measure(env, copies, "trim_search", temp=27))
