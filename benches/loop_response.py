"""Loop-response bench: trim search, op-amp gains and the transistor pulse response, fitted as the model's loop."""

import resource
import sys

from imprill import blocks, characterise, deck, loop, measure, model, spectrum, trim

RECORD = 16384
SETTLE = 512
TONE_BIN = 157
BAND_BIN = 512
INPUT_DBFS = -3.0


def loop_sqnr_db(fitted):
    """SNDR of the model with the fitted loop and every other error source removed."""
    parameters = model.Parameters(b=fitted.b, e=fitted.e, p1=fitted.p1, p2=fitted.p2, input_gain=fitted.input_gain)
    stimulus = model.sine_windows(7 * 10 ** (INPUT_DBFS / 20), TONE_BIN, RECORD, RECORD + SETTLE)
    levels = model.levels(model.run(parameters, stimulus))[SETTLE:]
    return spectrum.sndr_db(levels, TONE_BIN, BAND_BIN)


def main():
    env = deck.environment()
    search = trim.search(env)
    op_amps = {stage: blocks.op_amp(env, stage, search.code) for stage in blocks.STAGES}
    fitted, dac_start, pulse_cpu = characterise.fitted_loop(env, search, op_amps)

    lines = [("trim_code", search.code)] + characterise.loop_figures(fitted)
    lines += [("loop_sqnr_db", loop_sqnr_db(fitted)), ("dac_start_ns", dac_start * 1e9),
              ("oa1_gain", op_amps["integrator1"]["dc_gain"]), ("oa2_gain", op_amps["integrator2"]["dc_gain"]),
              ("pulse_cpu_s", pulse_cpu),
              ("bench_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)]
    for name, value in lines:
        print(f"{name} = {value:.8g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, measure.MeasureError, model.ModelError, loop.FitError, ValueError,
            KeyError, OSError) as error:
        print(f"loop_response: {error}", file=sys.stderr)
        sys.exit(1)
