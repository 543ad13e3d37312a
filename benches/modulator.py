"""Transistor modulator run: trim search on the replica at 27 C, then 160 cycles from a supply ramp."""

import sys

import numpy as np

from imprill import characterise, deck, dwa, loop, measure, model, rawfile, trim

CYCLES = 160
DISCARD = 32
TONE_BIN = 2
INPUT_DBFS = -3.0
RAMP = 20e-9
RESET_RELEASE = 3.25 * deck.PERIOD
FIRST_CHECKED = 5          # last edge of the reset synchroniser: the pointer is still 0 here
CM_WINDOW = 0.020
DAC_WINDOW = 0.001         # of the settled DAC1 unit current, each period's mean
PROBE_DRAIN_V = 0.28       # DAC1 tail voltage at tt
LOGIC_DELAY = 3.2e-9       # therm to sel at the slow corner
CLOCK_DELAY = 2.0e-9       # CLK to the logic's registers; THERM holds its old value until then
COSIM_DELAY = 10e-12
COSIM = deck.ROOT / "build" / "cosim" / "dwa_cosim.so"
RCOUT_LOW = 0.1            # of DVDD, highest RCOUT while RCEN is low
IDLE_LIMIT = 1e-6          # replica supply current with RCEN low

# A 200 ps step limit took 22 % less CPU than 50 ps and moved the tone by 0.01 dB at tt
MAX_STEP = 200e-12


def trim_bits(code):
    return ["dvdd_node" if code >> bit & 1 else "0" for bit in range(3)]


def transient_deck(env, codes):
    period = deck.PERIOD
    amplitude = deck.FULL_SCALE_V * 10 ** (INPUT_DBFS / 20) / 2
    frequency = TONE_BIN / (CYCLES - DISCARD) / period
    stop = (CYCLES + 1) * period
    trim1 = " ".join(trim_bits(codes["integrator1"]))
    trim2 = " ".join(trim_bits(codes["integrator2"]))
    sel = " ".join(f"sel{k}" for k in range(7))
    therm = " ".join(f"therm{k}" for k in range(7))
    saved = ["v(xmod.out1p)", "v(xmod.out1n)", "v(xmod.out2p)", "v(xmod.out2n)", "v(dvdd_node)", "v(avdd)",
             "v(dwa_en)", "v(refp)", "v(refn)", "v(rcout)", "i(vavdd)", "i(vdvdd)", "i(vrefp)", "i(vrefn)", "i(vprobe)"]
    saved += [f"v(therm{k})" for k in range(7)] + [f"v(xmod.selq{k})" for k in range(7)]
    saved += [f"v(dout{k})" for k in range(3)] + [f"v(sel{k})" for k in range(7)] + ["v(xmod.clkr)"]
    return f"""* imprill modulator, {CYCLES} cycles from a supply ramp
{deck.header_text(env)}
.include {deck.SPICE / 'modulator.sp'}

* SUPPLIES AND REFERENCES
Vavdd avdd 0 PWL(0 0 {RAMP:g} {{vdd}})
Vdvdd dvdd_node 0 PWL(0 0 {RAMP:g} {{dvdd}})
Vvcm vcm_src 0 PWL(0 0 {RAMP:g} {deck.VCM})
Rvcm vcm_src vcm 50
Vrefp refp_src 0 PWL(0 0 {RAMP:g} {deck.VREFP})
Rrefp refp_src refp 50
Vrefn refn_src 0 PWL(0 0 {RAMP:g} {deck.VREFN})
Rrefn refn_src refn 50
{deck.bias_sources()}
* CLOCK
* Rising edges cross mid-supply at k x {period * 1e9:g} ns, k from 1
Vclk clk_src 0 PULSE(0 {{dvdd}} {period - 25e-12:g} 50p 50p {period / 2 - 50e-12:g} {period:g})
Rclk clk_src clk 50

* INPUT
Vinp inp_src 0 SIN({deck.VCM} {amplitude:.6g} {frequency:.6g} 0 0 0)
Vinn inn_src 0 SIN({deck.VCM} {amplitude:.6g} {frequency:.6g} 0 0 180)
Rinp inp_src inp 50
Rinn inn_src inn 50

* REPLICA HELD OFF
Vrcen rcen 0 0
Crcout rcout 0 1p

* DAC1 UNIT PROBE
* A copy of one DAC1 half on VBD, its drain held where the cells' tails sit, so that start-up
* also waits for the DAC current
Evbd vbd_copy 0 xmod.vbd 0 1
Vprobe probe_drain 0 {PROBE_DRAIN_V:g}
Xprobe probe_drain vbd_copy 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u

* DUT
Xmod avdd 0 dvdd_node 0 inp inn vcm refp refn ibias idac clk {trim1} {trim2} rcen rcout
+ {sel} {therm} modulator

* DWA LOGIC
Vrst rst_n 0 PWL(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 50e-12:g} {{dvdd}})
Rdwa_en dvdd_node dwa_en 1k
Ain [therm6 therm5 therm4 therm3 therm2 therm1 therm0 dwa_en rst_n]
+ [d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_dwa_en d_rst_n] logic_in
Aclk [clk] [d_clk] clock_in
Adwa [d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_dwa_en d_rst_n d_clk]
+ [d_dout2 d_dout1 d_dout0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] dwa_logic
Aout [d_dout2 d_dout1 d_dout0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ [dout2 dout1 dout0 logic6 logic5 logic4 logic3 logic2 logic1 logic0] logic_out
* The logic's delay sits in the input bridges, so the Verilator model runs 3.2 ns after THERM
* moves and 2 ns after CLK, each time away from the comparators' edges. With the delay on
* d_cosim's outputs, one cycle at ff_cold ended with SEL on cells 2, 3 and 5 for a count of 4,
* one bit's change lost. We think d_cosim cannot take its Verilator state back when ngspice
* rejects a time step. CLK and THERM once shared one delay, and at ff_cold the pointer's update
* and THERM's then reached the logic 0.25 ns apart. The first SEL update's edges made ngspice
* reject steps around the second, and a cell stayed selected for four cycles.
.model logic_in adc_bridge(in_low={{dvdd/2}} in_high={{dvdd/2}} rise_delay={LOGIC_DELAY - COSIM_DELAY:g}
+ fall_delay={LOGIC_DELAY - COSIM_DELAY:g})
.model clock_in adc_bridge(in_low={{dvdd/2}} in_high={{dvdd/2}} rise_delay={CLOCK_DELAY - COSIM_DELAY:g}
+ fall_delay={CLOCK_DELAY - COSIM_DELAY:g})
.model dwa_logic d_cosim(simulation="{COSIM}" delay={COSIM_DELAY:g})
.model logic_out dac_bridge(out_low=0 out_high={{dvdd}} out_undef={{dvdd/2}} input_load=1f t_rise=100p t_fall=100p)
* Output drive of a small standard cell
""" + "\n".join(f"Rsel{k} logic{k} sel{k} 2k" for k in range(7)) + f"""

.options method=gear reltol=1e-3
.control
set num_threads=1
save {' '.join(saved)}
tran 20p {stop:g} 0 {MAX_STEP:g}
write modulator.raw
.endc
.end
"""


