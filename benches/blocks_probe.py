"""Block figures of the real-number model at one corner and sample, printed for a check by hand."""

import sys

from imprill import blocks, deck, mismatch, rawfile


def main():
    figures = blocks.measure_all(deck.environment())
    for k, current in enumerate(figures["dac1_unit_currents"]):
        print(f"dac1_{k}_ua = {current * 1e6:.4f}")
    for k, offset in enumerate(figures["comparator_offsets"]):
        print(f"offset_{k}_mv = {offset * 1e3:.3f}")
    print(f"comparator_noise_uvrms = {figures['comparator_noise'] * 1e6:.2f}")
    print(f"input_noise_uvrms = {figures['input_noise'] * 1e6:.3f}")
    for stage in ("integrator1", "integrator2"):
        op_amp = figures[stage]
        print(f"{stage}_dc_gain = {op_amp['dc_gain']:.1f}")
        print(f"{stage}_ugb_mhz = {op_amp['ugb_hz'] / 1e6:.2f}")
        print(f"{stage}_beta = {op_amp['beta']:.4f}")
    print(f"oa2_swing_v = {figures['oa2_swing']:.4f}")
    for name, seconds in figures["cpu_s"].items():
        print(f"{name}_cpu_s = {seconds:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, deck.SimulationError, mismatch.MismatchError, rawfile.RawFileError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
