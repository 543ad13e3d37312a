"""Second-integrator op-amp loops at trim codes 0 and 7, loaded as by the quantizer."""

import sys

from imprill import deck, opamp_loop


def main():
    env = deck.environment()
    opamp_loop.run_stage(env, "integrator2", {"tail": "tail_vds_margin"})


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, opamp_loop.LoopError, ValueError) as error:
        print(f"int2_loop: {error}", file=sys.stderr)
        sys.exit(1)
