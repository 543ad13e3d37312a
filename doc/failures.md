# Design failures

Each entry is a failure met while building the first cut: what failed, why, and what changed.

## Trim bench read C1 8 % high
The first RC measurement held the DAC with three cells each way and both switches of the
seventh on. The integrator's RC at code 3 read 31.6 ns against 28.8 ns. The two on switches of
the seventh cell join the virtual grounds through about 2 kohm, and with the op-amp's finite gain
that conductance takes part of the input current past C1. The trim bench now steers the seventh
cell to one side, as in operation, and a DC servo in the bench takes up the one-cell offset.

## Noise bench with the seventh cell split
The same 2.6 kohm path between the virtual grounds multiplied OA1's noise gain about five times
and gave 148 to 206 uVrms. The noise and loop benches steer the seventh cell to one side in both
integrators, each integrator with its own DC servo.

## Trim servo too weak
A unity-gain servo left 118 mV of differential output, outside the VCM +/- 20 mV window. The
servo now has a gain of 1000 with its pole at 0.1 mHz, which crosses over near 50 Hz and is
negligible at the 1 MHz measurement.

## AC source wired backwards
The trim bench first reported every integrator as non-inverting. The AC source of each input was
placed with its plus node on the bench side, which inverts the stimulus. Swapped, the response
has the expected sign, and the measurement now refuses a response of the wrong sign.

## Second integrator's phase margin
With the seventh cell steered to one side, OA2's differential loop had 27.6 to 35.2 degrees of
margin at every corner (int2_loop). Rz and the capacitance at the virtual ground form a pole near
30 MHz in the feedback path. A split seventh cell had hidden it, because its 2.6 kohm across the
virtual grounds damped the loop. A 0.2 pF capacitor across each Rz cancels the pole, and the
margin is now 58.7 to 65.2 degrees (int2_loop at tt, ss_cold and ff_cold).

## Op-amp noise over its budget
OA1 contributes 31.5 to 36 uVrms against its 15 uVrms line. Flicker noise of the input pair
dominates the 1 kHz to 2.5 MHz band. A longer pair (128u/1u) saved only 2.5 uVrms and cost
15 degrees of margin, so it was not kept. The total stays under the 80 uVrms row.

## Loop probes inside the op-amp
The first loop benches broke the loops at zero-valued sources inside the op-amp. A block may hold
no ideal source, and the extracted first integrator will have none. The differential loop is now
found from two AC runs of the whole integrator (input drive, output current injection) and
probed nets. The common-mode loop gain is taken as vs / (vr - vs) from a VCM drive, which assumes
that the CMFB pair treats both gates alike. Against a double injection on a private copy of the
op-amp with its probes, that formula reads 13 to 17 degrees high (CM margin 51 to 60 degrees by
double injection, at every corner). Both stay above the 45 degree row, and the bias is noted in
the bench.

## Full scale 1.2 dB high
The first transistor runs at tt read the -3 dBFS tone at -4.27 dBFS, and a -6 dBFS input at
-7.25 dBFS. A fit of the first integrator's charge balance cycle by cycle gave 15.9 uA of DAC
current against 14.65 uA in a static test, with the virtual grounds at 0.22 V instead of 0.3 V.
The DAC gate line VBD was fed from the IDAC diode through a 100 kohm, 3 pF filter. With about
7 pF of cell gates on it, the supply ramp kicked VBD 50 mV high and it took over a microsecond to
recover, so the cells ran 8 to 10 % strong through the whole record. The filter was replaced by a
2 kohm feed, and VBD now settles within the discarded cycles. The tone reads -3.25 dBFS at tt
(modulator, tt). The diode's noise now reaches the cells unfiltered, which the model must carry
as signal-dependent DAC noise.

## Second integrator past its output range
With a 100 mV step, OA2's outputs swung +/-0.36 V single-ended at -3 dBFS, and a time-domain
model of the ideal loop gave +/-0.4 V between samples, where the DAC2 step through Rz adds to
the integrator's own swing. A class-A output at 1.08 V cannot follow that. The quantizer step is
now 70 mV and the second integrator is scaled by 0.7 (R2 11.86 kohm, 5.6 uA DAC2 cells, VREFP
0.74 V, VREFN 0.46 V). The swing is +/-0.22 V at tt (modulator, tt).

