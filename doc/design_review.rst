Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, and a second
set of cases was raised later against the same plan. Each finding below gives the failing case, its
severity, what was changed and the test or run that now covers it. "Open" means the part that would
cover it is not built yet, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - OA2's virtual ground at 0.37 V leaves its PMOS tail out of saturation at ss_cold and 1.08 V.
     - serious
     - An 8 uA NMOS sink on each side of the second integrator's virtual ground, mirrored from
       IDAC, sets it to 0.30 V.
     - ``int2_loop`` prints ``vg2_cm_v`` and ``tail_vds_margin_mv`` at every corner, and its phase
       margin rows are judged at ss_cold.
   * - R2
     - With 150 mV steps the outer comparators need a 0.45 V differential, past the preamp's
       linear range, and lose their gain at ss_cold.
     - serious
     - Every preamp pair at 0.6 V common mode, degenerated NMOS pairs with an rppd source
       resistor on each device. The step is now 70 mV (VREFP 0.74 V, VREFN 0.46 V), which leaves
       the outer thresholds at +/-0.21 V, well inside the linear range (see R6).
     - ``comparator`` bench: delay of all seven comparators at their own thresholds, worst printed.
   * - R3
     - A pointer registered on the falling edge races the retimer, so the wrong cells are driven
       while the count stays right.
     - serious
     - Pointer and DOUT register on the rising edge. The comparators' SR latches hold THERM across
       that edge. Every bridge delay is set in the deck.
     - ``modulator`` compares the retimed selection with a reference DWA every cycle from the end
       of reset and exits with an error, giving no figure, unless ``dwa_errors`` is 0.
   * - R4
     - The loop-gain crossover is beta times the op-amp's own UGB, so it reads 185 to 198 MHz for a
       220 MHz op-amp.
     - serious
     - ``ugb_mhz`` estimates the crossover of the op-amp's own differential gain in its
       integrator load. The estimate reads high above 100 MHz against the gain at the op-amp's
       input gates. The op-amp budget rises to 370 MHz at tt and 270 MHz at ss.
     - ``int1_loop`` prints ``ugb_mhz`` and ``beta``. The loop gain T comes from an input drive and
       an output current injection in the same deck, with no source inside the op-amp, and
       ``ugb_mhz`` is where T / beta crosses unity, assuming a reciprocal network around the
       op-amp. Beta includes the op-amp's own input capacitance.
   * - R5
     - The noise budget left out the DAC cells and the lift, which give 65 to 76 uVrms before the
       op-amp.
     - serious
     - Rin of 8 kohm, rppd lift of 72 kohm, DAC1 sources at Vov of 0.2 V or more.
     - ``noise`` prints each contributor next to ``vn_uvrms``.
   * - R6
     - The second integrator swings to 0.89 V differential between samples.
     - serious
     - Second integrator scaled by 2/3 (R2 8.3 kohm, Rz 5.5 kohm, C2 1.5 pF, 8 uA cells). The
       first transistor run still showed OA2 at +/-0.36 V single-ended and a time-domain model of
       the loop gave +/-0.4 V between samples, past a class-A output at 1.08 V. The quantizer
       step dropped to 70 mV and the second integrator was scaled by 0.7 again (R2 11.86 kohm,
       5.6 uA DAC2 cells), which gave +/-0.22 V.
     - ``modulator`` prints ``int1_swing_v`` and ``int2_swing_v`` at every corner. The model
       bench measures OA2's swing at its own corner and sample, and the model clips OA2's output
       there.
   * - R7
     - With seven cells a fixed DAC code leaves a net current, so the noise and loop benches have
       no operating point.
     - serious
     - Three cells each way and a differential DC servo below 100 Hz in each integrator's bench.
       The seventh cell is steered to one side and the servo takes up its current, because both of
       its switches on join the virtual grounds through about 2.6 kohm, which multiplied OA1's
       noise gain about five times and hid a phase-margin fault of OA2.
     - ``noise``, ``int1_loop``, ``int2_loop`` and ``rc_trim`` print no row figure unless both
       outputs sit within VCM +/- 20 mV.
   * - R8
     - The clock's duty error eats 0.25 ns of the half-period logic window.
     - minor
     - The logic is designed for 3.2 ns at the slow corner with a 5 % derate.
     - ``dwa_flow``: setup and hold slack at the slow and fast Liberty corners with the 5 % derate.
       THERM to SEL takes 3.30 ns at the slow corner against the 3.7 ns window. The
       co-simulation gives the logic a 3.2 ns output delay.
   * - R9
     - A third of the 2/s term comes through Rz, and DAC2 must be wired against DAC1.
     - minor
     - Integrator2 steers DAC2 into the opposite virtual ground.
     - ``modulator`` ``function`` rows, and ``model_agreement``: the model runs on the modulator
       bench's own stimulus with its loop fitted to the transistor pulse response at that corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model would take its loop coefficients from the design table, so a slip such as Rz
       built at twice its value (a loop oscillating near fs/2) would leave the model's SNDR
       high while the tone rows still pass.
     - serious
     - The model must derive its loop coefficients at each corner from the sampled response of
       the transistor loop to one DAC pulse, real delays included.
     - The model bench fits its loop to the pulse response of the transistor loop filter at its
       own corner and sample. The planted fault ``rz_doubled`` draws both Rz at twice their
       length and fails the ``sndr`` row.
   * - S2
     - The trim procedure asks for the code whose measured RC is nearest nominal, but no pin
       shows RC, so a user with a slow chip cannot find the code.
     - serious
     - A replica RC oscillator on the TRIM1 pins (RCEN, RCOUT). The user counts RCOUT over a
       CLK window at codes 0 and 7 and sets TRIM1 = TRIM2 to the code nearest nominal (README,
       Trim).
     - ``rc_trim`` and the modulator bench choose their code from the oscillator alone (see R10).
       ``make trim-demo`` runs the user's count on the transistor replica at tt, outside CI.
   * - S3
     - No row limits ``dwa_errors``, so a pointer that never advances passes every row.
     - serious
     - The modulator bench exits with an error, printing no figure, unless ``dwa_en`` is high in
       every checked cycle and the retimed selection and DOUT agree with the reference in every
       cycle from the end of reset.
     - ``modulator`` at every corner (``dwa_errors`` and ``dout_errors`` printed). The planted
       fault ``dwa_pointer_stuck`` holds the pointer at 0 and is caught by the co-simulation
       test of the logic.

