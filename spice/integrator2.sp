.include opamp.sp
.include cap_array.sp
.include dac_array.sp

.subckt integrator2 INP INN OUTP OUTN SELQ0 SELQ1 SELQ2 SELQ3 SELQ4 SELQ5 SELQ6 SELQB0 SELQB1 SELQB2 SELQB3 SELQB4 SELQB5 SELQB6 TRIM0 TRIM1 TRIM2 VCM VBD IB AVDD AVSS

* INPUT RESISTORS
* 11.86 kohm: the second integrator is scaled to the 70 mV quantizer step
XR2p INP vgp AVSS rppd w=1u l=45.77u b=0
XR2n INN vgn AVSS rppd w=1u l=45.77u b=0

* DELAY-COMPENSATION ZERO
* Rz of 5.5 kohm in series with C2 gives the direct DAC2 term of 0.875 half-steps
XRzp OUTP zp AVSS rppd w=1u l=21.14u b=0
XRzn OUTN zn AVSS rppd w=1u l=21.14u b=0

* Rz BYPASS
* 0.125 pF across Rz cancels the pole that Rz makes with the virtual-ground capacitance, which
* alone left OA2 near 30 degrees of margin. It also delays the direct DAC2 step by Rz Cz, and at
* 0.2 pF that delay lifted the NTF peak of the slow corner's loop to 17.3 dB; 0.1 pF left OA2
* at 48 degrees at ff_cold.
XCzp OUTP zp cap_cmim w=9.13u l=9.13u
XCzn OUTN zn cap_cmim w=9.13u l=9.13u

* INTEGRATING CAPACITORS
* C2 of 1.5 pF at code 3
XC2p zp vgp TRIM0 TRIM1 TRIM2 AVSS cap_array wf=14.35u wu=7.563u
XC2n zn vgn TRIM0 TRIM1 TRIM2 AVSS cap_array wf=14.35u wu=7.563u

* DAC2
* Wired in the opposite sense to DAC1: SELQk high sinks cell k from vgn. 5.6 uA units, 0.392 of
* a DAC1 unit, at DAC1's own length
Xdac2 vgn vgp SELQ0 SELQ1 SELQ2 SELQ3 SELQ4 SELQ5 SELQ6 SELQB0 SELQB1 SELQB2 SELQB3 SELQB4 SELQB5 SELQB6 VBD AVSS dac_array

* COMMON-MODE SINK
* One DAC2 unit (5.6 uA) a side holds the virtual grounds near 0.3 V, where OA2's tail keeps its
* margin. Each side then carries about 25 uA with DAC2's 3.5 units, as the first cut did with
* 8 uA sinks and its weak DAC2.
XMsinkp vgp VBD AVSS AVSS sg13_lv_nmos w=11.63u l=8u ad=3.373p as=3.373p pd=23.84u ps=23.84u
XMsinkn vgn VBD AVSS AVSS sg13_lv_nmos w=11.63u l=8u ad=3.373p as=3.373p pd=23.84u ps=23.84u

* OP-AMP
xoa vgn vgp OUTP OUTN VCM IB AVDD AVSS opamp

* WIRE ESTIMATES
* Cwire_dac2 came out of the shared DAC files: the 25 fF of each output bus, and half of the
* seven 5 fF cell tails, which reach a virtual ground through whichever switch is on. The
* dummy cells' tails float, so their estimates carried no load and were dropped.
Cwire_vgp vgp AVSS 40f
Cwire_vgn vgn AVSS 40f
Cwire_dac2p vgp AVSS 42.5f
Cwire_dac2n vgn AVSS 42.5f
Cwire_outp OUTP AVSS 40f
Cwire_outn OUTN AVSS 40f
.ends integrator2
