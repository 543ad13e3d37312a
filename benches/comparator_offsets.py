"""Clocked thresholds of the seven comparators, read from the offset bench's search."""

import os
import sys
from pathlib import Path

import numpy as np

from imprill import blocks, mismatch, rawfile


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = rawfile.read_raw(folder / "comparator_offset.raw")
    if "v(span_v)" not in waves:
        raise mismatch.MismatchError("record lacks span_v")
    offsets = blocks.clocked_offsets(waves)
    _, worst = mismatch.worst_magnitude(offsets)
    for k, offset in enumerate(offsets):
        print(f"offset_{k}_mv = {offset * 1e3:.3f}")
    print(f"ladder_span_mv = {np.mean(waves['v(span_v)']) * 1e3:.3f}")
    print(f"offset_mv = {abs(worst) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, rawfile.RawFileError, mismatch.MismatchError) as error:
        print(f"comparator offsets: {error}", file=sys.stderr)
        sys.exit(1)