Third review
------------

The third review covered the trim measurement through the pins, the drawn first integrator and
the model.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A replica oscillator with two comparators loses its budget to their offsets and delay. On a
       slow die with RC at 1.128 of nominal the code chosen leaves the integrator 6.7 % low at
       27 C and 7.6 % low at -40 C. The lower threshold at 1.08 V is also out of a plain pair's
       input range.
     - serious
     - One comparator whose threshold the latch moves between two levels symmetric about
       AVDD/2, so its offset cancels to first order. The code comes from the straight line through
       the periods at codes 0 and 7 with the designed Cfix/Cunit ratio, which removes the delay
       and any fixed node capacitance.
     - ``rc_trim`` chooses its code from the oscillator at every corner and prints
       ``replica_error_pct`` against the integrator's own RC (row ``replica_error``, 1.5 %).
       The row ``replica_mismatch`` runs it with 5 fixed-seed samples. The replica's Rin C1 is
       scaled by 1.028, the extracted integrator's own RC over its Rin C1 at tt, which the replica
       cannot see (``doc/failures.md``).
   * - R11
     - A trim search that steps all eight codes to a settled period costs 4 to 6 CPU minutes and
       runs 36 times in a sign-off run.
     - serious
     - Benches time one period at codes 0 and 7 only, each from an initial condition at the lower
       threshold, with interpolated crossings. The user's count of RCOUT over a CLK window runs
       once, outside CI.
     - The README records each bench's CPU time at tt and CI's wall time. The model bench's block
       simulations take 49 to 83 CPU s and its pulse response 104 to 113 s. ``make trim-demo``
       runs the user's procedure on transistors at tt, and has not yet run to its end.
   * - R12
     - Comparing the model with every error source off against the ideal loop within 0.5 dB fails
       a correct model, because the sampled loop at a slow corner differs from (2, -1).
     - minor
     - The model is compared with a plain simulation of the same sampled coefficients, and with the
       ideal loop only when given the ideal coefficients.
     - ``tests/test_model.py``: the model against a plain direct-form loop with a sampled
       coefficient set, and against the textbook loop with the ideal coefficients, within 0.05 dB
       of SNDR and tone.
   * - R13
     - Under a layout fault only nets labelled in the top cell can be probed, so a planted slip
       would void ``int1_loop`` and ``noise`` instead of failing a row.
     - minor
     - The layout labels vgp, vgn and the op-amp's CMFB sense node as non-pin labels in the top
       cell.
     - The layout fault ``dac1_bias_on_dummies`` names LVS as its check. ``int1_loop``,
       ``noise``, ``dac1_match``, ``rc_trim`` and ``modulator`` run on the extracted netlist at
       every corner, and the noise bench groups the extracted devices by their nets.

Fourth review
-------------

