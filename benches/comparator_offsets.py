"""Offsets of the seven comparators, read from the offset bench's DC sweep."""

import os
import sys
from pathlib import Path

import numpy as np

from imprill import mismatch, rawfile

COMPARATORS = 7


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = rawfile.read_raw(folder / "comparator_offset.raw")
    missing = [name for name in ["input", "span"] + [f"gain_{k}" for k in range(COMPARATORS)]
               if name not in waves]
    if missing:
        raise mismatch.MismatchError("sweep lacks " + ", ".join(missing))

    # The thresholds come from the reference pins, so ladder mismatch counts as offset
    span = float(np.mean(waves["span"]))
    offsets = []
    for k in range(COMPARATORS):
        trip = mismatch.crossing(waves["input"], waves[f"gain_{k}"])
        offsets.append(trip - (k - 3) * span / 4)

    for k, offset in enumerate(offsets):
        print(f"offset_{k}_mv = {offset * 1e3:.3f}")
    _, worst = mismatch.worst_magnitude(offsets)
    print(f"ladder_span_mv = {span * 1e3:.3f}")
    print(f"offset_mv = {abs(worst) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, rawfile.RawFileError, mismatch.MismatchError) as error:
        print(f"comparator offsets: {error}", file=sys.stderr)
        sys.exit(1)
