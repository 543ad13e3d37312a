# imprill datasheet

imprill is a continuous-time second-order sigma-delta modulator for one I/Q channel of a
narrowband receiver baseband, on IHP SG13G2 at 1.2 V. It samples at 80 MHz and converts a
2.5 MHz band (OSR 16) into a 3-bit code at 80 MS/s, with a full scale of 0.8 V peak differential.
The loop filter is two active-RC integrators, each around a two-stage fully differential op-amp
with a continuous-time CMFB. A flash quantizer of seven comparators decides on the rising clock
edge, a retimer drives seven NRZ current-steering cells in each DAC on the falling edge, and a
direct DAC path into the second integrator compensates the half-period loop delay. The DAC cells
are rotated by data-weighted averaging (DWA), and both integrating capacitors are 3-bit
cap_cmim arrays set by static pins.

## Block diagram

```
 INP/INN ─Rin─┬─[ OA1, C1 array ]──R2──┬─[ OA2, Rz ∥ Cz + C2 array ]──┬─► 7 comparators ─► THERM[6:0]
              │                        │                              │   (rppd ladder,         │
            DAC1 (7 cells)          DAC2 (7 cells)                    │    rising edge)         ▼
              ▲                        ▲                                                 DWA logic
              └──────── SELQ[6:0] ◄── retimer (7 flip-flops, falling edge) ◄── SEL[6:0]   DOUT[2:0] ─►

 RCEN ─► replica RC oscillator (10 Rin, copy of the C1 array on TRIM1) ─► RCOUT   (off while converting)
```

The first integrator (op-amp, DAC1, input and lift resistors, C1 arrays) is drawn and
extracted. It measures 184.3 x 149.3 um.

![Drawn first integrator](integrator1_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | analog supply |
| DVDD, DVSS | supply | retimer, clock buffer, comparator latches, trim levels and the RCOUT driver |
| INP, INN | in | differential input, 0.6 V common mode |
| VCM | in | output common mode of both integrators |
| VREFP, VREFN | in | quantizer ladder references |
| IBIAS | in | op-amp bias current, into the pin |
| IDAC | in | DAC reference current, into the pin |
| CLK | in | sampling clock; comparators decide on the rising edge, the retimer samples on the falling edge |
| TRIM1[2:0], TRIM2[2:0] | in | static trim codes of the first and second capacitor arrays; TRIM1 also sets the replica |
| RCEN | in | replica oscillator enable, low while converting |
| RCOUT | out | replica oscillator output, low while RCEN is low |
| SEL[6:0] | in | cell selection from the DWA logic |
| THERM[6:0] | out | thermometer code, held by SR latches for a whole period |

The DWA logic (`rtl/dwa.sv`, synthesised to sg13g2_stdcell) has the ports below.

| Port | Direction | Function |
|---|---|---|
| clk | in | CLK |
| rst_n | in | asynchronous reset, released through a two-stage synchroniser |
| dwa_en | in | high rotates the cells; low passes THERM to SEL |
| therm[6:0] | in | from THERM |
| sel[6:0] | out | to SEL, combinational from THERM and the registered pointer |
| dout[2:0] | out | output code, the count of ones in THERM, registered on the rising edge |

## Operating conditions

| Parameter | Value |
|---|---|
| AVDD, DVDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| CLK | 80 MHz, 50 % duty cycle within 2 % |
| VCM | 0.6 V |
| VREFP, VREFN | 0.74 V and 0.46 V (70 mV quantizer step, 35 uA ladder current) |
| IBIAS | 20 uA, made as a fixed voltage across an rppd resistor |
| IDAC | 229 uA (16 DAC1 units), made as a fixed voltage across an rppd resistor, so the DAC currents follow 1/R |
| Input common mode | 0.6 V |
| Full scale | 0.8 V peak differential; the ideal loop is free of overload up to -2.9 dBFS |
| Source impedance | 50 ohm per side, as in every testbench |

## Performance

Three sources stand behind the figures. "Extracted" means the drawn first integrator with its
extracted capacitance and every other block as schematic, which is what every transistor bench
simulates. "Schematic" means that the bench does not use the first integrator. "Model" means the
real-number model of the next section, run with the parameters that the model bench measures on
the extracted transistors at the same corner and mismatch sample.

Every figure below comes from one rehearsal of the project's CI (`signoff run` on
`signoff/imprill.toml`) at commit ee18075, unless its row names another run. The modulator's
rows come from `signoff sim` of its bench at the four corners at commit 7f9a307, after the
co-simulation's clock delay was changed (README, Results). Model figures are
the worst of 5 fixed-seed mismatch samples at each corner. Margins are the worse of trim codes 0
and 7, the codes that bound the replica's choice, and noise the worse of the balanced DAC code
and 2k - 7 = 5, the largest weight a -3 dBFS signal reaches in most cycles.