The fourth review read the built modulator as a whole, once every row of the specification
passed, and ran single benches at single corners. A review of the repair plan followed it
(R23 to R27). R19 and R21 are answered by the model's next round of work and are not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The first integrator's margin was judged at trim code 3, but the replica chooses code 6 at
       ff_cold, where the extracted margin was 44.7 deg (44.2 deg at code 7).
     - serious
     - The loop benches run both integrators at codes 0 and 7 and judge the worse. OA1's output
       stage runs at about 830 uA a side (504 before), its cascodes are twice as wide, and its
       Miller capacitors grew from 0.36 to 0.49 pF.
     - ``int1_loop`` and ``int2_loop`` print ``pm_code0_deg`` and ``pm_code7_deg`` at every
       corner, and ``pm_deg`` is the lower. Project rows hold 50 deg.
   * - R15
     - DAC1's sources sat at Vds 0.250 V against Vdsat 0.298 V at ss_hot.
     - moderate
     - Halves of 14u/8u (Vgs - Vt 0.15 to 0.18 V) with 2 um switches, and a reference of the same
       device. DAC1's own noise rose from 43 to 50 uVrms at tt and 85 C.
     - ``dac1_match`` prints ``vds_margin_mv``, the worst of the fourteen halves and the
       reference, held at 50 mV at every corner.
   * - R16
     - DAC2's units were 12 % weak against 0.392 of DAC1's unit.
     - serious
     - DAC2's unit is one 11.63u/8u device at DAC1's length. A unit of DAC1's width with its
       length setting the ratio missed by up to 4.2 % over the corners, because the kit's
       length dependence differs between its process corners (``doc/failures.md``).
     - ``dac1_match`` prints ``dac2_ratio_error_pct``, held at 2 % at every corner.
   * - R17
     - The common-mode margin read from two probes was 13 deg higher than a double injection.
     - serious
     - The CM loop is opened at the CMFB pair's gates in a private copy of the netlist that
       signoff gives, schematic or extracted, and measured by voltage and current injection,
       T = (Tv Ti - 1)/(Tv + Ti + 2). The sense bypass grew from 150 to 290 fF for lead.
     - ``int1_loop`` and ``int2_loop`` print ``cm_pm_deg`` at codes 0 and 7, held at 50 deg.
   * - R18
     - VBD's noise moves every cell and scales with 2k - 7, which the balanced bench never saw.
     - serious
     - The noise bench runs the balanced code, 2k - 7 = 5 and full scale, and ``vn_uvrms`` is the
       worse of the first two. VBD is made quieter at its source (R24).
     - ``noise`` prints ``vn_balanced_uvrms``, ``vn_signal_uvrms`` and ``vn_fullscale_uvrms``.
   * - R19
     - The model's tone cannot tell a wrong loop from a right one.
     - serious
     - Not built yet: a row on the loop's shape, the sampled quantizer input against the model
       replayed on the transistors' own decisions.
     - None yet.
   * - R20
     - The model's comparator offsets left out the latch.
     - serious
     - Each threshold is found as a clocked decision with the latch running: seven comparators on
       one ladder, each with its own input, moved against its own decision at every edge, eleven
       edges bracketing it within 0.05 mV. The model takes these thresholds. Two resistor-loaded
       stages ahead of the latch raise its gain to 8.4 to 26.5.
     - ``comparator_offset`` prints ``offset_mv`` with the latch, 5 samples at every corner, and
       ``comparator`` prints ``gain_before_latch``, held at 5. The harmonic row holds with these
       offsets, at -65.3 dBc at worst, short of the 2 dB aimed for (``doc/failures.md``).
   * - R21
     - No transistor record puts a harmonic in band, and DAC switching is not modelled.
     - serious
     - Not built yet: each DAC cell's switching charge in the model, and a long transistor record
       with HD2 and HD3 in band beside the model.
     - None yet.
   * - R22
     - The transistor loop's direct step never appeared at the sampling edge, and the NTF peaked
       at 14.5 dB at ss_hot.
     - serious
     - DAC2 at its ratio (R16). The pulse deck probes Rz's node, DAC2's switch currents and OA2's
       virtual ground. The direct step is delayed by Rz Cz and OA2's settling, so Cz fell from
       0.2 to 0.125 pF (``doc/failures.md``).
     - ``loop_response`` prints ``ntf_peak_db`` and the direct step at every corner, and the
       model bench ``ntf_peak_db`` and ``overload_dbfs`` with 5 samples.
   * - R23
     - A 12 dB NTF row would fail the designed loop itself.
     - serious
     - The NTF row is a gross check at 13 dB, and stability margin is judged by ``overload_dbfs``
       at -1 dBFS.
     - Project rows ``ntf_peak``, ``ntf_peak_samples`` and ``overload``.
   * - R24
     - An RC filter cannot quieten VBD in band.
     - serious
     - VBD is the gate of 32 diode-connected copies of a DAC1 half, fed with 16 units of current
       (229 uA at the IDAC pin), so its noise share at 2k - 7 = 5 fell from 70 to 21 to
       24 uVrms. Start-up also waits for a DAC1 unit current.
     - ``noise`` at the signal code; ``modulator`` prints ``startup_dac_ns`` and
       ``startup_ns`` is the later of it and the common mode.
   * - R25
     - The noise bench's servos clamped at 0.2 V.
     - serious
     - The servos reach 0.9 V and 0.6 V, and the VCM +/- 20 mV window check stays for each code.
     - ``noise`` prints each code's output levels.
   * - R26
     - Miller capacitance alone would cut OA1's ugb by 11 to 25 %.
     - serious
     - The second pole was raised with output-stage current, and the Miller capacitance grew by
       a third. OA1's ugb, by the two-drive estimate, is 319 MHz at ss_hot and 535 MHz at
       ss_cold.
     - Project row ``oa1_ugb_design`` at 250 MHz at ss_hot and ss_cold.
   * - R27
     - CI time, with clocked comparator searches in every model run.
     - moderate
     - The modulator bench runs its block simulations beside its transient, the Rz fault is aimed
       at ``loop_response`` at four corners, and the seven thresholds are searched side by side.
     - The README records CI's wall time.
