"""Contributor figures of the noise bench, read from the run's integrated-noise plot."""

import os
import sys
from pathlib import Path

from imprill import noise


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    extra = noise.extracted_groups((folder / "cells.spice").read_text())
    total, groups = noise.contributors(noise.read_integrated(folder / "noise_totals.raw"), extra)
    for group, value in groups.items():
        print(f"{group}_uvrms = {value * 1e6:.4f}")
    print(f"total_check_uvrms = {total * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, noise.NoiseError) as error:
        print(f"noise contributors: {error}", file=sys.stderr)
        sys.exit(1)