| Parameter | Condition | Value | Limit | Corner | Source |
|---|---|---|---|---|---|
| Peak SNDR | -3 dBFS, 0.767 MHz, 2.5 MHz band | 60.28 dB | at least 55 dB | ss_hot (61.73 dB at ss_cold) | model |
| Peak SNDR | the same | 61.69 dB, 63.47 dB | | tt, ff_cold | model |
| Largest in-band harmonic | -3 dBFS, DWA on, DAC1 errors of the extracted array | -65.28 dBc (HD3) | at most -65 dBc | ss_hot (-67.30 tt, -68.20 ss_cold, -68.32 ff_cold) | model |
| Overload | highest level with SNDR within 3 dB of its -3 dBFS value | -1.0 dBFS | at least -1 dBFS (project) | ss_hot, ss_cold, ff_cold (-0.75 tt) | model |
| NTF peak out of band | loop fitted to the transistor pulse response | 12.21 dB | at most 13 dB (project) | ss_hot (8.84 to 10.13 elsewhere) | extracted, fitted |
| In-band tone | -3 dBFS, 1.25 MHz, 128 cycles | -3.04 dBFS | -3.5 to -2.5 dBFS | tt | extracted |
| In-band tone | the same | -2.97, -2.88, -3.05 dBFS | -4 to -2 dBFS | ss_hot, ss_cold, ff_cold | extracted |
| Model against transistors | in-band tone on the same 160-cycle stimulus | 0.010 to 0.058 dB | at most 0.5 dB | every corner | model and extracted |
| Power | converting at -3 dBFS | 9.92 mW | at most 16 mW | tt | extracted |
| Power | the same | 7.25, 7.18, 13.56 mW | | ss_hot, ss_cold, ff_cold | extracted |
| Start-up | from the supply ramp until both integrators hold their common mode and a DAC1 unit current has settled within 0.1 % | 282 ns | at most 400 ns | ss_cold (163 to 238 ns elsewhere) | extracted |
| Input-referred noise | 1 kHz to 2.5 MHz, 85 C, worse of two DAC codes | 78.3 uVrms | at most 80 uVrms | ss_hot (73.3 tt, 68.6 ff_cold) | extracted, estimate from .noise |
| OA1 unity-gain bandwidth | in its integrator load, worse trim code, two-drive estimate | 319.5 MHz | at least 200 MHz | ss_hot (535.7 MHz ss_cold) | extracted |
| Phase margin, first integrator | differential, common mode by double injection | 61.8 deg, 58.5 deg | at least 45 deg | worst corner (ff_cold, ss_hot) | extracted |
| Phase margin, second integrator | differential, common mode by double injection | 51.2 deg, 66.2 deg | at least 45 deg | worst corner (ff_cold, ss_hot) | extracted |
| Comparator delay | clock edge to valid THERM, worst of seven | 0.86 ns | at most 2 ns | ss_hot (0.83 ns ss_cold) | schematic |
| Comparator gain ahead of the latch | worst of seven | 8.4 | at least 5 (project) | ss_hot | schematic |
| Integrator RC error | code chosen at 27 C, -40 to 85 C | 5.42 % | at most 7 % | ss_hot, ss_cold | extracted |
| Replica against the integrator's RC | codes 0 and 7, 27 C | 0.87 % | at most 1.5 % | ss_hot, ss_cold | extracted |
| DAC1 sources over Vdsat | worst of fourteen halves and the reference | 61.5 mV | at least 50 mV (project) | ss_hot | extracted |
| DAC2 unit against 0.392 of DAC1's | | 1.08 % | at most 2 % (project) | ss_hot | extracted |
| DWA logic, THERM to SEL | slow Liberty, 5 % derate | setup slack 0.402 ns | at least 0 | 1.08 V, 125 C | stock OpenROAD flow |
| DWA logic | routed | 0 violations, 323 cells | 0 | | stock OpenROAD flow |
| Drawn first integrator | DRC, LVS | 0 errors, matched | | | KLayout deck of the kit, LVS, commit 7f9a307 |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient.