def analyse(waves, env):
    period = deck.PERIOD
    time = waves["time"]
    cycles = np.arange(CYCLES)
    dvdd = env["dvdd"]

    # THERM after each decision, SELQ late in the same cycle, DOUT after the next edge
    therm_volts = np.column_stack([measure.sample(time, waves[f"v(therm{k})"], (cycles + 0.5) * period)
                                   for k in range(7)])
    selq_volts = np.column_stack([measure.sample(time, waves[f"v(xmod.selq{k})"], (cycles + 1.25) * period)
                                  for k in range(7)])
    dout_volts = np.column_stack([measure.sample(time, waves[f"v(dout{k})"], (cycles + 1.5) * period)
                                  for k in range(3)])
    enable = measure.sample(time, waves["v(dwa_en)"], (cycles + 0.5) * period)

    checked = slice(FIRST_CHECKED, CYCLES)
    therm = dwa.logic_levels(therm_volts[checked], dvdd)
    selq = dwa.logic_levels(selq_volts[checked], dvdd)
    if np.any(enable[checked] < 0.7 * dvdd):
        raise deck.SimulationError("dwa_en is not high in every checked cycle")
    dwa_errors = dwa.dwa_errors(therm, selq)

    dout_bits = (dout_volts > dvdd / 2).astype(int)
    if np.any(np.abs(dout_volts - dvdd / 2) < 0.2 * dvdd):
        raise deck.SimulationError("a DOUT sample lies between logic levels")
    dout = dout_bits @ np.array([1, 2, 4])
    counts = therm.sum(axis=1)
    dout_errors = int(np.count_nonzero(dout[checked] != counts))

    window = slice(DISCARD, CYCLES)
    levels = 2 * dout[window] - 7
    tone = measure.tone_dbfs(levels, TONE_BIN, 7)

    start, stop = DISCARD * period, CYCLES * period
    supplies = [(waves["v(avdd)"], -waves["i(vavdd)"]), (waves["v(dvdd_node)"], -waves["i(vdvdd)"]),
                (waves["v(refp)"], -waves["i(vrefp)"]), (waves["v(refn)"], -waves["i(vrefn)"])]
    power = measure.average_power(time, supplies, start, stop) + env["vdd"] * (deck.IBIAS + deck.IDAC)

    common1 = (waves["v(xmod.out1p)"] + waves["v(xmod.out1n)"]) / 2
    common2 = (waves["v(xmod.out2p)"] + waves["v(xmod.out2n)"]) / 2
    startup_cm = measure.settling_time(time, [common1, common2], deck.VCM, CM_WINDOW)
    startup_dac = measure.period_settling_time(time, -waves["i(vprobe)"], period, DAC_WINDOW)
    startup = max(startup_cm, startup_dac)

    swings = {}
    for stage in ("1", "2"):
        swings[stage] = max(measure.peak_deviation(time, waves[f"v(xmod.out{stage}{side})"], deck.VCM, start, stop)
                            for side in "pn")

    return {
        "tone_dbfs": tone,
        "power_mw": power * 1e3,
        "startup_ns": startup * 1e9,
        "startup_cm_ns": startup_cm * 1e9,
        "startup_dac_ns": startup_dac * 1e9,
        "dwa_errors": dwa_errors,
        "dout_errors": dout_errors,
        "int1_swing_v": swings["1"],
        "int2_swing_v": swings["2"],
    }


