"""First-integrator op-amp loops at trim codes 0 and 7, integrator2 as its load."""

import sys

from imprill import deck, opamp_loop


def main():
    env = deck.environment()
    opamp_loop.run_stage(env, "integrator1", {"sink": "sink_margin", "cascode": "cascode_margin"})


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, opamp_loop.LoopError, ValueError) as error:
        print(f"int1_loop: {error}", file=sys.stderr)
        sys.exit(1)
