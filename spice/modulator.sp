* integrator1 is not included here: it arrives with the sign-off netlist, schematic or extracted
.include integrator2.sp
.include quantizer.sp
.include retimer.sp
.include clock_buffer.sp
.include bias.sp
.include rc_oscillator.sp

.subckt modulator AVDD AVSS DVDD DVSS INP INN VCM VREFP VREFN IBIAS IDAC CLK
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM2_0 TRIM2_1 TRIM2_2 RCEN RCOUT
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6

* BIAS
Xbias IBIAS IDAC vbd ib1 ib2 AVDD AVSS bias

* LOOP FILTER
Xint1 INP INN out1p out1n
+ selq0 selq1 selq2 selq3 selq4 selq5 selq6 selqb0 selqb1 selqb2 selqb3 selqb4 selqb5 selqb6
+ TRIM1_0 TRIM1_1 TRIM1_2 VCM vbd ib1 AVDD AVSS integrator1
Xint2 out1p out1n out2p out2n
+ selq0 selq1 selq2 selq3 selq4 selq5 selq6 selqb0 selqb1 selqb2 selqb3 selqb4 selqb5 selqb6
+ TRIM2_0 TRIM2_1 TRIM2_2 VCM vbd ib2 AVDD AVSS integrator2

* QUANTIZER
Xquant out2p out2n VREFP VREFN clkc THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6
+ AVDD AVSS DVDD DVSS quantizer

* CLOCKS AND RETIMING
Xclock CLK clkc clkr DVDD DVSS clock_buffer
Xretime SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 clkr
+ selq0 selq1 selq2 selq3 selq4 selq5 selq6 selqb0 selqb1 selqb2 selqb3 selqb4 selqb5 selqb6
+ DVDD DVSS retimer

* RC REPLICA
* On the TRIM1 pins, so it measures the code that the first integrator uses
Xreplica RCEN RCOUT TRIM1_0 TRIM1_1 TRIM1_2 AVDD AVSS DVDD DVSS rc_oscillator

* WIRE ESTIMATES
* The integrator outputs run from the loop filter to the quantizer across the block
Cwire_out1p out1p AVSS 30f
Cwire_out1n out1n AVSS 30f
Cwire_out2p out2p AVSS 60f
Cwire_out2n out2n AVSS 60f
.ends modulator
