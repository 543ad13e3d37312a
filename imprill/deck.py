"""Pieces of the modulator's testbench decks: header, sources and runner."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

PERIOD = 12.5e-9          # 80 MHz
VCM = 0.6
VREFP = 0.74             # 70 mV quantizer step
VREFN = 0.46
FULL_SCALE_V = 0.8        # peak differential
IBIAS = 20e-6
IDAC = 16 * 14.3e-6


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner that signoff gives a command bench, read from its variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "dvdd": float(os.environ.get("SIGNOFF_DVDD") or os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def header_text(env, temp=None):
    """The corner's header, with its temperature replaced when temp is given."""
    lines = env["header"].read_text().splitlines()
    if temp is not None:
        replaced = [line for line in lines if line.lower().startswith(".temp")]
        if len(replaced) != 1:
            raise SimulationError("header has no single .temp line")
        lines = [f".temp {temp:g}" if line.lower().startswith(".temp") else line for line in lines]
    return "\n".join(lines) + f"\n.include {env['netlist']}\n"


def bias_sources(tags=("",)):
    """IBIAS and IDAC as fixed voltages across kit rppd resistors, so both follow 1/R.

    One pair of resistors is sensed, and each tag gets its own pair of mirrored currents
    into nodes ibias<tag> and idac<tag>.
    """
    text = """
* BIAS CURRENTS
Vibias_set ibias_top 0 0.4
Vibias_sense ibias_top ibias_r 0
XRibias ibias_r 0 0 rppd w=1u l=77.25u b=0
Vidac_set idac_top 0 0.4
Vidac_sense idac_top idac_r 0
XRidac idac_r 0 0 rppd w=1u l=6.756u b=0
"""
    for tag in tags:
        text += f"""Fibias{tag} 0 ibias{tag} Vibias_sense 1
Ribias_out{tag} ibias{tag} 0 100meg
Fidac{tag} 0 idac{tag} Vidac_sense 1
Ridac_out{tag} idac{tag} 0 100meg
"""
    return text


def run_ngspice(deck_path, log_path):
    """Run one ngspice batch job beside its deck; any error line or non-zero exit fails it."""
    command = ["ngspice", "-b", str(deck_path)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=deck_path.parent, stdout=log, stderr=subprocess.STDOUT)
    return _checked_log(deck_path, log_path, result.returncode)


def start_ngspice(deck_path, log_path):
    """Start one ngspice batch job in the background; finish_ngspice collects it."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log,
                                   stderr=subprocess.STDOUT)
    return process, Path(deck_path), Path(log_path)


def finish_ngspice(job):
    """Wait for a job of start_ngspice, check its log as run_ngspice does, and give (log, CPU seconds)."""
    process, deck_path, log_path = job
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return _checked_log(deck_path, log_path, process.returncode), usage.ru_utime + usage.ru_stime


def _checked_log(deck_path, log_path, returncode):
    text = Path(log_path).read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {returncode}"
        raise SimulationError(f"ngspice failed on {deck_path.name}: {detail} (log {log_path})")
    return text
