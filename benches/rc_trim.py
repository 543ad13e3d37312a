"""Integrator RC error at the run's temperature, with the trim code chosen at 27 C."""

import sys

from imprill import deck, trim


def main():
    env = deck.environment()
    codes = trim.search(env)
    chosen = [(cell, code) for cell, code in codes.items()]
    measured = trim.measure(env, chosen, "rc_at_temperature")

    errors = {}
    for (cell, code), rc in measured.items():
        errors[cell] = 100 * (rc / trim.NOMINAL_RC[cell] - 1)
        print(f"{cell}_code = {code}")
        print(f"{cell}_rc_ns = {rc * 1e9:.5g}")
        print(f"{cell}_error_pct = {errors[cell]:.4g}")
    print(f"rc_error_pct = {max(abs(error) for error in errors.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, ValueError) as error:
        print(f"rc_trim: {error}", file=sys.stderr)
        sys.exit(1)
