# imprill

imprill is a continuous-time second-order sigma-delta modulator for one I/Q channel of a
narrowband receiver, on IHP SG13G2 at 1.2 V. It samples at 80 MHz and converts a 2.5 MHz band
(OSR 16) into a 3-bit code, with a full scale of 0.8 V peak differential. The loop filter is two
active-RC integrators with trimmable cap_cmim arrays, the quantizer is a flash of seven
comparators, and the feedback DACs are NRZ current-steering cells rotated by data-weighted
averaging (DWA). The DAC pulse starts half a period after the sampling edge, and a direct DAC path
into the second integrator compensates that delay.

```
 INP/INN ─Rin─┬─[ OA1, C1 array ]──R2──┬─[ OA2, Rz ∥ Cz + C2 array ]──┬─► 7 comparators ─► THERM[6:0]
              │                        │                              │   (rppd ladder,         │
            DAC1 (7 cells)          DAC2 (7 cells)                    │    rising edge)         ▼
              ▲                        ▲                                                 DWA logic
              └──────── SELQ[6:0] ◄── retimer (7 flip-flops, falling edge) ◄── SEL[6:0]   DOUT[2:0] ─►
```

The circuits are hand-written SPICE on sg13_lv MOS, rppd and cap_cmim, one block a file in
`spice/`. The DWA logic is SystemVerilog in `rtl/dwa.sv`; in the transistor run it is
co-simulated through ngspice's d_cosim and a Verilator build of the RTL, and it goes through the
stock OpenROAD flow on sg13g2_stdcell (`flow/`). A real-number SystemVerilog model
(`model/`) carries SNDR and harmonics, with its loop fitted to the transistor loop at each corner.
Measurements and the command testbenches are Python (`imprill/`, `benches/`). The datasheet is
`doc/datasheet.md`.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the build machine, which this
project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed
off. A row, cell or fault that is not met or not built yet stands in `signoff/pending` with its
reason, and the verdict is then SIGNOFF OPEN. The list is empty now. Two configurations are
run:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/imprill.toml` | models | every bench at the locked corners, with the first integrator extracted from its layout and every other block as schematic |
| `signoff/integrator1.toml` | analog | the drawn first integrator: DRC in the kit's KLayout deck, LVS, capacitance extraction, and the ugb row on the block alone |

| Corner | Process | Supply | Temperature | rppd, cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | worst case |
| ss_cold | ss | 1.08 V | -40 C | worst case |
| ff_cold | ff | 1.32 V | -40 C | best case |

Four planted faults are patches that signoff applies to a copy of the project. Each first line
says that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| `dwa_pointer_stuck` | the DWA pointer never advances | the logic's co-simulation test |
| `miller_one_side` | both Miller capacitors on OUTP, none on OUTN | int2_phase_margin (9.5 to 16.9 deg over the four corners) |
| `dac1_bias_on_dummies` | the DAC1 bias bus drawn across the end dummies, shorting VBD to AVSS | LVS of integrator1 |
| `rz_doubled` | both delay-compensation resistors Rz drawn at twice their length | the ntf_peak row on the model's loop fitted to the transistor pulse response (up to 24.6 dB at tt, over 13 dB at three of the four corners) |

## Results

A second rehearsal of `.ci/run` at commit 39156fa, in a clean clone beside a copy of the shared
documents with an empty HOME, exited 0 after 2538 s on 8 cores: `signoff/imprill.toml` ended
SIGNOFF PASS with 39 of 39 spec items (2211 s) and 3 of 3 faults (222 s), and
`signoff/integrator1.toml` ended SIGNOFF PASS. Its modulator figures are those of the table.
The figures come from the first rehearsal of `.ci/run` at commit ee18075, the same way, unless a
row says otherwise. Its spec check took
2132 s and its faults 211 s of wall time on 8 cores, and it stopped after `signoff/imprill.toml`
(2388 s in all) with SIGNOFF FAIL. The modulator bench at ff_cold refused its run because the
co-simulated DWA logic had kept one SEL bit high for four cycles (`doc/failures.md`), so the three
rows that it carries there gave no value, and every other row of the 39 passed. The bench now
gives the logic its clock 2 ns after the edge, and the modulator rows below come from
`signoff sim signoff/imprill.toml modulator` at the four corners with that change, at commit
7f9a307. "Extracted" means the drawn first integrator with its extracted capacitance and every
other block as schematic, which is what every transistor bench simulates. "Schematic" means that
the bench does not use the first integrator. "Model" means the real-number model run with the
parameters that the model bench measured on those transistors at the same corner and sample.
Margins are the worse of trim codes 0 and 7, and noise the worse of the balanced code and
2k - 7 = 5.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench, source |
|---|---|---|---|---|---|---|
| In-band tone, -3 dBFS at 1.25 MHz (function_tt, function) | -3.5 to -2.5 dBFS at tt, -4 to -2 elsewhere | -3.04 | -2.97 | -2.88 | -3.05 | modulator, extracted |
| Model tone against the transistors (model_agreement) | at most 0.5 dB | 0.058 | 0.046 | 0.010 | 0.039 | modulator, model and extracted |
| Power | at most 16 mW at tt | 9.92 | 7.25 | 7.18 | 13.56 | modulator, extracted |
| Start-up from the supply ramp, common mode and a DAC1 unit current | at most 400 ns | 200 | 238 | 282 | 163 | modulator, extracted |
| Peak SNDR at -3 dBFS, worst of 5 samples (sndr) | at least 55 dB at ss | 61.69 | 60.28 | 61.73 | 63.47 | model |
| Largest in-band harmonic, DWA on, worst of 5 samples (harmonic) | at most -65 dBc | -67.30 | -65.28 | -68.20 | -68.32 | model, DAC1 errors from the extracted array |
| OA1 unity-gain bandwidth in its integrator load, two-drive estimate (ugb) | at least 200 MHz at ss | 491.5 | 319.5 | 535.7 | 832.7 | int1_loop, extracted |
| First integrator phase margin | at least 45 deg (50 project) | 71.7 | 77.1 | 71.9 | 61.8 | int1_loop, extracted |
| First integrator CM phase margin, double injection | at least 45 deg (50 project) | 60.9 | 58.5 | 60.0 | 61.0 | int1_loop, extracted |
| Second integrator phase margin | at least 45 deg (50 project) | 54.0 | 56.7 | 57.5 | 51.2 | int2_loop, extracted |
| Second integrator CM phase margin, double injection | at least 45 deg (50 project) | 68.1 | 66.2 | 67.4 | 67.7 | int2_loop, extracted |
| Input-referred noise, 1 kHz to 2.5 MHz at 85 C | at most 80 uVrms | 73.3 | 78.3 | as ss_hot | 68.6 | noise, extracted, estimate from .noise |
| The same at the corner's own temperature (information) | | 70.0 | 78.3 | 69.7 | 61.3 | noise, extracted, estimate from .noise |
| Comparator delay, worst of seven | at most 2 ns at ss | 0.52 | 0.86 | 0.83 | 0.35 | comparator, schematic |
| RC error after trim, worst of -40, 27 and 85 C | at most 7 % | 4.94 | 5.42 | 5.42 | 3.09 | rc_trim, extracted |
| Replica against the first integrator's own RC (replica_error) | at most 1.5 % | 0.76 | 0.87 | 0.87 | 0.54 | rc_trim, extracted |
| Worst comparator threshold error of seven, clocked, 5 samples (comparator_offset) | at most 21 mV | 6.43 | 7.48 | 5.88 | 5.48 | comparator_offset, schematic |
| Worst DAC1 unit-current error of seven, 5 samples (dac1_mismatch) | at most 1.5 % | 0.71 | 0.61 | 0.90 | 0.86 | dac1_match, extracted |
| Replica error, 5 samples (replica_mismatch) | at most 1.5 % | 1.18 | | | | rc_trim, extracted |

These project rows were added with the repairs, and hold at every corner:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench, source |
|---|---|---|---|---|---|---|
| OA1's ugb, two-drive estimate (oa1_ugb_design) | at least 250 MHz at ss | | 319.5 | 535.7 | | int1_loop, extracted |
| OA1 fold sinks over Vdsat (oa1_sink_margin) | at least 60 mV | 86.7 | 91.4 | 64.5 | 77.2 | int1_loop, extracted, bench replica |
| OA1 NMOS cascodes over Vdsat (oa1_cascode_margin) | at least 60 mV | 122.3 | 84.0 | 296.0 | 183.7 | int1_loop, extracted, bench replica |
| Comparator gain ahead of the latch (gain_before_latch) | at least 5 | 14.8 | 8.4 | 18.3 | 26.5 | comparator, schematic |
| DAC1 halves and reference over Vdsat (dac1_saturation) | at least 50 mV | 104.9 | 61.5 | 128.6 | 148.3 | dac1_match, extracted |
| DAC2 unit against 0.392 of DAC1's (dac2_ratio) | at most 2 % | 0.34 | 1.08 | 0.98 | 0.67 | dac1_match, extracted |
| NTF peak out of band, fitted loop (ntf_peak) | at most 13 dB | 8.84 | 12.21 | 10.13 | 9.43 | loop_response, extracted |
| The same, worst of 5 samples (ntf_peak_samples) | at most 13 dB | 9.47 | 12.49 | 10.28 | 9.96 | model |
| Highest level within 3 dB of the -3 dBFS SNDR, worst of 5 samples (overload) | at least -1 dBFS | -0.75 | -1.00 | -1.00 | -1.00 | model |

The sndr row is judged at ss_hot and ss_cold, and the harmonic row at every corner; the model
bench runs at each corner with 5 samples, and the table gives the worst sample. The stretch row
of 60 dB is met at all 20 samples, the lowest being 60.28 dB at ss_hot sample 4. The harmonic
row holds with 0.28 dB to spare at that sample, short of the 2 dB aimed for, and the comparator
offsets limit it (`doc/failures.md`).

The ugb figures are a two-drive estimate. int1_loop drives the integrator's input, then injects
0.5 A into each output in antiphase, and separates the op-amp's gain from the network's
feed-forward on the assumption that the network around the op-amp is reciprocal. The estimate
agrees with the gain at the op-amp's input gates near 10 MHz but reads high above 100 MHz. The
gain measured at the gates in the same load therefore crosses unity lower than these figures,
and the margin over the specification's 200 MHz and the project's 250 MHz is smaller than they
show. No bench of the project measures the gain at the gates yet.

| Logic row | Limit | Figure | Bench |
|---|---|---|---|
| dwa_bench | 0 failures | 0 over 4900 cycles | Verilator, around the model |
| dwa_reset | 0 unknown outputs | 0 over 16 release phases | Icarus |
| dwa_route | 0 violations | 0 | stock OpenROAD flow |
| dwa_setup_slow, dwa_hold_slow | at least 0 | 0.402 ns, 0.299 ns | slow Liberty, 5 % derate |
| dwa_setup_fast, dwa_hold_fast | at least 0 | 2.329 ns, 0.126 ns | fast Liberty, 5 % derate |

`signoff run signoff/integrator1.toml` ended SIGNOFF PASS at commit 7f9a307, in about two
minutes: DRC found no error, LVS matched, and the ugb row's two-drive estimate read 319.5 and
535.7 MHz on the extracted block.

The modulator bench also prints, at every corner, `dwa_errors` and `dout_errors` (0 in every run
above, and the bench gives no figure otherwise), the peak single-ended swing of each integrator
(0.22, 0.32, 0.27 and 0.21 V for OA1, 0.20, 0.39, 0.34 and 0.17 V for OA2, in the corner order
of the table), the trim code that the replica gave (3 at tt, 0 at
both ss corners, 6 at ff_cold), start-up split into the common mode's and a DAC1 unit current's
(`startup_cm_ns`, `startup_dac_ns`), and the model's own tone and loop fit.

The noise bench runs three DAC codes. At 85 C the balanced code gives 70.3, 74.9 and 65.8 uVrms
and full scale (2k - 7 = 7) 76.2, 81.5 and 71.2 uVrms at tt, ss_hot and ff_cold; the judged
signal code is in the table. Its contributors at tt and 85 C are DAC1 51.2, Rin 30.3, OA1 28.9,
VBD's reference 23.0, second stage 16.7, lift 10.2 and the bench's IDAC and IBIAS resistors
9.4 uVrms.

The loop-response bench fits the model's loop to the transistor pulse response at each corner
without mismatch. Its sampled response reads 1.71, 2.70, 3.83 at tt and 1.48, 2.59, 3.51 at
ss_hot, against 2, 3, 4 for the design. The direct DAC2 step across Rz is 83 mV at the sampling
edge at tt and 78 mV at ss_hot, of 96 and 93 mV by the end of the DAC window, while OA2's
virtual ground has moved by 6.6 and 11.2 mV. The fitted loop with every other error source
removed gives 62.2 to 64.4 dB (`loop_sqnr_db`).

### Whole modulator with mismatch

`make mismatch-run` runs the 160-cycle modulator at tt with mismatch drawn, the first integrator
extracted. signoff draws at least two samples, so both are recorded (one `make mismatch-run` at
commit 7f9a307):

| Sample | Tone, dBFS | dwa_errors | OA1 swing, V | OA2 swing, V | Trim code | startup_ns |
|---|---|---|---|---|---|---|
| 1 | -3.048 | 0 | 0.256 | 0.257 | 2 | 200 |
| 2 | -2.987 | 0 | 0.240 | 0.216 | 3 | none: OA2's common mode stays near -18 mV |

In sample 2 the second integrator's output common mode settles near 18 mV below VCM (16.6 to
20.6 mV below it after cycle 40), so it never stays inside the bench's 20 mV window and
`startup_ns` reads the end of the record. The op-amp's common mode moves about 10 mV for 6 % of
its CMFB tail current, and mismatch moves it as much (`doc/failures.md`). The start-up row is
judged without mismatch, where it holds.

### CPU time

| Bench at tt | CPU | Run |
|---|---|---|
| int1_loop, int2_loop | about 50 s each, two trim codes with four AC runs each | `signoff sim`, extracted |
| noise (tt and 85 C) | about 60 s for both, three DAC codes | `signoff sim`, extracted |
| comparator | about 190 s | `signoff sim` |
| comparator_offset | about 45 s a sample | `signoff sim` |
| dac1_match | about 2 s a sample | `signoff sim` |
| rc_trim | about 25 s a run, 10 s of it the replica search | the rehearsal |
| loop_response | 146 to 165 s, 111 to 119 s of it the pulse response | the rehearsal |
| model | 159 to 222 s a sample; at tt sample 1 the pulse response 80 s and the block simulations 93 s | the rehearsal |
| modulator, 160 cycles | 1443 s of transient at tt, 1342 to 1513 s at ss_hot and ss_cold, with the model's characterisation beside it | the rehearsal |
| dwa_flow | about 3 minutes | `signoff sim` in a clean clone |
| dwa_bench, dwa_reset | under 2 s each, and 12 s to build the bench | `signoff sim` |

The 160-cycle run stays over its budget of 10 minutes a corner, with the first integrator
extracted and the replica on the block. The model's block simulations now run beside the
transient, so they no longer add to the critical path, and the Rz fault runs the loop-response
bench at four corners instead of the model at ten samples. The second rehearsal's `.ci/run`
took 2538 s (42 minutes) on 8 cores, against this round's aim of 45.

A third rehearsal the same way, at commit 95d9b4f with the locked rows in their new order (the
whole-modulator rows first), exited 0 after 3460 s (58 minutes) on 8 cores.
`signoff/imprill.toml` ended SIGNOFF PASS with 39 of 39 spec items (2856 s) and 3 of 3 faults
(416 s), and each row's figure at each corner was that of the results tables.
`signoff/integrator1.toml` ended SIGNOFF PASS. The same decks ran slower than in the second
rehearsal. The modulator's transients took 2087 to 2459 CPU s a corner, the model bench 265 to
372 s a sample and loop_response 193 to 217 s a corner. Those three benches print their CPU
time, and they add up to about 287 CPU minutes (modulator 172, model 102, loop_response 14).
The other benches print none, so the whole run's CPU time is not known. CI's budget of 240 CPU
minutes and 30 minutes on 8 cores is not met.

## Drawn first integrator

The first integrator is drawn by `layout/integrator1.py`, a klayout.db script that places the
kit's PCells one at a time and wires them with plain rectangles (`make layout`, which writes
`build/gds/integrator1.gds`). The cell is 184.3 x 158.9 um.

![Drawn first integrator](doc/integrator1_layout.png)

- DAC1 runs along the bottom as a common-centroid row of split halves, D 0 1 2 3 4 5 6 6 5 4 3 2 1
  0 D, with a dummy half at each end and each switch pair above its half. The halves are
  separate instances in the schematic too (`spice/dac1.sp`), 14u/8u each with 2u/0.13u switches,
  which keeps every source at least 50 mV above its Vdsat (`dac1_match` prints the margin).
- Rin and the lift resistors sit in the centre as one row of interleaved strips,
  D Lp Ln Lp Ln Rp Rn Ln Lp Ln Lp D, with a dummy strip at each end.
- The two C1 arrays are mirrored on either side, with the trim switches below their units.
- The op-amp sits above in five rows. The tail and input pair are interdigitated (M1 M2 M2 M1),
  and so are the fold sinks. The sinks have 13 fingers, split 7 and 6, so their centroids are one
  finger apart.
- Every port is a pin on metal in the top cell. vgp, vgn, the op-amp's CMFB sense node
  (`xoa_ncms`), its fold and first-stage output nodes (`xoa_fa`, `xoa_fb`, `xoa_o1a`,
  `xoa_o1b`), its two bias lines (`xoa_vbn`, `xoa_vbnc`) and the seven DAC1 tails
  (`xdac1_tail0` to `xdac1_tail6`) carry non-pin labels, so the benches can probe them in the
  extracted netlist and under a layout fault.

The extraction is capacitance only, 1135 fF of wiring in all (`signoff extract` at commit
3260169, the sum of its capacitors). The first integrator's schematic
has no wire estimates, since LVS refuses ideal elements, and the second integrator keeps its
own (`spice/integrator2.sp`).

## Mismatch

Mismatch is drawn by signoff, which switches the kit's libraries to their mismatch sections and
gives every sample its own seed (samples 1 to 5 by default). Matched devices are separate
instances. Three rows of the project's own hold the worst element of each sample to three times
the sigma budget of its block:

| Row | Bench | Figure | Limit | Corners, samples |
|---|---|---|---|---|
| comparator_offset | comparator_offset, schematic | worst of the seven thresholds against their design values, each found as a clocked decision with its latch running | 21 mV (sigma 7 mV) | every corner, 5 |
| dac1_mismatch | dac1_match, extracted | worst of the seven DAC1 unit currents against their mean, from operating points at the integrator's pins | 1.5 % (sigma 0.5 %) | every corner, 5 |
| replica_mismatch | rc_trim, extracted | the replica's RC against the first integrator's own RC | 1.5 % | tt, 5 |

The comparator offset includes the ladder's mismatch and the latch's. The bench clocks seven
comparators on one ladder at 80 MHz, each with its own input, which a bench-side integrator moves
against that comparator's last decision, 25.6 mV at the first edge and half as much at each edge
after. Eleven decisions bracket every threshold within 0.05 mV, and a sample takes about 45 CPU s.
The samples at tt in the rehearsal of the Results section:

| Figure | Samples 1 to 5 |
|---|---|
| offset_mv | 5.28, 6.43, 5.08, 5.23, 4.28 |
| dac1_error_pct | 0.49, 0.71, 0.67, 0.48, 0.50 |
| replica_error_pct | 0.99, 0.98, 0.92, 0.78, 1.18 |

The 35 thresholds at tt pool to 3.3 mV rms. The previous comparator's offsets pooled to 5.4 mV
at tt from a DC sweep with its latches in reset, and to 7.8 mV rms at ss_hot when measured
clocked (`doc/failures.md`). The replica reads 0.76 % from the integrator's own RC at tt without
mismatch.

## Crossed corners

Each block's shortest bench was run once outside CI at six crossings of the ranges: ff at 1.08 V
and 85 C, ss at 1.32 V and -40 C, tt at 1.08 V and -40 C and at 1.32 V and 85 C, ss MOS with
best-case rppd and cap_cmim (1.08 V, 85 C), and ff MOS with worst-case ones (1.32 V, -40 C).
`make crossed` runs them and writes `doc/crossed_corners.md` (rerun at commit 7f9a307, with the
comparator, op-amp, DACs and model of this round). Every row that these benches carry is met
there but one. OA1's NMOS cascodes keep only 12.5 mV over Vdsat at tt_hot_high and sit 47.9 mV
below it at ff_hot_low, against the 60 mV project row (`doc/failures.md`). The op-amp's margins
there are still 68.7 deg and 56.5 deg. The other worst figures are a first-integrator CM margin of
51.3 deg and a two-drive ugb estimate of 396.6 MHz (ss_passives_best), a second-integrator
margin of 50.4 deg (ff_hot_low), noise of 78.5 uVrms at 85 C (ff_passives_worst), a comparator
delay of 0.84 ns and a gain of 6.9 ahead of the latch (ss_passives_best), and an RC error of
5.2 % (ss_cold_high at 85 C). The whole modulator converts at every crossing, with the tone
between -2.95 and -3.14 dBFS, dwa_errors 0, start-up within 273 ns and the model's tone within
0.06 dB.

## Real-number model

The model (`model/modulator_model.sv`) is the loop filter as a state-space update per clock
period, around the DWA logic of `rtl/dwa.sv` itself, with DAC1 element errors, the op-amps'
finite gain, OA2's output clipping, comparator offsets and noise, and input-referred thermal
noise as seeded sequences. It runs under Verilator (`make model`), which also builds the
self-checking DWA bench around the same model, and 16384 cycles take about 0.1 s. The datasheet
(`doc/datasheet.md`) gives its equations.

The model bench (`benches/model.py`, command bench with integrator1 in `cell`) works at its own
corner and mismatch sample:
1. the trim search on the replica, as the modulator bench does;
2. block simulations through the sign-off netlist (`imprill/blocks.py`): the seven DAC1 unit
   currents of the extracted array, the seven comparator thresholds as clocked decisions, the
   comparator's noise, the input-referred noise from .noise at 2k - 7 = 5, the op-amps' gain and
   bandwidth in their integrator loads at the trim code the replica chose, and OA2's swing;
3. the loop filter's response to one DAC pulse (`imprill/loop.py`): the extracted first
   integrator, the second integrator, both DACs, the retimer and the clock buffer, driven through
   SEL with the quantizer as load, and two input pulses that stop the ramp. The model's
   coefficients are fitted to the sampled response, and the fit's residual is printed;
4. 16384 cycles at -3 dBFS with the tone in bin 157 (0.767 MHz, so HD2 and HD3 fall in the
   2.5 MHz band), Hann window, then the same with each error source removed in turn.

It prints sndr_db, hd_max_dbc and the limiting error source (the one whose removal gains most
SNDR), with the fitted loop and every block figure behind them. It also prints ntf_peak_db, the
largest gain of the fitted loop's NTF between 2.5 MHz and 40 MHz, and overload_dbfs, the highest
input level in 0.25 dB steps up to 0 dBFS at which the SNDR stays within 3 dB of its value at
-3 dBFS. The modulator bench runs the same characterisation at its corner beside its transient,
runs the model on its own 160-cycle stimulus, and prints model_error_db, the difference of the
two in-band tones.

The loop-response bench (`benches/loop_response.py`) runs steps 1 and 3 alone at each corner,
with the op-amps' gain for the poles, and prints the fitted loop, ntf_peak_db and the direct
DAC2 step: the pulsed DAC2 cell's current, the step across Rz at the sampling edge and at the
end of the DAC window, and OA2's virtual ground. It carries the ntf_peak row and the Rz fault,
in about 150 CPU s a corner.

`make records` runs the model bench at tt, ss_hot and ss_cold without mismatch and at tt with two
samples, then `benches/model_records.py`, which writes `doc/model_records.md` (SNDR against
level from -60 to 0 dBFS, overload at 0 dBFS and recovery, DWA on and off, the NTF) and the plots
of the datasheet.

## DWA logic through the stock flow

The DWA logic is placed and routed by the OpenROAD flow scripts that come with the machine, on
their ihp-sg13g2 platform (`flow/config.mk`, `flow/constraint.sdc`). `make flow` runs the flow in
`build/flow`, then times the routed block with its extracted parasitics twice: once with the slow
Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), each loaded alone, with the
5 % derate and the propagated clock. It prints the figures of the dwa_flow bench. The run takes
about 3 minutes on 2 cores.

| Port | Constraint |
|---|---|
| clk | 12.5 ns |
| therm[6:0], dwa_en | valid 2.0 ns after the rising edge at the latest, changing 0.26 ns after it at the earliest |
| sel[6:0] | valid 0.55 ns before the falling edge (retimer setup and duty error) |
| dout[2:0] | 6.25 ns before the next rising edge, for the pad and the trace |
| rst_n | not timed, because its release passes the two-stage synchroniser |

| Figure | Value | Limit |
|---|---|---|
| Detailed-route violations | 0 | 0 |
| Setup slack, slow | 0.402 ns | at least 0 |
| Hold slack, slow | 0.299 ns | at least 0 |
| Setup slack, fast | 2.329 ns | at least 0 |
| Hold slack, fast | 0.126 ns | at least 0 |

The figures come from one `signoff sim signoff/imprill.toml dwa_flow` in a clean clone with an
empty HOME at commit 999a83e of the flow's branch. The worst setup path is THERM to SEL at
3.30 ns, within its 3.7 ns window. The worst hold path at both corners is the second stage of the
reset synchroniser. The block has 323 cells (3710 um2) on a 117.9 x 117.9 um die.

## DWA logic tests

The DWA logic is also tested in simulation alone with two benches, beside the co-simulation
test. No process, supply or temperature reaches them, so each is run once.

| Bench | Simulator | What it checks | Figure |
|---|---|---|---|
| dwa_reset (`benches/dwa_reset.sv`) | Icarus Verilog 13 | sel and dout are never unknown once rst_n has been asserted | unknown_outputs |
| dwa_bench (`benches/dwa_bench.sv`, `make dwa-bench`) | Verilator 5 | selection, DOUT and cell use, with the model's ideal loop around the logic | failures |

The reset test runs sixteen copies of the logic side by side.
- Each copy powers up with every register unknown, and rst_n is asserted before the first clock
  edge.
- Each copy releases rst_n at its own phase of the 12.5 ns period. The phases include both clock
  edges and 1 ps either side of each.
- rst_n is asserted again mid-run with the pointer away from 0, and released at the same phase.
- sel and dout are sampled 10 ps after each assertion and at every falling edge, and every
  sample holding x or z is counted.

The DWA bench drives the model for 4900 cycles: DC inputs 0.01 DAC units above the levels of
counts 1 to 6 (exactly on a level, the ideal loop falls into a short limit cycle), a sine at 0.9
of full scale, 210 cycles with dwa_en low, and a ramp from -7 to +7 units. At every falling edge
it checks the following:
- sel holds as many ones as therm.
- The selected cells start at the bench's own reference pointer and wrap modulo 7. With dwa_en
  low, sel must equal therm.
- dout is the count of the previous cycle.
- Within a run of constant count, every 7 consecutive cycles use each cell exactly count times.
- Since the pointer last started from 0, counts adding up to 7m + r have used every cell m
  times, and cells 0 to r-1 once more.

The bench also fails if any count, or a 7-cycle window at counts 1 to 6, never occurs.

| Run | Result |
|---|---|
| `signoff sim signoff/imprill.toml dwa_reset` | unknown_outputs 0 of 3936 samples, 16 release phases |
| the same with the pointer's reset removed (by hand, on a copy) | unknown_outputs 1056 |
| `signoff sim signoff/imprill.toml dwa_bench` | failures 0 over 4900 cycles |
| the same with the dwa_pointer_stuck patch applied to a copy | failures 8223 |

The DWA bench saw 3219 runs of constant count. Of these, 2513 were a single cycle, 42 were 7
cycles or longer, and the longest was 28 cycles, which gave 228 checked windows, at least 11 at
every count. Each bench takes under 2 CPU seconds to run, and building the DWA bench takes about
12 CPU seconds.

## Use

Two commands do the set-up on a fresh machine, from the project's root. Both start with
`make build`, which builds the co-simulation library, the model and the DWA bench with
Verilator, and draws the first integrator into `build/gds/integrator1.gds` (about 40 s).

- `make sim` then runs the modulator at typical with the first integrator extracted. signoff
  prints one line of figures (`modulator tt: tone_dbfs=..., power_mw=..., startup_ns=...`,
  then the swings, the model's tone and error, the trim code and the CPU time), then a line for
  each row that the bench carries (function_tt, function, power, startup, model_agreement) and
  `Not a sign-off`. It takes about 28 minutes on two cores: the transient takes about 26 CPU
  minutes, and the model's block simulations run beside it (the command that `make sim` runs,
  at commit bb995da, took 28 minutes of wall time with 1560 CPU s of transient).
- `make test` then runs every pytest case and `signoff run` on each configuration in
  `signoff/`.

`.ci/run` installs what these need (Debian's make and g++, numpy, pytest and matplotlib from
PyPI), runs `make test` and prints `signoff/pending`. ngspice 45, Verilator, Icarus Verilog,
Yosys, OpenROAD with its flow scripts, KLayout, Magic, netgen and the IHP SG13G2 kit come with the
machine.

These targets run outside CI and write records:

| Target | What it does | Time |
|---|---|---|
| `make layout` | draws `build/gds/integrator1.gds` | seconds |
| `make plot` | renders the layout to `doc/integrator1_layout.png` | seconds |
| `make crossed` | each block's shortest bench at the crossed corners, into `doc/crossed_corners.md` | about 50 minutes on 6 cores |
| `make mismatch-run` | the 160-cycle modulator at tt with two mismatch samples | about 40 minutes on 2 cores |
| `make trim-demo` | the user's trim procedure on the transistor replica at tt (stops part way, see Trim) | about 50 CPU minutes for a whole run |
| `make model`, `make dwa-bench` | build the model and the DWA bench with Verilator | 10 to 20 s each |
| `make flow` | the DWA logic through the stock OpenROAD flow, with its slack | about 3 minutes on 2 cores |
| `make records` | the model's long records and the datasheet's plots, into `doc/model_records.md` | about 10 minutes on 3 cores |
| `make power` | supply power of each block at the four corners | about 90 CPU s a corner |

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD, DVSS | supply | retimer, clock buffer, comparator latches, trim levels and the RCOUT driver |
| INP, INN | in | differential input, 0.6 V common mode, 0.8 V peak differential full scale |
| VCM | in | 0.6 V, output common mode of both integrators |
| VREFP, VREFN | in | 0.74 V and 0.46 V, quantizer ladder (70 mV step, 35 uA) |
| IBIAS | in | 20 uA into the pin, follows 1/R of an rppd resistor |
| IDAC | in | 229 uA (16 DAC1 units) into the pin, follows 1/R of an rppd resistor |
| CLK | in | 80 MHz; comparators decide on the rising edge, the retimer samples on the falling edge |
| TRIM1[2:0], TRIM2[2:0] | in | static CMOS trim codes of the two capacitor arrays, code 3 nominal; TRIM1 also sets the replica |
| RCEN | in | enables the replica RC oscillator for the trim procedure; must be low while converting |
| RCOUT | out | replica oscillator output, a square wave of about 450 ns at code 3; low while RCEN is low |
| SEL[6:0] | in | cell selection from the DWA logic |
| THERM[6:0] | out | thermometer code, held by SR latches for a whole period |

The DWA logic (`rtl/dwa.sv`) takes `clk rst_n dwa_en therm[6:0]` and gives `sel[6:0] dout[2:0]`.
Its pointer and DOUT register on the rising edge, and reset is released through a two-stage
synchroniser.

## Trim

Each integrator's capacitor array is 0.83 C fixed plus 1, 2 and 4 units of 0.058 C, so one code
step moves RC by 5.8 % of nominal and the range covers the kit's RC spread. No integrator node
reaches a pin, so the code is chosen from a replica RC oscillator (`spice/rc_oscillator.sp`). Its
resistor is ten copies of Rin in series and its capacitor is a copy of the C1 array on the TRIM1
pins. One comparator watches the capacitor against 1/3 or 2/3 of AVDD, and an SR latch reverses
the drive at each threshold. The period is a straight line in the code,

    T(k) = a (Cfix/Cunit + k) + b,   a = 2 ln2 x 10 Rin Cunit,   Cfix/Cunit = 0.83/0.058 = 14.31

where b holds the comparator delay and the fixed capacitance of the timing node. The period does
not depend on AVDD, and the comparator's offset cancels to first order.

The user's procedure, at 27 C on the operating supply:

1. Assert RCEN with TRIM1 at 0, and count the rising edges of RCOUT over 16384 CLK cycles
   (204.8 us at 80 MHz). T(0) is the window over the count.
2. Repeat with TRIM1 at 7 for T(7).
3. Compute a = (T(7) - T(0)) / 7 and the first integrator's RC at every code,
   RC(k) = 1.028 a (14.31 + k) / (20 ln2).
4. Set TRIM1 and TRIM2 to the code whose RC lies nearest 28.8 ns. Both arrays have the same
   ratio of fixed part to unit, so one code serves both (R2 C2 is then near 17.8 ns).
5. Take RCEN low. RCOUT is a tone near 2.2 MHz and must never run while the modulator converts.

One count changes T by T^2 over the window, which at typical is 0.9 % of T(7) - T(0) at code 7
and 0.4 % at code 0. `make trim-demo` runs the procedure once on the transistor replica at tt,
outside CI. It has not yet run to the end on the final replica. With the trapezoidal rule, which
it now uses, one whole run (at commit 3771ac8, 11 CPU minutes) stopped with "timestep too small"
on the enable inverter's output after 80 us of the 205 us count at code 0 and after 63 us at
code 7 (`doc/failures.md`).

The factor 1.028 is the drawn first integrator's own RC over its Rin C1 at tt. The replica
copies Rin and C1, but the integrator's RC at 1 MHz also holds the op-amp's finite loop gain and
the 50 ohm source of the testbenches (0.6 %). Over the corners the ratio moves by about
+/-0.4 %. A source impedance other than 50 ohm per side moves the integrator's RC by its share of
Rin (8 kohm).

The testbenches do not count. They time one period at codes 0 and 7, each started from an
initial condition at the lower threshold with crossings interpolated (11 to 13 CPU seconds a
search at tt), and fit the same line. The rc_trim bench then measures both integrators' own RC
from their AC response at 1 MHz, at -40, 27 and 85 C with that code. It also prints the
replica's estimate beside the first integrator's own RC at 27 C (replica_error_pct), and the
components' Rin C1 for comparison.

## Documents

- `doc/design_review.rst`: the review table of the plan, with the run that covers each finding.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/crossed_corners.md`: the crossed-corner runs, written by `make crossed`.
- `doc/datasheet.md`: the datasheet, with its plots in `doc/`.
- `doc/model_records.md`: the model's long records, written by `make records`.