## Transistor run over its CPU budget
The 160-cycle run takes 17 to 32 minutes of CPU a corner against a 10 minute budget, with every
block at transistor level (seven comparators, two op-amps, 18 DAC cells with dummies, seven retimer
flip-flops). The step count is set by the edges of every cycle, and ngspice's own statistics put
87 % of the time in device evaluation (1309 of 1499 s at a 200 ps limit), so only fewer time
points help. We tried these on one deck at tt, the first integrator schematic, all on a machine
running other jobs:

| Variant | CPU, s | tone, dBFS | dwa_errors |
|---|---|---|---|
| gear, 50 ps limit (as before) | 1899 | -3.2396 | 0 |
| gear, 50 ps limit, KLU solver | 1891 | -3.2396 | 0 |
| trapezoidal, 50 ps limit | 1632 | -3.2460 | 0 |
| gear, 100 ps limit | 1808 | -3.2583 | 0 |
| gear, 200 ps limit | 1488 | -3.2501 | 0 |
| trapezoidal, 200 ps limit | 1277 | -3.2485 | 0 |

Every variant keeps the tone within 0.02 dB and dwa_errors at 0, and the CPU times scatter with
the machine's load (the 100 ps run took longer than the 200 ps one by more than the step count
explains). The bench now runs gear with a
200 ps limit. The trapezoidal rule saves another 14 %, but the kit's MOS models have stopped with
"timestep too small" under it before, and a failed corner would void the whole run, so we keep
gear. The peak swing read from the coarser time points is 6 % lower at tt (0.186 against
0.197 V for OA1). With the first integrator extracted (about 700 more capacitors) and the replica
on the block, the same run took 2134 to 2469 s at the four corners in a rehearsal of `.ci/run` on
a loaded machine. It stays over its budget, by more than three times.

## Probe names swallowed by an ngspice variable
The first comparator offset deck built its probe names in a loop, as
`v(xquantizer.xcomparator_$k.second_plus)`. ngspice read `$k.second_plus` as one variable name,
so no vector was found. The deck now writes the seven `let` lines out.

## Vector renamed in the raw file
In the DAC1 matching deck, `let cell = v(select)` was written to the raw file under the name
`v(cell)`, and the post script could not find it. The index is now computed
(`floor(v(select) + 0.5)`), which keeps its own name.

## Output window too tight under mismatch
With mismatch on, OA1's output common mode moved up to 17.2 mV from VCM (tt, one of five
samples) because of the CMFB pair's own offset. That is close to the 20 mV window that the
nominal benches use. The DAC1 matching bench holds each output to VCM +/- 50 mV, which still
catches a servo at its limit or a saturated op-amp.

## DAC1 halves 9 % weak
Splitting each 8u/8u unit source into two 4u/8u halves for the common-centroid row lowered the
unit current from 14.8 to 13.45 uA at tt and raised the virtual-ground common mode by 34 mV. At
equal Vgs the kit's model gives a narrow device less current per micron. The halves are now
4.4u/8u, which puts the unit current within +0.3 % (tt), +1.2 % (ss_hot) and -0.9 % (ff_cold)
of the single device against the same 7.6u reference.

## Second integrator lost its includes
The first extracted int1_loop run stopped with "unknown subckt cap_array", because
integrator2.sp had relied on the includes of integrator1.sp, which the extracted netlist
replaces. integrator2.sp now includes its own blocks.

## First DRC of the drawn core
The kit's DRC deck found 22 TM1.b, 2 M2.b and 3 M3.b errors. The cmim PCell insets its
TopMetal1 plate by -0.04 to 0.42 um depending on size, so plates 1.2 um apart left 1.6 um
notches. Each capacitor column now has one TopMetal1 rectangle, with the gaps filled up to the
output band. Two vbpc via pads 0.04 um apart were merged into one Metal3 connection.