The unity-gain bandwidth is a two-drive estimate. The bench drives the integrator's input, then
injects current into both outputs in antiphase, and separates the op-amp's gain on the
assumption that the network around it is reciprocal. Above 100 MHz this reads high, so the gain
measured at the op-amp's input gates in the same load crosses unity lower than the table shows,
and the margin over 200 MHz is smaller. No bench of the project measures the gain at the gates
yet.

## Real-number model

The model (`model/modulator_model.sv`, run by Verilator) is the loop filter as a state-space
update per clock period, with the DWA logic of `rtl/dwa.sv` itself selecting the DAC cells. Its
voltages are in quantizer half-steps (35 mV) and its DAC levels in units, so that one cell moves
the DAC by 2. Per period it computes

    q1 = p1 q1 + b1 w[n-1] + b2 w[n-2] + b3 w[n-3]        first integrator
    r1 = p2 r1 + q1                                      second integrator, first path
    r2 = p2 r2 + e1 v[n-1] + e2 v[n-2]                   second integrator, direct DAC2 path
    y  = r1 - r2, clipped at OA2's swing
    w  = g (u + noise) - sum over cells of (+/-1)(1 + error_k),   v = 2 count - 7

and each comparator decides on y plus its offset and a seeded noise draw. The coefficients
b1 to b3, e1, e2 and g are fitted at each corner and sample to the sampled response of the
transistor loop filter to one DAC pulse: the extracted first integrator, the second integrator,
both DACs, the retimer and the clock buffer, driven through SEL, with the quantizer as load. The
poles p1 and p2 come from the op-amps' own DC gain, and the op-amps' bandwidth and every real
delay shape the fitted response. The other parameters come from short block simulations in the
same run: the seven DAC1 unit currents of the extracted array, the seven comparator offsets, the
comparator's noise from .noise, the input-referred noise from .noise (injected as a white
sequence with 1/16 of its power in band), and OA2's swing in closed loop.

The transistor loop's sampled response differs from the design table's (2, 3, 4, ...): it reads
1.71, 2.70, 3.83 at tt and 1.48, 2.59, 3.51 at ss_hot (`loop_response` in the rehearsal). The
pulse deck probes Rz's node, the pulsed DAC2 cell's switch currents and OA2's virtual ground,
and they give the cause. DAC2's cell switches within 0.2 ns of its window and at its designed
ratio, and the direct step across Rz is 83 mV at tt and 78 mV at ss_hot at the sampling edge,
of 96 and 93 mV by the end of the window. The step across Rz is delayed by Rz Cz and by OA2's
own settling, and while OA2 settles its virtual ground moves with the step (6.6 mV at tt,
11.2 mV at ss_hot), which takes that much back from the quantizer's input. The first path's
earliest coefficient is delayed the same way, through OA1 and R2 into Rz: 0.42 at tt and 0.18 at
ss_hot against 0.46 designed. With Cz at its first 0.2 pF the NTF's out-of-band gain peaked at
17.3 dB at ss_hot, and with 0.125 pF it peaks at 8.8 to 12.2 dB over the corners, against
12.04 dB at fs/2 for the ideal loop.

