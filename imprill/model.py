"""Parameters, stimulus and runs of the real-number model, and the plain loops it is checked against."""

import dataclasses
import math
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from imprill import deck

BINARY = deck.ROOT / "build" / "model" / "model_run"
IDEAL_B = (11 / 24, 18 / 24, -5 / 24)
IDEAL_E = (37 / 24, -5 / 24)
THRESHOLDS = np.arange(7) * 2.0 - 6.0
OVERSAMPLING = 16


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Parameters:
    b: tuple = IDEAL_B
    e: tuple = IDEAL_E
    p1: float = 1.0
    p2: float = 1.0
    input_gain: float = 1.0
    swing: float = 1e9
    unit_error: tuple = (0.0,) * 7
    offset: tuple = (0.0,) * 7
    comparator_sigma: float = 0.0
    input_sigma: float = 0.0
    seed: int = 1

    def plusargs(self):
        values = {"b1": self.b[0], "b2": self.b[1], "b3": self.b[2], "e1": self.e[0], "e2": self.e[1],
                  "p1": self.p1, "p2": self.p2, "input_gain": self.input_gain, "swing": self.swing,
                  "comparator_sigma": self.comparator_sigma, "input_sigma": self.input_sigma}
        values.update({f"unit_error{k}": value for k, value in enumerate(self.unit_error)})
        values.update({f"offset{k}": value for k, value in enumerate(self.offset)})
        for name, value in values.items():
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is not finite")
        return [f"+{name}={value:.17g}" for name, value in values.items()] + [f"+seed={int(self.seed)}"]

    def without(self, *sources):
        """A copy with the named error sources removed."""
        changes = {}
        for source in sources:
            if source == "loop_shape":
                changes.update(b=IDEAL_B, e=IDEAL_E, input_gain=1.0)
            elif source == "op_amp_gain":
                changes.update(p1=1.0, p2=1.0)
            elif source == "clipping":
                changes.update(swing=1e9)
            elif source == "dac_mismatch":
                changes.update(unit_error=(0.0,) * 7)
            elif source == "comparator_offset":
                changes.update(offset=(0.0,) * 7)
            elif source == "comparator_noise":
                changes.update(comparator_sigma=0.0)
            elif source == "thermal_noise":
                changes.update(input_sigma=0.0)
            else:
                raise ModelError(f"unknown error source {source}")
        return dataclasses.replace(self, **changes)


ERROR_SOURCES = ("loop_shape", "op_amp_gain", "clipping", "dac_mismatch", "comparator_offset",
                 "comparator_noise", "thermal_noise")


def write_parameters(parameters, path):
    Path(path).write_text("\n".join(parameters.plusargs()) + "\n")


def read_parameters(path):
    """Parameters from a file of +name=value lines, as write_parameters makes them."""
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        if not line.startswith("+") or "=" not in line:
            raise ModelError(f"unreadable parameter line {line!r}")
        name, text = line[1:].split("=", 1)
        try:
            values[name] = float(text)
        except ValueError as error:
            raise ModelError(f"parameter {name} has no number: {text!r}") from error
    needed = [argument[1:].split("=", 1)[0] for argument in Parameters().plusargs()]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ModelError("parameter file lacks " + ", ".join(missing))
    return Parameters(b=(values["b1"], values["b2"], values["b3"]), e=(values["e1"], values["e2"]),
                      p1=values["p1"], p2=values["p2"], input_gain=values["input_gain"], swing=values["swing"],
                      unit_error=tuple(values[f"unit_error{k}"] for k in range(7)),
                      offset=tuple(values[f"offset{k}"] for k in range(7)),
                      comparator_sigma=values["comparator_sigma"], input_sigma=values["input_sigma"],
                      seed=int(values["seed"]))


# STIMULUS
def sine_windows(amplitude, cycles_per_record, record, cycles, phase=0.0):
    """Mean of amplitude cos(2 pi f t + phase) over each DAC window [(n + 0.5) T, (n + 1.5) T].

    f is cycles_per_record / record in units of the clock, and t = 0 is the model's first
    falling edge less half a period, which is the transistor bench's time origin.
    """
    omega = 2 * math.pi * cycles_per_record / record
    n = np.arange(cycles)
    return amplitude * np.sinc(cycles_per_record / record) * np.cos(omega * (n + 1.0) + phase)