## First LVS of the drawn core
Two opens: the IB connection stopped short of the PMOS mirror's gate wire, and the OUTN strap
to the CMFB sense resistor had been drawn with zero width. Both were mended in the script.

## Replica against the integrator's own RC
The first replica runs read Rin C1 of the first integrator's components within 0.4 %, yet
missed the 1.5 % row by a wide margin: 2.43 to 2.78 % against the integrator's own RC at 27 C
(rc_trim at tt, ss and ff, schematic), and 2.56 to 3.01 % over ten mismatch samples at tt. The
AC figure is Rin C1 times one plus the noise gain over the loop gain at 1 MHz, and the benches'
50 ohm source adds 0.6 %. The replica has neither. With the first integrator extracted the
ratio grew to 2.82 % at tt. The trim search now scales the replica's Rin C1 by 1.028, the
ratio of the extracted integrator at tt, and the user's procedure does the same. The replica
then reads 0.24 to 0.41 % from the integrator's own RC at tt, ss_hot, ss_cold and ff_cold, and
at most 0.68 % over five samples at each of those corners (rc_trim, extracted).

## Replica search stopped at a crossed corner
At ff_hot_low (ff, 1.08 V, 85 C) one mismatch sample of the trim search stopped with "timestep
too small" on node rcen, where the bench drove the RCEN pin through 1 kohm. A 1 pF capacitor on
RCEN cured that deck but made the nominal one at tt stop the same way, and 50 ohm stopped three
runs of 32 at the locked corners. RCEN is a static level in the trim search and in the
modulator run, so those decks now tie it to its level as they tie the trim pins. The user's
procedure (`make trim-demo`) stopped the same way through 1 kohm, 11 us into its count, and now
drives RCEN with a 100 ps edge and no source resistance.

## Replica drew 1.8 uA with RCEN low
At ff_hot_low the modulator bench refused its run, because the replica drew 1842 nA with RCEN
low against the 1 uA limit. With the oscillator off, the inputs of its second and third stages
sit near AVDD, and their 1 um tails leaked 0.41 and 1.21 uA at Vgs = 0 (long devices have a low
threshold in this kit). A 10u/0.13u footer switch on RCEN under both tails cuts the path, and the
replica then draws 229 nA there.

## Common mode of the trim bench under mismatch
At ff_passives_worst (ff MOS, worst-case rppd and cap_cmim) one mismatch sample left the second
integrator's output common mode 20 mV from VCM, outside the 20 mV window of the rc_trim bench,
which then gave no figure. The CMFB's own offset moves the common mode that far. The bench now
holds the common mode to VCM +/- 50 mV, as the DAC1 matching bench does, and keeps 40 mV on the
differential output.

## The user's count stopped on the enable nets
`make trim-demo` counts RCOUT over 16384 CLK cycles at codes 0 and 7, about 205 us each. On the
replica with its footer it stopped near 10 us with "timestep too small", first on node rcen
(RCEN through 1 kohm) and then, with RCEN driven directly, on the enable inverter's output. The
same deck with gmin at 1e-10 stopped at the same place, while rshunt at 1 Gohm and the
trapezoidal rule each ran its first 14 us. The target now uses the trapezoidal rule. A later
whole run with it (commit 3771ac8) got further and still stopped: after 80 us of the count at
code 0 and after 63 us at code 7, each with "timestep too small" on the enable inverter's output,
which drives the gate of the 80 um divider switch. Two more settings were tried on the same
commit and stopped earlier on the same node: the trapezoidal rule with xmu 0.3 after 17 us, and
gear of order 2 with reltol 1e-3 after 5 us. The target stays open, and no period from it is
quoted.

## The model shifted its window history wrongly
The first Verilator build of the model disagreed with the plain Python loop on the same
coefficients after six decisions. The history of the last three DAC windows was shifted with one
assignment pattern (`w = '{drive, w[0], w[1]}`), and Verilator wrote the new value into every
element before reading the old ones. The model now shifts element by element, and the model and
the plain loop give the same decisions on 16384 cycles (`tests/test_model.py`).

