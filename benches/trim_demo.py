"""The user's trim procedure on the transistor replica: RCOUT periods counted over a CLK window."""

import resource
import sys

from imprill import deck, measure, rawfile, trim

# One count of RCOUT is T^2 / window. 16384 cycles of 80 MHz (204.8 us) make that about 0.9 %
# of the slope between codes 0 and 7 at code 7 and 0.4 % at code 0 (T of 540 and 380 ns at tt).
WINDOW_CYCLES = 16384
ENABLE_AT = 20e-9
SETTLE = 2e-6


def demo_deck(env):
    period = deck.PERIOD
    stop = SETTLE + (WINDOW_CYCLES + 2) * period
    control = ["set num_threads=1", "save v(rcout) v(clk)"]
    for code in trim.SEARCH_CODES:
        for bit in range(3):
            control.append(f"alter vtrim{bit} dc={env['dvdd'] if code >> bit & 1 else 0:g}")
        control.append(f"tran 0.5n {stop:.6g} 0 1n")
        control.append(f"write demo_{code}.raw v(rcout) v(clk)")
    return f"""* trim procedure on the replica, RCOUT counted over {WINDOW_CYCLES} CLK cycles
{deck.header_text(env)}
.include {deck.SPICE / 'rc_oscillator.sp'}

* SUPPLIES
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}

* USER'S CLOCK AND PINS
Vclk clk_src 0 PULSE(0 {{dvdd}} {period / 2:g} 50p 50p {period / 2 - 50e-12:g} {period:g})
Rclk clk_src clk 50
* RCEN is driven like the trim pins, with a 100 ps edge and no source resistance. Through
* 1 kohm this node stopped the run with "timestep too small" 11 us in.
Vrcen rcen 0 PWL(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 100e-12:g} {{dvdd}})
{trim.trim_sources(trim.SEARCH_CODES[0])}

Xosc rcen rcout trim0 trim1 trim2 avdd 0 dvdd 0 rc_oscillator
Cload rcout 0 1p
{trim.RSHUNT}

* The 200 us count stopped near 10 us with "timestep too small" on the enable nets under gear
* integration, with RCEN driven through 1 kohm or directly. The trapezoidal rule ran the same
* deck through its first 14 us.
.options method=trap

.control
{chr(10).join(control)}
.endc
.end
"""


def main():
    env = deck.environment()
    path = env["dir"] / "trim_demo.sp"
    path.write_text(demo_deck(env))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck.run_ngspice(path, path.with_suffix(".log"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    periods = {}
    level = env["dvdd"] / 2
    for code in trim.SEARCH_CODES:
        waves = rawfile.read_raw(env["dir"] / f"demo_{code}.raw")
        clock = measure.crossings(waves["time"], waves["v(clk)"], level, "rising")
        rcout = measure.crossings(waves["time"], waves["v(rcout)"], level, "rising")
        periods[code], count = trim.counted_period(rcout, clock[clock >= SETTLE], WINDOW_CYCLES)
        print(f"count_code{code} = {count}")
        print(f"period_code{code}_ns = {periods[code] * 1e9:.6g}")

    slope, offset = trim.fit_line(periods)
    rc = trim.integrator_rc(trim.rc_by_code(slope))
    code = trim.choose_code(rc)
    window = WINDOW_CYCLES * deck.PERIOD
    low, high = trim.SEARCH_CODES
    resolution = max(period ** 2 / window for period in periods.values()) / (periods[high] - periods[low])
    print(f"window_us = {window * 1e6:.6g}")
    print(f"count_resolution_pct = {100 * resolution:.3g}")
    print(f"slope_ns = {slope * 1e9:.6g}")
    print(f"offset_ns = {offset * 1e9:.6g}")
    print(f"rc_code{code}_ns = {rc[code] * 1e9:.6g}")
    print(f"trim_code = {code}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, measure.MeasureError, rawfile.RawFileError, ValueError) as error:
        print(f"trim_demo: {error}", file=sys.stderr)
        sys.exit(1)
