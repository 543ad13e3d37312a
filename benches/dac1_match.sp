* dac1_match: DAC1 unit currents of integrator1 from its input pins
.include spice/bias.sp

* SUPPLIES
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* REFERENCE CURRENTS
* 1 V across a kit rppd, mirrored into each pin, so the currents follow the resistor corner
VRIB  rib  0 1.0
XRIB  rib  ribs 0 rppd w=1u l=192.3u b=0
VSIB  ribs 0 0
FIB   avdd ibias VSIB 1
RFIB  avdd ibias 10Meg
VRID  rid  0 1.0
XRID  rid  rids 0 rppd w=1u l=268.9u b=0
VSID  rids 0 0
FID   avdd idac VSID 1
RFID  avdd idac 10Meg
* IB2 has no op-amp here and sinks from AVDD
Xbias ibias idac vbd ib1 avdd avdd 0 bias

* COMMON MODE
VVCM  vcms 0 0.6
RVCM  vcms vcm 200

* DC SERVO
* Holds the differential output at zero by moving the differential input. The DC gain of
* 1000 leaves about 0.8 mV at the outputs, and tanh bounds the input to +/-0.8 V.
BSERVO servo 0 v = 0.8*tanh(1000*v(o1p, o1n)/0.8)
EINP  inp_s vcms servo 0 0.5
EINN  inn_s vcms servo 0 -0.5

* PIN CURRENTS
* The C1 arrays carry no DC current, so the two pin currents differ by the DAC1 differential
* current less the lift imbalance, which is the same at every step. Rin does not enter.
VSENSEP inp_s inp 0
VSENSEN inn_s inn 0

* CELL SELECTION
* Step k of the sweep steers cell k alone to the vgp side and the other six to vgn.
VSELECT select 0 0
BSEL0 selq0 0 v = abs(v(select) - 0) < 0.5 ? v(dvdd) : 0
BSEL1 selq1 0 v = abs(v(select) - 1) < 0.5 ? v(dvdd) : 0
BSEL2 selq2 0 v = abs(v(select) - 2) < 0.5 ? v(dvdd) : 0
BSEL3 selq3 0 v = abs(v(select) - 3) < 0.5 ? v(dvdd) : 0
BSEL4 selq4 0 v = abs(v(select) - 4) < 0.5 ? v(dvdd) : 0
BSEL5 selq5 0 v = abs(v(select) - 5) < 0.5 ? v(dvdd) : 0
BSEL6 selq6 0 v = abs(v(select) - 6) < 0.5 ? v(dvdd) : 0
BSELB0 selqb0 0 v = v(dvdd) - v(selq0)
BSELB1 selqb1 0 v = v(dvdd) - v(selq1)
BSELB2 selqb2 0 v = v(dvdd) - v(selq2)
BSELB3 selqb3 0 v = v(dvdd) - v(selq3)
BSELB4 selqb4 0 v = v(dvdd) - v(selq4)
BSELB5 selqb5 0 v = v(dvdd) - v(selq5)
BSELB6 selqb6 0 v = v(dvdd) - v(selq6)

* INTEGRATOR
* trim code 3
Xint1 inp inn o1p o1n selq0 selq1 selq2 selq3 selq4 selq5 selq6
+ selqb0 selqb1 selqb2 selqb3 selqb4 selqb5 selqb6 dvdd dvdd 0
+ vcm vbd ib1 avdd 0 integrator1

.control
set num_threads=1
save v(select) i(vsensep) i(vsensen) v(vcm) v(o1p) v(o1n) xint1.vgp xint1.vgn
dc vselect 0 6 1

* OPERATING POINTS
* The post script derives the unit currents and checks the output window.
let cell = floor(v(select) + 0.5)
let difference = i(vsensep) - i(vsensen)
let out_p = v(o1p) - v(vcm)
let out_n = v(o1n) - v(vcm)
let vg_cm = (v(xint1.vgp) + v(xint1.vgn))/2
let vg_diff = v(xint1.vgp) - v(xint1.vgn)
set filetype=binary
write dac1_match.raw cell difference out_p out_n vg_cm vg_diff
.endc
.end
