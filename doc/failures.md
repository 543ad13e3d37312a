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
double injection, at every corner). Both stay above the 45 degree row, and the known bias is
printed in the bench.
