"""Supply power of each block, from the loop filter, quantizer and clocks run with a fixed code."""

import resource
import sys

import numpy as np

from imprill import deck, loop, measure, rawfile, trim

PERIODS = 8
AVERAGED = 4              # last periods averaged
BLOCKS = {               # instance, supply pins, the supply each pin sits on
    "bias": "avdd_bias",
    "integrator1": "avdd_int1",
    "integrator2": "avdd_int2",
    "quantizer_analog": "avdd_quant",
    "quantizer_digital": "dvdd_quant",
    "clock_buffer": "dvdd_clock",
    "retimer": "dvdd_retime",
}


def power_deck(env, code):
    stop = PERIODS * deck.PERIOD
    selq = " ".join(f"selq{cell}" for cell in range(7))
    selqb = " ".join(f"selqb{cell}" for cell in range(7))
    sel = " ".join(f"sel{cell}" for cell in range(7))
    therm = " ".join(f"therm{cell}" for cell in range(7))
    dvdd = env["dvdd"]
    supplies = "\n".join(f"V{node} {node} 0 {{{'dvdd' if node.startswith('dvdd') else 'vdd'}}}"
                         for node in BLOCKS.values())
    sels = "\n".join(f"Vsel{cell} sel{cell} 0 {dvdd if cell < loop.BASE_COUNT else 0:g}" for cell in range(7))
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {dvdd if code >> bit & 1 else 0:g}" for bit in range(3))
    initial = " ".join(f"v(xretime.xbit{cell}.master)={0 if cell < loop.BASE_COUNT else dvdd:g}" for cell in range(7))
    saved = " ".join([f"i(v{node})" for node in BLOCKS.values()] + ["i(vrefp)", "i(vrefn)"])
    return f"""* supply power by block, fixed code
{loop.loop_filter_header(env)}

* SUPPLIES, ONE A BLOCK
{supplies}
{loop.references_and_clock()}
{trims}
{sels}

* INPUT SERVO
{loop.servo_input()}

* BLOCKS
Xbias ibias idac vbd ib1 ib2 avdd_bias 0 bias
Xint1 inp inn out1p out1n {selq} {selqb} trim0 trim1 trim2 vcm vbd ib1 avdd_int1 0 integrator1
Xint2 out1p out1n out2p out2n {selq} {selqb} trim0 trim1 trim2 vcm vbd ib2 avdd_int2 0 integrator2
Xquant out2p out2n refp refn clkc {therm} avdd_quant 0 dvdd_quant 0 quantizer
Xclock clk clkc clkr dvdd_clock 0 clock_buffer
Xretime {sel} clkr {selq} {selqb} dvdd_retime 0 retimer
Cwire_out2p out2p 0 60f
Cwire_out2n out2n 0 60f
.ic {initial}
.options reltol=1e-3
.control
set num_threads=1
save {saved}
tran 10p {stop:.6g} 0 50p
write power_split.raw
.endc
.end
"""


def main():
    env = deck.environment()
    found = trim.search(env)
    path = env["dir"] / "power_split.sp"
    path.write_text(power_deck(env, found.code))
    deck.run_ngspice(path, path.with_suffix(".log"))
    waves = rawfile.read_raw(env["dir"] / "power_split.raw")
    start, stop = (PERIODS - AVERAGED) * deck.PERIOD, PERIODS * deck.PERIOD
    total = 0.0
    for block, node in BLOCKS.items():
        supply = env["dvdd"] if node.startswith("dvdd") else env["vdd"]
        power = -supply * measure.average(waves["time"], waves[f"i(v{node})"], start, stop) + 0.0
        total += power
        print(f"{block}_mw = {power * 1e3:.4g}")

    ladder = -(deck.VREFP * measure.average(waves["time"], waves["i(vrefp)"], start, stop)
               + deck.VREFN * measure.average(waves["time"], waves["i(vrefn)"], start, stop))
    total += ladder
    print(f"reference_ladder_mw = {ladder * 1e3:.4g}")

    # The bench's reference currents flow from AVDD in the product
    references = env["vdd"] * (deck.IBIAS + deck.IDAC)
    print(f"reference_currents_mw = {references * 1e3:.4g}")
    print(f"total_mw = {(total + references) * 1e3:.4g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, measure.MeasureError, rawfile.RawFileError, ValueError) as error:
        print(f"power_split: {error}", file=sys.stderr)
        sys.exit(1)