## Pulse-response deck without an operating point
The first pulse-response deck of the loop filter found an operating point with all seven
retimer flip-flops high, so every cell was on and the input servo balanced seven units (0.83 V).
A `.nodeset` on the master latches did not hold, and the servo also had the wrong sign, which
drove OA1 to its rail. The deck now sets the master latches with `.ic` from the SEL levels at
t = 0 and senses the second integrator with the sign that closes the loop. Both integrators then
hold their operating point to within 1 uV until the pulse.

## A node named error failed the run
ngspice prints every node of the operating point in its log, and the runner treats a line that
starts with "error" as a failed simulation. The servo's sense node was called `error`. It is now
`sense`.

## The loop fit could not tell the two paths apart
The first pulse-response deck stopped the DAC pulse's ramp with one input pulse of two units.
With the poles fixed, the quantizer-input samples then left the first path (both integrators)
and the second path (the second integrator alone) nearly collinear (condition number 1e4), and
the fit reported a ramp slope of 1.33 at ss_hot where the circuit has 0.9. That loop gave a
false HD3 of -61.1 dBc at one ss_hot sample. Two input pulses of one unit, one and three windows
after the DAC pulse, bring the condition number to 75 and keep the largest response below 7
half-steps. `tests/test_model.py` holds the fit to the ramp slope with 0.1 mV of scatter on every
sample.

## OA2's swing sweep lost its operating point
The first swing deck held OA2 open loop under a servo and swept the target output with reltol
1e-7. At ss_cold with mismatch drawn, gmin and source stepping both failed and ngspice fell back
to a transient operating point, after which one run had taken over 10 CPU minutes and not
finished, so every ss_cold sample of the model bench hung. The swing is now read from OA2 in a
closed loop of gain -4 (25 and 100 kohm rppd), where every point converges. It takes under one
CPU second, and the swing (the output at which the closed-loop gain has fallen to half) reads
1.04 to 1.19 V differential over the corners.

## Harmonic limited by the comparator offsets
With the first comparator (input devices 4u/1u) the model bench's worst in-band harmonic at
ss_hot was -64.6 dBc (HD3, sample 1 of 5) against the limit of -65 dBc. Removing error sources
one at a time in the model showed the cause: without the seven comparator offsets the same
sample read -76.8 dBc, while the DAC1 errors and the loop shape each moved it by under 1 dB. At
OSR 16 the NTF suppresses the quantizer's threshold errors by only about 30 dB at 2.3 MHz, where
HD3 of the 0.767 MHz tone falls. The comparator's input devices are now 8u/1u, which lowered the
pooled offset from 6.3 to 5.5 mV rms at ss_hot (worst of seven 13.0 mV against 16.1 mV) and kept
the delay at 0.95 ns (ss_hot). HD3 at ss_hot then reads -65.4 to -72.9 dBc over the five
samples. The quantizer's input grew from about 167 to 280 fF a side, so the loop and noise
benches now load the second integrator with 285 fF, and the second integrator's phase margin
with the real quantizer as its load fell by under 1 deg. The second-stage pair now adds about as
much offset as the inputs, and would be the next step if more margin is needed.

## A SEL bit lost in the co-simulation at ff_cold
The rehearsal of CI at commit 3771ac8 stopped the modulator bench at ff_cold with one selection
error in cycle 59: THERM held a count of 4 from 0.31 ns after the edge, but SEL ended on cells 2,
3 and 5, which no state of the logic gives, so one bit's change never arrived. THERM was clean,
with no glitch. The new comparator decides within 0.40 ns at ff_cold, so THERM moves right after
the clock edge, where ngspice rejects time steps. We think d_cosim cannot take its Verilator
state back when a step is rejected, and that an output event posted from such a step was lost.
The bench now puts the logic's 3.2 ns in the input bridge and gives d_cosim 10 ps, so the
Verilator model runs 3.2 ns after THERM and CLK move, when the comparators are quiet. SEL reaches
the retimer at the same time as before.