![Noise transfer function](ntf.png)

With every error source off the model agrees with a plain direct-form loop on the same
coefficients, and with the ideal coefficients with the textbook loop with NTF (1 - z^-1)^2, each
within 0.05 dB of SNDR and tone (`tests/test_model.py`; the runs here gave identical decisions). On the modulator bench's own 160-cycle stimulus its in-band
tone agrees with the transistors within 0.010 to 0.041 dB at the four corners (model_agreement,
limit 0.5 dB).

## SNDR and spectrum

The table gives the model's SNDR against input level, without mismatch, from `make records`
(at commit 7f9a307; `doc/model_records.md` has every level). The band is 2.5 MHz, the record 16384
points with a Hann window and the tone at 0.767 MHz.

| Input | tt | ss_hot | ss_cold |
|---|---|---|---|
| -60 dBFS | 7.1 dB | 3.5 dB | 4.7 dB |
| -42 dBFS | 25.5 dB | 21.1 dB | 24.1 dB |
| -30 dBFS | 35.8 dB | 34.9 dB | 35.4 dB |
| -21 dBFS | 45.9 dB | 43.8 dB | 44.6 dB |
| -12 dBFS | 54.7 dB | 52.9 dB | 53.4 dB |
| -6 dBFS | 61.1 dB | 59.4 dB | 59.2 dB |
| -3 dBFS | 63.0 dB | 61.6 dB | 62.4 dB |
| 0 dBFS | 42.6 dB | 42.9 dB | 37.8 dB |

Peak SNDR is reached near -3 dBFS, and the SNDR stays within 3 dB of it up to -0.75 to -1 dBFS
(overload_dbfs, model bench). At 0 dBFS the loop overloads: over a 4096-cycle stretch 36 to 40 %
of the codes sit at 0 or 7 and SNDR falls to 38 to 41 dB. OA2's clipping keeps the loop bounded,
and once the input falls back to -6 dBFS no code at either end follows within the next 64 cycles
(`doc/model_records.md`).

![SNDR against input level](sndr_vs_level.png)

![Output spectrum at -3 dBFS](spectrum.png)

## Trim procedure

The integrating capacitors are 0.83 C fixed plus 1, 2 and 4 units of 0.058 C, so one code moves
RC by 5.8 % of nominal. No integrator node reaches a pin, so the code is chosen from a replica RC
oscillator on the TRIM1 pins, whose period is a straight line in the code and does not depend on
AVDD. At 27 C on the operating supply:

1. Assert RCEN with TRIM1 at 0, and count rising edges of RCOUT over 16384 CLK cycles. T(0) is the
   window over the count.
2. Repeat with TRIM1 at 7 for T(7).
3. Compute a = (T(7) - T(0)) / 7 and the first integrator's RC at every code,
   RC(k) = 1.028 a (14.31 + k) / (20 ln 2).
4. Set TRIM1 and TRIM2 to the code whose RC lies nearest 28.8 ns.
5. Take RCEN low. RCOUT is a tone near 2.2 MHz and must never run while the modulator converts.

The integrator RC then stays within 5.42 % of nominal from -40 to 85 C at every corner
(rc_trim, limit 7 %), and the replica's estimate lies within 0.87 % of the integrator's own RC
without mismatch and 1.18 % over 5 mismatch samples at tt (limit 1.5 %), in the CI rehearsal at
commit ee18075.

## Data-weighted averaging

