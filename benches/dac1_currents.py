"""DAC unit currents, their errors and the sources' saturation margins, from the matching bench's operating points."""

import os
import sys
from pathlib import Path

import numpy as np

from imprill import blocks, deck, mismatch, rawfile


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = rawfile.read_raw(folder / "dac1_match.raw")
    missing = [name for name in ("out_p", "out_n", "vg_cm", "vg_diff", "vg2_cm") if name not in waves]
    if missing:
        raise mismatch.MismatchError("operating points lack " + ", ".join(missing))

    # OUTPUT WINDOW
    out_p, out_n = waves["out_p"], waves["out_n"]
    print(f"out_cm_mv = {np.max(np.abs(out_p + out_n)) / 2 * 1e3:.3f}")
    print(f"out_diff_mv = {np.max(np.abs(out_p - out_n)) * 1e3:.3f}")
    print(f"vg_cm_mv = {np.mean(waves['vg_cm']) * 1e3:.2f}")
    print(f"vg_diff_uv = {np.max(np.abs(waves['vg_diff'])) * 1e6:.2f}")

    # UNIT CURRENTS
    currents = blocks.dac1_currents(waves)
    for k, current in enumerate(currents):
        print(f"dac1_{k}_ua = {current * 1e6:.4f}")
    print(f"dac1_total_ua = {currents.sum() * 1e6:.3f}")
    _, worst = mismatch.worst_relative_error(currents)
    print(f"dac1_error_pct = {abs(worst) * 100:.4f}")

    # DAC2 AGAINST DAC1
    # dac2_ratio_error_pct is a magnitude, and dac2_ratio carries the sign
    dac2 = blocks.dac2_currents(waves)
    print(f"dac2_unit_ua = {dac2.mean() * 1e6:.4f}")
    _, worst2 = mismatch.worst_relative_error(dac2)
    print(f"dac2_error_pct = {abs(worst2) * 100:.4f}")
    error = blocks.dac2_ratio_error(currents, dac2)
    print(f"dac2_ratio = {dac2.mean() / currents.mean():.5f}")
    print(f"dac2_ratio_error_pct = {abs(error) * 100:.3f}")

    # SATURATION
    print(f"vg2_cm_mv = {np.mean(waves['vg2_cm']) * 1e3:.2f}")
    print(f"dac1_half_margin_mv = {blocks.saturation_margin(waves, blocks.HALVES) * 1e3:.2f}")
    print(f"reference_margin_mv = {blocks.saturation_margin(waves, blocks.REFERENCES) * 1e3:.2f}")
    margin = blocks.saturation_margin(waves, blocks.HALVES + blocks.REFERENCES)
    print(f"vds_margin_mv = {margin * 1e3:.2f}")
    print(f"dac2_vds_margin_mv = {blocks.saturation_margin(waves, blocks.DAC2_SOURCES) * 1e3:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (OSError, rawfile.RawFileError, mismatch.MismatchError, deck.SimulationError) as error:
        print(f"dac1 currents: {error}", file=sys.stderr)
        sys.exit(1)