# MODEL RUN
def run(parameters, stimulus, dwa=True, reset_cycles=3, binary=BINARY, folder=None):
    """Quantizer decisions (count of ones, 0 .. 7) after each window of the stimulus."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"{binary} is missing: run make model first")
    stimulus = np.asarray(stimulus, dtype=float)
    if stimulus.ndim != 1 or stimulus.size == 0 or not np.all(np.isfinite(stimulus)):
        raise ModelError("stimulus must be a non-empty finite sequence")
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        source = Path(scratch) / "stimulus.txt"
        result = Path(scratch) / "decisions.txt"
        np.savetxt(source, stimulus, fmt="%.17g")
        command = [str(binary), f"+input={source}", f"+output={result}", f"+reset_cycles={reset_cycles}",
                   f"+dwa={1 if dwa else 0}", *parameters.plusargs()]
        finished = subprocess.run(command, capture_output=True, text=True)
        if finished.returncode != 0 or "model_run:" not in finished.stdout:
            raise ModelError(f"model run failed: {finished.stdout[-400:]} {finished.stderr[-400:]}")
        rows = [line.split() for line in result.read_text().splitlines()]
    if len(rows) != stimulus.size or any(len(row) != 3 for row in rows):
        raise ModelError(f"model wrote {len(rows)} decisions for {stimulus.size} windows")
    counts = np.array([int(row[1]) for row in rows])
    if np.any((counts < 0) | (counts > 7)):
        raise ModelError("a decision lies outside 0 .. 7")
    return counts


# PLAIN LOOPS
def _past(values, n, k):
    return values[n - k] if n - k >= 0 else 0.0


def plain_loop(parameters, stimulus):
    """The same sampled loop in direct form, with every error source off but the fitted coefficients.

    y1 (1 - p1 z^-1)(1 - p2 z^-1) = (b1 z^-1 + b2 z^-2 + b3 z^-3) w, with w = g u - v
    y2 (1 - p2 z^-1) = (e1 z^-1 + e2 z^-2) v, and y = y1 - y2
    """
    b1, b2, b3 = parameters.b
    e1, e2 = parameters.e
    p1, p2, gain = parameters.p1, parameters.p2, parameters.input_gain
    size = len(stimulus)
    level = np.zeros(size + 1)
    drive = np.zeros(size + 1)
    first = np.zeros(size + 2)
    second = np.zeros(size + 2)
    counts = np.zeros(size, dtype=int)
    count = 0
    for n in range(size):
        level[n] = 2 * count - 7
        drive[n] = gain * stimulus[n] - level[n]
        first[n + 1] = ((p1 + p2) * first[n] - p1 * p2 * _past(first, n, 1)
                        + b1 * drive[n] + b2 * _past(drive, n, 1) + b3 * _past(drive, n, 2))
        second[n + 1] = p2 * second[n] + e1 * level[n] + e2 * _past(level, n, 1)
        y = first[n + 1] - second[n + 1]
        count = int(np.count_nonzero(y > THRESHOLDS))
        counts[n] = count
    return counts


def ideal_loop(stimulus):
    """Textbook loop: NTF (1 - z^-1)^2, feedback 2 z^-1 - z^-2, input through the first path's numerator."""
    b1, b2, b3 = IDEAL_B
    size = len(stimulus)
    y = np.zeros(size + 2)
    v = np.zeros(size + 1)
    u = np.asarray(stimulus, dtype=float)
    counts = np.zeros(size, dtype=int)
    count = 0
    for n in range(size):
        v[n] = 2 * count - 7
        y[n + 1] = (2 * y[n] - _past(y, n, 1) + b1 * u[n] + b2 * _past(u, n, 1) + b3 * _past(u, n, 2)
                    - 2 * v[n] + _past(v, n, 1))
        count = int(np.count_nonzero(y[n + 1] > THRESHOLDS))
        counts[n] = count
    return counts


def levels(counts):
    return 2 * np.asarray(counts) - 7


# OVERLOAD
def overload_level(levels_dbfs, sndr_db, reference_db, drop=3.0):
    """Highest level of a rising sweep up to which the SNDR stays within drop dB of the reference.

    The sweep stops at its first level whose SNDR has fallen further, so a level that
    recovers after an overload does not count.
    """
    levels_dbfs = np.asarray(levels_dbfs, dtype=float)
    sndr_db = np.asarray(sndr_db, dtype=float)
    if levels_dbfs.ndim != 1 or levels_dbfs.size == 0 or levels_dbfs.shape != sndr_db.shape:
        raise ModelError("overload sweep needs one SNDR for each level")
    if not (np.all(np.isfinite(levels_dbfs)) and np.all(np.isfinite(sndr_db)) and math.isfinite(reference_db)):
        raise ModelError("overload sweep holds NaN or infinity")
    if np.any(np.diff(levels_dbfs) <= 0):
        raise ModelError("overload sweep levels must rise")
    highest = None
    for level, sndr in zip(levels_dbfs, sndr_db):
        if sndr < reference_db - drop:
            break
        highest = float(level)
    if highest is None:
        raise ModelError(f"SNDR at {levels_dbfs[0]:g} dBFS is already {reference_db - sndr_db[0]:.3g} dB down")
    return highest
