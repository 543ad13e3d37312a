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
co-simulated through ngspice's d_cosim and a Verilator build of the RTL. Measurements and the
command testbenches are Python (`imprill/`, `benches/`).

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the build machine, which this
project needs but does not contain. `signoff run signoff/imprill.toml` simulates every bench at the
corners that the locked limits name and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While parts of the specification are still
missing, the verdict is SIGNOFF OPEN, and `signoff/pending` lists every row, cell and fault that
is not met or not built yet, each with its reason. One planted fault is in place so far
(`tests/faults/dwa_pointer_stuck.patch`, a DWA pointer that never advances), and signoff checks
that the logic's co-simulation test catches it.

| Corner | Process | Supply | Temperature | rppd, cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | worst case |
| ss_cold | ss | 1.08 V | -40 C | worst case |
| ff_cold | ff | 1.32 V | -40 C | best case |

## Results

The figures were made by one `signoff run signoff/imprill.toml` in a clean clone (`.ci/run`).
Each row names its bench, and "schematic" means first-cut transistors with junction areas and
estimated wire loads. The rows that the specification asks to be extracted (ugb, noise) are still judged on the
schematic, because the first integrator is not drawn yet. No figure below comes from a model.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench, source |
|---|---|---|---|---|---|---|
| In-band tone, -3 dBFS at 1.25 MHz (function_tt, function) | -3.5 to -2.5 dBFS at tt, -4 to -2 elsewhere | -3.24 | -2.98 | -3.20 | -3.36 | modulator, schematic |
| Power | at most 16 mW at tt | 5.14 | 3.77 | 3.68 | 7.02 | modulator, schematic |
| Start-up from the supply ramp | at most 400 ns | 172 | 229 | 250 | 133 | modulator, schematic |
| OA1 unity-gain bandwidth in its integrator load (ugb) | at least 200 MHz at ss | 513 | 347 | 527 | 800 | int1_loop, schematic |
| First integrator phase margin | at least 45 deg | 56.7 | 64.1 | 57.3 | 47.0 | int1_loop, schematic |
| First integrator CM phase margin | at least 45 deg | 67.9 | 63.9 | 66.0 | 69.7 | int1_loop, schematic |
| Second integrator phase margin | at least 45 deg | 58.7 | 60.9 | 62.7 | 56.3 | int2_loop, schematic |
| Second integrator CM phase margin | at least 45 deg | 75.8 | 72.7 | 73.7 | 77.5 | int2_loop, schematic |
| Input-referred noise, 1 kHz to 2.5 MHz at 85 C | at most 80 uVrms | 65.5 | 69.8 | as ss_hot | 61.2 | noise, schematic, estimate from .noise |
| The same at the corner's own temperature (information) | | 60.9 | 69.8 | 60.2 | 53.3 | noise, schematic, estimate from .noise |
| Comparator delay, worst of seven | at most 2 ns at ss | 0.64 | 0.99 | 1.06 | 0.46 | comparator, schematic |
| RC error after trim, worst of -40, 27 and 85 C | at most 7 % | 4.46 | 4.72 | 4.72 | 3.96 | rc_trim, schematic |
| Peak SNDR, harmonics, model agreement | | | | | | model not built |

The locked rows name fewer corners for the noise and comparator benches, so two information rows
of the project's own (stretch rows, which gate nothing) run both benches at every corner too.
The modulator bench also prints, at every corner, `dwa_errors` and `dout_errors` (0 in every run
above, and the bench gives no figure otherwise), the peak single-ended swing of each integrator
(0.20, 0.25, 0.24 and 0.19 V for OA1, 0.18, 0.26, 0.25 and 0.17 V for OA2, in the corner order of
the table) and the trim codes it chose at 27 C (3 and 3 at tt, 0 and 0 at both ss corners, 7 and 6
at ff_cold). int2_loop prints the second integrator's virtual-ground common mode (0.29 to
0.32 V) and OA2's tail Vds margin (85 mV at ss_cold). The noise bench splits the total by
contributor; at tt and 85 C these are DAC1 42.4, OA1 33.8, Rin 30.2, second stage 14.9, lift 10.2
and bias 9.6 uVrms.

The CPU time of the 160-cycle transistor run (`transient_cpu_s`, one ngspice process on one
core, the trim search not included) is recorded as a benchmark, not as a test. Its budget is
10 minutes.

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| CPU time of the 160-cycle run, s | 1027 | 1034 | 1149 | 1076 |

These come from the same `.ci/run` as the table above. An earlier run of the same circuits on a
more heavily loaded machine took 1289 to 1388 s. Both are over the 10 minute budget, and the
entry in `doc/failures.md` says what was tried.

## Use

Two commands do the set-up on a fresh machine, from the project's root:

- `make sim` builds the co-simulation library and runs the modulator at typical, printing its
  figures.
- `make test` runs every pytest case and then `signoff run` on each configuration in `signoff/`.

`make layout` draws the first integrator into `build/gds/integrator1.gds` (`make test` does this
first), and `make plot` renders it to `doc/integrator1_layout.png`.

`.ci/run` installs what these need (Debian's make and g++, numpy and pytest from PyPI), runs
`make test` and prints `signoff/pending`. ngspice 45, Verilator, Yosys and the IHP SG13G2 kit come
with the machine.

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD, DVSS | supply | retimer, clock buffer, comparator latches, trim levels and the RCOUT driver |
| INP, INN | in | differential input, 0.6 V common mode, 0.8 V peak differential full scale |
| VCM | in | 0.6 V, output common mode of both integrators |
| VREFP, VREFN | in | 0.74 V and 0.46 V, quantizer ladder (70 mV step, 35 uA) |
| IBIAS | in | 20 uA into the pin, follows 1/R of an rppd resistor |
| IDAC | in | 14.3 uA into the pin, follows 1/R of an rppd resistor |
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
outside CI.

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