A multi-bit DAC is as linear as its unit cells match. A cell 0.5 % off turns the DAC's
nonlinearity straight into in-band harmonics, because the DAC sits where the loop has no gain to
suppress it. DWA uses the cells in rotation: each code selects the cells that follow the last
ones used, wrapping modulo 7, so every cell is used equally over time and the mismatch error is
shaped by a first-order high-pass. The logic is a ones counter, a pointer adder and the XOR of
two thermometer codes (the complement on a wrap), with the pointer registered on the rising edge
and THERM held by the comparators' latches across it. No dither is added.

The model shows what DWA buys on the extracted DAC1 array's own mismatch (two tt samples, worst
unit error 0.49 and 0.71 %, `make records` at commit 7f9a307):

| Sample | SNDR, DWA on | SNDR, DWA off | Worst harmonic, DWA on | Worst harmonic, DWA off |
|---|---|---|---|---|
| tt sample 1 | 64.8 dB | 59.8 dB | -80.2 dBc (HD3) | -62.1 dBc (HD2) |
| tt sample 2 | 62.9 dB | 60.4 dB | -73.6 dBc (HD3) | -63.6 dBc (HD2) |

With DWA on, the remaining HD3 comes mostly from the comparator offsets, not from DAC1.

The logic closes timing in the stock OpenROAD flow with sg13g2_stdcell: routed with no violation,
setup slack 0.402 ns and hold slack 0.299 ns at the slow Liberty corner (1.08 V, 125 C), 2.329
and 0.126 ns at the fast one (1.32 V, -40 C), with a 5 % derate (dwa_flow, CI rehearsal at
commit ee18075, with THERM's hold checked from 0.26 ns after CLK). THERM to SEL takes
3.30 ns at the slow corner against the 3.7 ns left of the half period after THERM's 2 ns and the
retimer's 0.55 ns. The block has 323 cells.

![DWA on and off](dwa_on_off.png)

## Power

Power by block, from `make power` (`benches/power_split.py`) at commit 7f9a307: the loop
filter, quantizer, clock buffer and retimer run for 8 periods with a fixed DAC code and the
comparators clocked, each block on its own supply source, averaged over the last 4 periods. The
first integrator is extracted. The DWA logic's own power is not simulated here.

| Block | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| First integrator (OA1, DAC1, lift) | 2.57 mW | 1.89 mW | 1.86 mW | 3.51 mW |
| Second integrator (OA2, DAC2, CM sink) | 2.54 mW | 1.87 mW | 1.84 mW | 3.47 mW |
| Quantizer, preamps and gain stages (AVDD) | 4.27 mW | 3.03 mW | 2.99 mW | 5.96 mW |
| Quantizer latches (DVDD) | 0.04 mW | 0.04 mW | 0.03 mW | 0.06 mW |
| Clock buffer | 0.07 mW | 0.06 mW | 0.06 mW | 0.09 mW |
| Retimer | 0.02 mW | 0.02 mW | 0.02 mW | 0.03 mW |
| Reference ladder | 0.01 mW | 0.01 mW | 0.01 mW | 0.01 mW |
| IBIAS and IDAC currents | 0.30 mW | 0.27 mW | 0.27 mW | 0.33 mW |
| Total | 9.83 mW | 7.17 mW | 7.08 mW | 13.45 mW |

The op-amps' output stages run at about 830 uA a side at tt for their second pole, the
comparators' first stages at about 80 uA a device for their gain and settling ahead of the latch,
and the DAC reference at 16 units of current for VBD's noise.

The bias block draws no supply current of its own: its mirrors are fed from the IBIAS and IDAC
pins. The whole modulator's power in its 160-cycle transistor run is in the performance table,
and the power row (limit 16 mW at tt) is judged there.

## Mismatch

Mismatch is drawn with the kit's mismatch models and fixed seeds (5 samples a corner). Matched
devices are separate instances, and the DAC1 cells are split into halves placed in common
centroid with dummies. The worst element of each sample, from the CI rehearsal at commit
ee18075:

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Worst comparator threshold error of seven, clocked | 21 mV (3 x 7 mV) | 6.43 mV | 7.48 mV | 5.88 mV | 5.48 mV | schematic |
| Worst DAC1 unit-current error of seven | 1.5 % (3 x 0.5 %) | 0.71 % | 0.61 % | 0.90 % | 0.86 % | extracted |
| Replica against the integrator's RC | 1.5 % | 1.18 % | | | | extracted |
| Largest in-band harmonic | -65 dBc | -67.30 dBc | -65.28 dBc | -68.20 dBc | -68.32 dBc | model |
| Peak SNDR | 55 dB at ss | 61.69 dB | 60.28 dB | 61.73 dB | 63.47 dB | model |

The comparator thresholds are clocked decisions with the latch running, and include the
ladder's mismatch. At the worst sample, ss_hot sample 4, the model reads HD3 of -65.28 dBc, and
-78.5 dBc with the comparator offsets removed (a run of the model on that sample's parameters at
commit d2bad67, where the same sample read -65.94 dBc). The offsets limit the harmonic there,
and within them the first-stage input devices, at about 2.7 of 3.5 mV rms.

## Against the third-order, OSR-8 original

imprill follows the architecture of J.-F. Huang, Y.-C. Lai, W.-C. Lai and R.-Y. Liu, "Chip Design
of a Low-Voltage Wideband Continuous-Time Sigma-Delta Modulator with DWA Technology for WiMAX
Applications" (Circuits and Systems, vol. 2, 2011): an active-RC loop filter (Section 3.2), a
flash quantizer of preamp-plus-latch comparators (Section 3.3), current-steering NRZ DACs with a
half-period delay (Section 3.4), DWA by a pointer adder and the XOR of two thermometer codes
(Section 3.5) and binary-weighted capacitor trim (Section 3.6). That design is third order with
a 4-bit quantizer at 160 MHz and OSR 8 (Section 2). We chose second order at 80 MHz and OSR 16
for these reasons:

- Stability margin. A third-order single-loop NTF must keep its out-of-band gain low to stay
  stable, which a 3-bit quantizer leaves little room for. The second-order loop with
  (1 - z^-1)^2 is free of overload up to 5 of 7 steps (-2.9 dBFS). The loops fitted to the
  transistors, whose first sample lies 8 to 26 % below the design table's, still convert at
  -3 dBFS with 60 to 65 dB of SNDR at every corner and sample of the model bench.
- One op-amp fewer. Each integrator, with its op-amp, DAC and bias, takes about 2.5 mW at tt
  (`make power` at commit 7f9a307, extracted), and its op-amp a share of the noise budget. A
  third integrator would add a third op-amp and DAC.
- Op-amp bandwidth after extraction. The first op-amp's own unity-gain bandwidth in its
  integrator load must be at least 200 MHz at the slow corner for an 80 MHz clock, and that
  requirement grows with the clock. By the loop bench's two-drive estimate, which reads high
  above 100 MHz (Performance), the drawn and extracted first integrator reaches 319.5 MHz at
  ss_hot at the worse trim code (CI rehearsal at commit ee18075); the earlier op-amp reached
  320 MHz at code 3 (CI rehearsal at commit 4292120), where the schematic with wire estimates gave 347 MHz
  (the last CI run before the core was drawn, recorded in the README at commit 344883c). That
  supports 80 MHz with the half-period DAC delay and its compensation, but not the 160 MHz of
  the original, so the band is 2.5 MHz at OSR 16 rather than 10 MHz at OSR 8.

## Plots

| Plot | Made by |
|---|---|
| `sndr_vs_level.png`, `spectrum.png`, `dwa_on_off.png`, `ntf.png` | `make records` (`benches/model_records.py`), from the model bench's parameters at tt, ss_hot and ss_cold and two tt mismatch samples |
| `integrator1_layout.png` | `make plot` (`layout/plot.py`) |
