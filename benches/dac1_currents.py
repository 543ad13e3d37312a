"""DAC1 unit currents and their worst error, read from the matching bench's operating points."""

import os
import sys
from pathlib import Path

import numpy as np

from imprill import mismatch, rawfile

CELLS = 7

# Mismatch in OA1's common-mode loop moved its output common mode by up to 17 mV in the
# 5-sample runs, so each output is held to VCM +/- 50 mV here rather than the 20 mV of the
# nominal benches. A servo at its limit or a saturated op-amp lies far outside either window.
WINDOW_V = 0.050


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = rawfile.read_raw(folder / "dac1_match.raw")
    names = ("cell", "difference", "out_p", "out_n", "vg_cm", "vg_diff")
    missing = [name for name in names if name not in waves]
    if missing:
        raise mismatch.MismatchError("operating points lack " + ", ".join(missing))
    cells = np.rint(waves["cell"]).astype(int)
    if sorted(cells) != list(range(CELLS)):
        raise mismatch.MismatchError(f"selections {list(cells)} are not cells 0 to {CELLS - 1}")
    order = np.argsort(cells)

    # OUTPUT WINDOW
    out_p, out_n = waves["out_p"], waves["out_n"]
    print(f"out_cm_mv = {np.max(np.abs(out_p + out_n)) / 2 * 1e3:.3f}")
    print(f"out_diff_mv = {np.max(np.abs(out_p - out_n)) * 1e3:.3f}")
    print(f"vg_cm_mv = {np.mean(waves['vg_cm']) * 1e3:.2f}")
    print(f"vg_diff_uv = {np.max(np.abs(waves['vg_diff'])) * 1e6:.2f}")
    if max(np.max(np.abs(out_p)), np.max(np.abs(out_n))) > WINDOW_V:
        raise mismatch.MismatchError("an output lies outside VCM +/- 50 mV: no DAC1 figures")

    # UNIT CURRENTS
    currents = mismatch.unit_currents(waves["difference"][order])
    for k, current in enumerate(currents):
        print(f"dac1_{k}_ua = {current * 1e6:.4f}")
    print(f"dac1_total_ua = {currents.sum() * 1e6:.3f}")
    _, worst = mismatch.worst_relative_error(currents)
    print(f"dac1_error_pct = {abs(worst) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, rawfile.RawFileError, mismatch.MismatchError) as error:
        print(f"dac1 currents: {error}", file=sys.stderr)
        sys.exit(1)