## DAC1 sources at the edge of saturation
The 4.4u/8u halves ran at Vgs - Vt of 0.28 V (tt) to 0.34 V (ss_hot) with Vds near 0.26 V, so at
ss_hot Vds sat 48 mV below Vdsat (single-device deck at the bench's virtual-ground level). We
widened the halves to 14u/8u and the switches to 2u/0.13u. At equal length the Vt term of the
current mismatch stays put, while the wider device lowers Vgs - Vt to 0.15 to 0.18 V and the
wider switch gives about 10 mV more Vds. The dac1_match bench (extracted integrator1) now reads
a worst Vds - Vdsat of 66 mV at ss_hot and 109 to 155 mV elsewhere, and the worst unit error
over 5 samples is 0.61 % at ss_cold. The cost is noise: DAC1's share at 85 C rose from 43 to
50 uVrms at tt, since gm/I went from 7.0 to 11.5.

## DAC2 ratio and the kit's length dependence
A DAC2 unit of 14u/10.8u (DAC1's width, the length setting the ratio) read -1.4 % (ff_cold) to
+3.8 % (ss_cold) against 0.392 of a DAC1 unit, because the kit's length dependence of the
threshold differs between its process corners. Seven 14u/8u devices in a series-parallel group
held the ratio within 0.6 %, but put 5500 um2 of gate on VBD, which then took about 3 us to
settle after the supply ramp. The unit is now one 11.63u/8u device: at DAC1's length the width
shift between 11.63 and 14 um moves the ratio by about 2 % over the corners, and dac1_match
reads -1.1 to +1.0 % (nominal, signed). Note that the width shift is steep here (about 1 % for
0.1 um near 11.7 um), so a drawn DAC2 must keep exactly this width. The integrator2 sinks on
VBD are one DAC2 unit each, which puts OA2's virtual grounds at 0.30 to 0.31 V, as in the first
cut (0.30 to 0.32 V); they were 4.48u/8u beside the 4.4u halves.

## VBD noise at the signal code
With 2k - 7 = 5 the VBD noise moves five cells' worth of current together. On the first cut's
circuit (4.4u/8u halves) the three-code noise bench read 85.9, 90.8 and 80.2 uVrms at tt, ss_hot
and ff_cold (85 C) at that code, against 66.3, 70.3 and 62.2 uVrms balanced. After the DAC1
repair it reads 100.8, 106.4 and 95.2 uVrms, because VBD's share grows with the cells' gm/I: at
tt the two reference diodes give 69.6 uVrms and the bench's IDAC reference resistor 25.0 uVrms.
OA1's share fell from 42.7 to 29.5 uVrms at tt, since the saturated cells no longer load the
virtual grounds. Moving the 2 kohm rppd to the pin side of the diodes took its noise out of VBD
(104.6 uVrms before that move at tt), since the pin's current is forced.

A mirror inside the bias block cannot lower the diodes' share by much, because it copies the
pin device's own relative noise. About 0.3 V across the pin device (high Vov or rppd
degeneration) leaves about a quarter of a cell's noise power, and the mirrored current spread
by 11 % over the corners against the pin in a first sizing. More current from the pin does
work. With the pin current and the number of 14u/8u reference diodes both raised by N (the
bench's reference rppd N times shorter, scratch copies of the bench) the signal code reads:

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 | 100.8 | 106.4 | 95.2 |
| 4 | 82.8 | 88.2 | 77.6 |
| 8 | 76.5 | 81.6 | |
| 16 | 72.8 | 77.7 | 68.0 |

The larger current also speeds VBD up. A bench-side copy of a half (gate on VBD, drain held at
0.28 V) settles within 0.1 % 950 ns after a 20 ns supply ramp at tt with N = 1 (679 ns on the
first cut's circuit), 244 ns with N = 8 and 209 ns with N = 16 (schematic decks outside the
sign-off benches). N = 16 means 228.8 uA into IDAC and 32 reference diodes, and the pin-side rppd
can then shrink to 2u/1u so that the pin stays near VBD + 30 mV.

## DAC1 unit weak against the input
With the reference diodes at DAC1's own 14u/8u, the fitted loop's input gain was 1.028 at tt
and 1.029 to 1.046 at the other corners (`loop_response`), so DAC1's unit carried about 3 % less
than the input's 114 mV over Rin. The cells' tails sit near 0.26 V, below VBD, and the saturated
sources still lose a little current to their lower Vds. At ss_hot the model then held its SNDR
only up to -1.25 dBFS at two of five samples (`model`, before the comparator was merged),
because the loop saw the input 0.25 dB larger. The diodes are now 13.6u/8u, and the input gain
reads 0.994 at tt and 1.009 at ss_cold (`loop_response`), with DAC1's saturation margin at
61.5 mV at ss_hot (`dac1_match`).

## Loop margins at a trim code the chip does not run
The loop benches held both integrators at trim code 3, while the replica chooses code 6 at
ff_cold. Run at codes 0 and 7 (extracted, int1_loop at commit 2ef39fa), the first integrator's
differential margin at ff_cold was 49.4 deg at code 0 and 44.3 deg at code 7, under the locked
45 deg, because the larger C1 raises the feedback factor from 0.78 to 0.83. The benches now run
both integrators at codes 0 and 7 and judge the worse.

## Common-mode margin read from two probes
The common-mode margin came from vs/(vr - vs), an AC at the VCM pin read against the sense node.
The loop is not opened there, and the CMFB pair's tail moves with the injection, so the ratio
read high: at ff_cold it gave 66.1 deg at code 3, where a voltage and current double injection
at the CMFB pair's gates gives 50.3 and 50.1 deg at codes 0 and 7 (extracted, the old op-amp). The benches now copy the netlist
they are given, move the gates of the CMFB pair to a node of their own and inject between it and
the sense node. In the extracted first integrator the pair is eight separate fingers, and every
MOS gate on xoa_ncms is moved, so the copy fails if that net ever reaches a channel.

## A common-mode loop that starts with an unstable pair
At ss_cold the double injection first stopped the bench: the phase at 1 MHz was -170 deg with a
loop gain of 734. Swept from 1 kHz, the loop gain is flat at 1100 up to 100 kHz and then passes a
resonance near 600 kHz where its phase rises by 180 deg, which is the signature of a
right-half-plane pair in the circuit with the CMFB opened. The input pair's own common-mode path
(output, C1, virtual grounds, tail) closes a positive loop when the CMFB is gone. The closed loop
is stable, and the distance from -180 deg at crossover is still the margin, so the benches take
the phase modulo 360 deg and sweep the common-mode loop from 1 kHz.

## Solver notes inside a printed figure
At tt, code 7, the operating point needed gmin stepping, and ngspice's note on stderr landed in
the middle of the line "sink0_vds = ..." of the log, so the figure could not be read. The loop
benches now print their operating-point figures into a file of their own.

## Thin headroom under the first stage
The fold sinks sat 29 mV above Vdsat at ss_cold and the NMOS cascodes 33 mV at ss_hot. Only 0.50 V
of Vgs of the output NMOS lay under the first-stage output at ss_hot, while the sinks (4 um long,
in strong inversion) need 0.27 V and the cascodes 0.16 V. A narrower output NMOS (40u instead of
60u) at a higher current (about 830 uA a side at tt, from 500 uA) raises that node, twice as wide
cascodes (12u) need less Vds, and the cascode bias diode (6u) runs at the cascodes' current
density. The sinks now keep 64 mV at ss_cold and the cascodes 83 mV at ss_hot (extracted).
Each op-amp now draws 2.13 mA at tt against 1.48 mA before (operating point at code 3, schematic),
so the two take 1.55 mW more. The outputs' common mode sits up to 15.7 mV from VCM at ss_cold
(7.9 mV before), still inside the loop benches' 20 mV window.

## Miller capacitance against the fold pole
The first integrator's margin at ff_cold, code 7, was limited by the fold node, where the
cascodes carry only 30 uA into the input pair's and sinks' drain capacitance. In schematic runs
at ff_cold, code 7, a nulling resistor of 5.5 squares instead of 3.5 moved the op-amp's gain
crossing to 1.4 GHz and left 5 deg, 2.5 squares gained nothing, and 50 % more output-stage
current alone gave 1.5 deg. The Miller capacitors grew from 0.36 to 0.49 pF. Since the output
stage is faster too, OA1's ugb at ss_hot fell only from 318 to 307 MHz, and the margin at
ff_cold, code 7, is 61 deg (extracted). The sense bypass grew from 150 to 290 fF, which moves the
sense network's pole and zero further below the common-mode crossover. With the other changes the
common-mode margin at ss_hot rose from 48 to 58 deg.

## Noise-transfer peak of the slow corner's loop
With the op-amp retuned and DAC2 at its ratio, the loop fitted to the transistor pulse response
peaked at 17.3 dB out of band at ss_hot and 13.9 dB at ss_cold, against the 13 dB row
(`loop_response` at the four corners, trim codes 0, 0, 3 and 6). The pulse deck's probes showed
the cause. The direct DAC2 step across Rz reaches only 69 of its 90 mV by the sampling edge at
ss_hot, because Rz Cz (about 1.3 ns there) and OA2's settling both delay it, and OA2's virtual
ground first moves against the step. The first path's earliest coefficient fell from its
designed 0.46 to 0.06. Three changes were tried on copies at tt and ss_hot:
- Rz 15 % longer: 19.5 dB at ss_hot. A larger Rz also lengthens Rz Cz and adds to the first
  path through R2.
- Rz 30 % longer: 24.9 dB.
- Cz at 0.1 pF: 10.5 dB at ss_hot and 9.3 dB at tt, but OA2's margin fell to 48.1 deg at ff_cold
  against the 50 deg project row. 0.14 pF gave 12.85 dB at ss_hot.

Cz is now 0.125 pF. The peak is 8.3 to 11.9 dB at the four corners and OA2's margin at least
51.6 deg (`signoff sim` of loop_response and int2_loop at the four corners, on a copy with this
change, before the comparator was merged).

## Comparator offsets taken with the latches in reset
The offset bench swept a DC input with CLK low, so only the preamp and gain stage decided the
crossing, and the model was fed offsets without the latch. With a gain of only 1.96 ahead of the
latch at ss_hot, the latch's own offset added about 3 mV rms at the input. The offset bench now
runs the quantizer's ladder under seven comparators, each with its own input, clocked at 80 MHz
through the clock buffer. Each input is moved cycle by cycle against the comparator's decision,
25.6 mV at the first edge and halved at every edge, by a behavioural integrator on the bench
side, so eleven decisions bracket every threshold within 0.05 mV. One sample takes about 45 s.
The model bench takes the same clocked thresholds. Measured this way, the previous comparator's
thresholds pooled to 7.8 mV rms over five ss_hot samples, with the worst of seven at 11.1 to
18.1 mV, against 5.5 mV rms from the DC sweep.

## Three-stage comparator too slow after a full-scale step
The first cut of the new chain (first-stage loads 9.9 kohm, second pair 10u/1u on 10.5 kohm,
third pair 6u/0.7u) gave a gain of 6.2 at ss_hot, but the delay bench read 8 wrong decisions and
a delay of 13.2 ns there, one period late. After the bench's 0.6 V step at the falling edge, the
latch input 6.25 ns later read -0.03 mV against +30 mV settled for a 5 mV overdrive, because the
second stage's output had reached only a quarter of its final value. The first stage now runs
at twice the current on lower resistances (1.5 kohm sources, 3.5 kohm loads), so its output
node settles in time with a 16u/1u second pair, and the second and third stages run on
8.4 kohm loads. The latch input then reaches about 70 % of its final value at 6.25 ns at
ss_hot, with no wrong decisions and a delay of 0.86 ns.

## Harmonic missed with the clocked offsets at ss_hot
With the first working three-stage comparator (gain 7.0 at ss_hot, 3 kohm source resistors of
1u x 11.3u, 5.5 kohm loads of 2u x 42u, second pair 10u/1u) the clocked offsets pooled over
five ss_hot samples were 4.9 mV rms, and the model's worst in-band harmonic was -64.4 dBc (HD3,
sample 2). A DC mismatch run with one device group drawn at a time (16 seeds, ss_hot, latch
excluded) gave 2.7 mV rms from the input devices, 1.8 mV from the source resistors, 1.8 mV from
the first-stage loads and 1.9 mV from the second pair. The source resistors (now 4u x 22.6u)
and loads (6u x 80u) were widened and the second pair grown to 16u/1u, which gave 0.4, 0.6 and
1.5 mV for those groups. The clocked offsets now pool to 3.5 mV rms at ss_hot, and the worst
harmonic over the five samples is -67.0 dBc. The input devices are now the largest source of
offset, and growing them would load the second integrator further.

## Harmonic margin after the loop repairs
With the comparator, the op-amp, the DACs and Cz merged, the worst in-band harmonic is
-65.28 dBc (HD3) at ss_hot sample 4, against -65 dBc and short of the 2 dB aimed for (the
rehearsal of `.ci/run` at commit ee18075; -65.94 dBc at commit d2bad67, before the CMFB tail
diode moved the op-amps' common mode). Run with the model's noise seeds 2 to 6, the same
sample's parameters at d2bad67 gave -64.2 to -66.3 dBc, so the margin lies within the scatter
of the noise. Removing the comparator offsets gives -78.5 dBc and removing the DAC1 errors leaves
-65.7 dBc, so the offsets limit it, and within them the first-stage input devices (2.7 mV rms of
about 3.5 mV). Two attempts are recorded above (-64.4 and -67.0 dBc before the merge). Larger
input devices were not tried this round: they would add to OA2's load, whose margin at ff_cold
(51.2 deg) and the slow corner's NTF peak (12.2 dB) have little room left.

## A SEL bit held by the co-simulation at ff_cold
The rehearsal at commit ee18075 stopped at the modulator bench at ff_cold: "DWA logic disagrees
with its reference: 4 selection and 0 DOUT errors". THERM, DOUT and the count were right, but
the logic's SEL3 rose with SEL1 at 1303.28 ns, 3.28 ns after the clock edge, and stayed high
until cycle 108. With CLK and THERM through bridges of the same 3.2 ns, the pointer's update
and THERM's reached the logic 0.25 ns apart at ff_cold, where the new comparator decides in
0.29 ns. The first update briefly selected cells 1 to 3 from the new pointer and the old count,
its SEL edges made ngspice reject steps around the second update, and SEL3's fall was lost, as
in the earlier loss at ff_cold. CLK now reaches the logic 2 ns after its edge, when THERM still
holds the old count at the logic's inputs, and THERM 3.2 ns after it moves, so the two updates
stay at least 1.5 ns apart at every corner. With that change the bench ran at the four corners
with dwa_errors 0 (`signoff sim signoff/imprill.toml modulator` at commit 7f9a307).

## OA1's cascodes at the hot crossings
At the crossed corners (`make crossed`, int1_loop) the NMOS cascodes of OA1 keep only 12.5 mV
over Vdsat at tt_hot_high (1.32 V, 85 C) and sit 47.9 mV below it at ff_hot_low (ff, 1.08 V,
85 C), against 84 mV at ss_hot. The fold sinks keep at least 63.5 mV there, and the margins
stay at 65 deg and more differential and 51 deg and more in common mode. The cascode gate comes
from a diode over a triode device, while the cascodes' drains sit at the output stage's gate
level, and the two move apart when hot. That is where the margin goes; why the fast, low-supply
crossing loses most has not been analysed. Not mended yet.

## Output common mode under mismatch
In `make mismatch-run` at commit 7f9a307, sample 2 converts correctly (tone -2.987 dBFS,
dwa_errors 0), but OA2's output common mode settles 16.6 to 20.6 mV below VCM, so the common
mode never stays inside the bench's 20 mV window and start-up reads the end of the record. The
op-amp's common mode is sensitive to the balance of its CMFB: about 10 mV for 1 um of the
CMFB tail diode's 15.2 um (int1_loop at three corners, schematic), so a few percent of current
mismatch in that loop moves it by as much. The start-up row is judged without mismatch, where
the common mode sits within 10 mV of VCM. Not mended yet: a CMFB with more gain at DC would hold
it.
