"""Second-integrator op-amp loops at trim codes 0 and 7, loaded as by the quantizer.

Each code runs a deck of its own. The common-mode loop is opened in a private copy of the netlist
that signoff gives (extracted or schematic), where the CMFB pair's gates move to a node of their
own, and the loop gain comes from a voltage and a current injection between that node and the
sense node.
"""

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
