.include opamp.sp
.include cap_array.sp
.include dac1.sp

.subckt integrator1 INP INN OUTP OUTN SELQ0 SELQ1 SELQ2 SELQ3 SELQ4 SELQ5 SELQ6 SELQB0 SELQB1 SELQB2 SELQB3 SELQB4 SELQB5 SELQB6 TRIM0 TRIM1 TRIM2 VCM VBD IB AVDD AVSS

* INPUT RESISTORS
* 8 kohm: 28 uVrms of the noise budget, and 100 uA differential at full scale
XRinp INP vgp AVSS rppd w=1u l=30.87u b=0
XRinn INN vgn AVSS rppd w=1u l=30.87u b=0

* COMMON-MODE LIFT
* 72 kohm from AVDD adds 12.5 uA, which holds the virtual grounds at 0.3 V against the DAC1 sink.
* Each is drawn as four 35.375 um strips in series, interleaved with Rin.
XRliftp AVDD vgp AVSS rppd w=0.5u l=141.5u b=0
XRliftn AVDD vgn AVSS rppd w=0.5u l=141.5u b=0

* RESISTOR DUMMIES
* End strips of the Rin and lift row, shorted to AVSS
XRdummyl AVSS AVSS AVSS rppd w=0.5u l=35.375u b=0
XRdummyr AVSS AVSS AVSS rppd w=0.5u l=35.375u b=0

* INTEGRATING CAPACITORS
* C1 of 3.6 pF at code 3
XC1p OUTP vgp TRIM0 TRIM1 TRIM2 AVSS cap_array wf=22.26u wu=11.745u
XC1n OUTN vgn TRIM0 TRIM1 TRIM2 AVSS cap_array wf=22.26u wu=11.745u

* DAC1
* SELQk high sinks cell k from vgp, which raises OUTP
Xdac1 vgp vgn SELQ0 SELQ1 SELQ2 SELQ3 SELQ4 SELQ5 SELQ6 SELQB0 SELQB1 SELQB2 SELQB3 SELQB4 SELQB5 SELQB6 VBD AVSS dac1

* OP-AMP
xoa vgn vgp OUTP OUTN VCM IB AVDD AVSS opamp
.ends integrator1
