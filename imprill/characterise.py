"""Model parameters from block simulations and the fitted loop, at a run's corner and sample."""

import dataclasses
import os
import resource

import numpy as np

from imprill import blocks, deck, loop, model, trim


@dataclasses.dataclass
class Characterised:
    search: trim.Search
    measured: dict
    fitted: loop.Loop
    parameters: model.Parameters
    dac_start: float
    pulse_cpu_s: float


def parameters_from(measured, fitted, seed):
    """Model parameters in half-steps and DAC units."""
    units = np.asarray(measured["dac1_unit_currents"], dtype=float)
    offsets = np.asarray(measured["comparator_offsets"], dtype=float)
    if units.size != 7 or offsets.size != 7:
        raise deck.SimulationError("the block simulations did not give seven cells and seven comparators")
    if np.any(units <= 0):
        raise deck.SimulationError("a DAC1 unit current is not positive")

    # White input noise at the clock rate puts 1 / OSR of its power in band
    input_sigma = measured["input_noise"] * np.sqrt(model.OVERSAMPLING) / loop.INPUT_UNIT
    return model.Parameters(
        b=fitted.b, e=fitted.e, p1=fitted.p1, p2=fitted.p2, input_gain=fitted.input_gain,
        swing=measured["oa2_swing"] / loop.HALF_STEP,
        unit_error=tuple(float(value) for value in units / units.mean() - 1.0),
        offset=tuple(float(value) for value in offsets / loop.HALF_STEP),
        comparator_sigma=measured["comparator_noise"] / loop.HALF_STEP,
        input_sigma=float(input_sigma),
        seed=seed)


def characterise(env, search=None):
    """Trim code, block figures and fitted loop, written to model.params in the run's folder."""
    search = search or trim.search(env)
    measured = blocks.measure_all(env, search.code)
    fitted, dac_start, pulse_cpu = fitted_loop(env, search, measured)
    parameters = parameters_from(measured, fitted, int(os.environ.get("SIGNOFF_SEED") or 1))
    model.write_parameters(parameters, env["dir"] / "model.params")
    return Characterised(search, measured, fitted, parameters, dac_start, pulse_cpu)


def fitted_loop(env, search, op_amps):
    """The transistor loop's pulse response at the searched code, and the model's loop fitted to it.

    op_amps holds each integrator's op-amp figures, whose DC gain sets the integrator's pole.
    """
    # The second integrator's RC follows the first's through the shared trim code
    rc1 = search.integrator[search.code]
    rc2 = rc1 * trim.NOMINAL_RC["integrator2"] / trim.NOMINAL_RC["integrator1"]
    p1 = loop.pole(op_amps["integrator1"]["dc_gain"], rc1)
    p2 = loop.pole(op_amps["integrator2"]["dc_gain"], rc2)

    first, second, dac_start, pulse_cpu, direct = loop.run(env, search.code)
    fitted = loop.fit(first, second, p1, p2)
    fitted.direct = direct
    return fitted, dac_start, pulse_cpu


def loop_figures(fitted):
    """(name, value) of the fitted loop: coefficients, pulse response and NTF."""
    lines = [(f"loop_b{k}", value) for k, value in enumerate(fitted.b, 1)]
    lines += [(f"loop_e{k}", value) for k, value in enumerate(fitted.e, 1)]
    lines += [("loop_p1", fitted.p1), ("loop_p2", fitted.p2), ("input_gain", fitted.input_gain),
              ("fit_residual_pct", fitted.residual_pct)]
    lines += [(f"pulse_h{k}", value)
              for k, value in enumerate(loop.pulse_response(fitted.b, fitted.e, fitted.p1, fitted.p2, 4), 1)]
    lines += [("ntf_peak_db", loop.ntf_peak_db(fitted.b, fitted.e, fitted.p1, fitted.p2)),
              ("ntf_pole_radius", loop.ntf_pole_radius(fitted.b, fitted.e, fitted.p1, fitted.p2))]
    lines += sorted(fitted.direct.items())
    return lines


def print_figures(found):
    """The loop and block figures behind a model run, as name = value lines."""
    fitted, measured, parameters = found.fitted, found.measured, found.parameters
    lines = [("trim_code", found.search.code)] + loop_figures(fitted)
    lines += [("dac_start_ns", found.dac_start * 1e9),
              ("oa1_gain", measured["integrator1"]["dc_gain"]), ("oa2_gain", measured["integrator2"]["dc_gain"]),
              ("oa1_ugb_mhz", measured["integrator1"]["ugb_hz"] / 1e6),
              ("oa2_ugb_mhz", measured["integrator2"]["ugb_hz"] / 1e6),
              ("oa2_swing_v", measured["oa2_swing"]),
              ("dac1_error_max_pct", 100 * max(abs(value) for value in parameters.unit_error)),
              ("comparator_offset_max_mv", 1e3 * max(abs(value) for value in measured["comparator_offsets"])),
              ("comparator_noise_mv", measured["comparator_noise"] * 1e3),
              ("input_noise_uvrms", measured["input_noise"] * 1e6),
              ("pulse_cpu_s", found.pulse_cpu_s),
              ("block_cpu_s", measured["cpu_s"]["total"] + found.search.cpu_s)]
    for name, value in lines:
        print(f"{name} = {value:.8g}")