def model_tone(parameters, folder):
    """In-band tone of the model on this bench's own stimulus, over the same 128 decisions."""
    amplitude = 7 * 10 ** (INPUT_DBFS / 20)
    stimulus = model.sine_windows(amplitude, TONE_BIN, CYCLES - DISCARD, CYCLES, phase=-np.pi / 2)
    counts = model.run(parameters, stimulus, reset_cycles=int(RESET_RELEASE / deck.PERIOD), folder=folder)

    # counts[n] is the decision at edge n + 1, and the transistor record holds edges DISCARD ..
    levels = model.levels(counts[DISCARD - 1:CYCLES - 1])
    return measure.tone_dbfs(levels, TONE_BIN, 7)


def main():
    env = deck.environment()
    if not COSIM.is_file():
        raise deck.SimulationError(f"{COSIM} is missing: run make cosim first")

    idle = trim.idle_current(env)
    if not idle < IDLE_LIMIT:
        raise deck.SimulationError(f"the replica draws {idle * 1e9:.4g} nA with RCEN low")
    found = trim.search(env)
    codes = {"integrator1": found.code, "integrator2": found.code}

    # The model's block simulations run beside the transient, which is the longest run of all
    path = env["dir"] / "modulator.sp"
    path.write_text(transient_deck(env, codes))
    job = deck.start_ngspice(path, env["dir"] / "modulator.log")
    try:
        found_model = characterise.characterise(env, found)
    except BaseException:
        job[0].kill()
        job[0].wait()
        raise
    _, cpu = deck.finish_ngspice(job)

    waves = rawfile.read_raw(env["dir"] / "modulator.raw")
    rcout = np.max(np.abs(waves["v(rcout)"]))
    if not rcout < RCOUT_LOW * env["dvdd"]:
        raise deck.SimulationError(f"RCOUT reached {rcout:.3g} V with RCEN low")
    figures = analyse(waves, env)
    if figures["dwa_errors"] or figures["dout_errors"]:
        raise deck.SimulationError(f"DWA logic disagrees with its reference: {figures['dwa_errors']} selection and "
                                   f"{figures['dout_errors']} DOUT errors")

    # The model at this corner, from its own block simulations
    figures["model_tone_dbfs"] = model_tone(found_model.parameters, env["dir"])
    figures["model_error_db"] = abs(figures["model_tone_dbfs"] - figures["tone_dbfs"])
    figures["fit_residual_pct"] = found_model.fitted.residual_pct
    figures["model_cpu_s"] = found_model.pulse_cpu_s + found_model.measured["cpu_s"]["total"]

    figures["trim1_code"] = codes["integrator1"]
    figures["trim2_code"] = codes["integrator2"]
    figures["rcout_max_v"] = rcout
    figures["replica_idle_na"] = idle * 1e9
    figures["transient_cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.SimulationError, measure.MeasureError, rawfile.RawFileError, model.ModelError, loop.FitError,
            ValueError, KeyError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)
