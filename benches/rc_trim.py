"""Integrator RC error at the run's temperature, with the code chosen from the replica oscillator at 27 C."""

import sys

from imprill import deck, measure, rawfile, trim


def main():
    env = deck.environment()
    found = trim.search(env)
    chosen = [(cell, found.code) for cell in trim.NOMINAL_RC]
    measured = trim.measure(env, chosen, "rc_at_temperature")

    errors = {}
    for (cell, code), rc in measured.items():
        errors[cell] = 100 * (rc / trim.NOMINAL_RC[cell] - 1)
        print(f"{cell}_code = {code}")
        print(f"{cell}_rc_ns = {rc * 1e9:.5g}")
        print(f"{cell}_error_pct = {errors[cell]:.4g}")
    print(f"rc_error_pct = {max(abs(error) for error in errors.values()):.4g}")

    # REPLICA AGAINST THE FIRST INTEGRATOR AT 27 C
    if env["temp"] == trim.SEARCH_TEMP:
        own = measured[("integrator1", found.code)]
    else:
        own = trim.measure(env, chosen[:1], "rc_at_27", temp=trim.SEARCH_TEMP)[("integrator1", found.code)]
    for code, period in sorted(found.periods.items()):
        print(f"replica_period_code{code}_ns = {period * 1e9:.6g}")
    print(f"replica_slope_ns = {found.slope * 1e9:.6g}")
    print(f"replica_rin_c1_ns = {found.rc[found.code] * 1e9:.6g}")
    print(f"replica_rc_ns = {found.integrator[found.code] * 1e9:.6g}")
    print(f"integrator1_rc_27c_ns = {own * 1e9:.6g}")
    print(f"replica_error_pct = {trim.replica_error_pct(found.integrator[found.code], own):.4g}")

    # Rin C1 of the components, against the replica and against the AC figure, which also
    # holds the 50 ohm source and the integrator's own loop. Printed for information.
    resistance, capacitance = trim.components(env, found.code)
    product = resistance * capacitance
    print(f"integrator1_rin_c1_ns = {product * 1e9:.6g}")
    print(f"replica_vs_rin_c1_pct = {100 * (found.rc[found.code] / product - 1):.4g}")
    print(f"integrator1_rc_vs_rin_c1_pct = {100 * (own / product - 1):.4g}")
    print(f"search_cpu_s = {found.cpu_s:.3g}")

    # The comparator must reach both thresholds at the run's own temperature
    period, tail = trim.headroom(env)
    print(f"replica_period_code3_ns = {period * 1e9:.6g}")
    print(f"replica_tail_vds_min_mv = {tail * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, measure.MeasureError, rawfile.RawFileError, ValueError) as error:
        print(f"rc_trim: {error}", file=sys.stderr)
        sys.exit(1)
