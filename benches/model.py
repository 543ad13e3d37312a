"""Model bench: block simulations at the run's corner and sample, the fitted loop, then 16384 cycles."""

import resource
import sys
import time

import numpy as np

from imprill import characterise, deck, loop, measure, model, spectrum

RECORD = 16384
SETTLE = 512
TONE_BIN = 157              # 0.767 MHz, prime, so that HD2 and HD3 fall in the 2.5 MHz band
BAND_BIN = 512              # 2.5 MHz
INPUT_DBFS = -3.0
OVERLOAD_STEP = 0.25        # dB, from INPUT_DBFS up to full scale
OVERLOAD_DROP = 3.0         # dB of SNDR below its value at INPUT_DBFS


def stimulus(dbfs):
    return model.sine_windows(7 * 10 ** (dbfs / 20), TONE_BIN, RECORD, RECORD + SETTLE)


def figures(counts):
    levels = model.levels(counts)[SETTLE:]
    order, worst = spectrum.worst_harmonic(levels, TONE_BIN, BAND_BIN)
    return {
        "sndr_db": spectrum.sndr_db(levels, TONE_BIN, BAND_BIN),
        "hd_max_dbc": worst,
        "hd_order": order,
        "tone_dbfs": spectrum.tone_level_dbfs(levels, TONE_BIN, BAND_BIN, 7),
    }


def main():
    env = deck.environment()
    start = time.process_time()
    found = characterise.characterise(env)
    parameters = found.parameters

    result = figures(model.run(parameters, stimulus(INPUT_DBFS), folder=env["dir"]))

    # OVERLOAD
    steps = int(round(-INPUT_DBFS / OVERLOAD_STEP))
    sweep = INPUT_DBFS + OVERLOAD_STEP * np.arange(steps + 1)
    sweep_sndr = [result["sndr_db"]] + [figures(model.run(parameters, stimulus(level), folder=env["dir"]))["sndr_db"]
                                        for level in sweep[1:]]
    result["overload_dbfs"] = model.overload_level(sweep, sweep_sndr, result["sndr_db"], OVERLOAD_DROP)
    result["fullscale_sndr_db"] = sweep_sndr[-1]

    # Each error source removed alone; the limiting one gains the most
    gains = {}
    for source in model.ERROR_SOURCES:
        alone = figures(model.run(parameters.without(source), stimulus(INPUT_DBFS), folder=env["dir"]))
        gains[source] = alone["sndr_db"] - result["sndr_db"]
    limiting = max(gains, key=gains.get)

    print(f"limiting error source: {limiting}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for source, gain in gains.items():
        print(f"sndr_gain_without_{source}_db = {gain:.4g}")
    characterise.print_figures(found)
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"bench_cpu_s = {children + time.process_time() - start:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, measure.MeasureError, model.ModelError, loop.FitError, ValueError,
            KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
