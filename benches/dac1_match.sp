* dac1_match: DAC1 and DAC2 unit currents from the integrator pins, and the DAC sources' Vds margin
.include spice/integrator2.sp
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
XRID  rid  rids 0 rppd w=1u l=16.806u b=0
VSID  rids 0 0
FID   avdd idac VSID 1
RFID  avdd idac 10Meg
Xbias ibias idac vbd ib1 ib2 avdd 0 bias

* COMMON MODE
VVCM  vcms 0 0.6
RVCM  vcms vcm 200

* DC SERVO
* Holds the differential output at zero by moving the differential input. The DC gain of
* 1000 leaves about 0.8 mV at the outputs, and tanh bounds the input to +/-0.8 V.
BSERVO servo 0 v = 0.8*tanh(1000*v(o1p, o1n)/0.8)
EINP  inp_s vcms servo 0 0.5
EINN  inn_s vcms servo 0 -0.5
BSERVO2 servo2 0 v = 0.8*tanh(1000*v(o2p, o2n)/0.8)
EI2P  i2p_s vcms servo2 0 0.5
EI2N  i2n_s vcms servo2 0 -0.5

* PIN CURRENTS
* The C1 arrays carry no DC current, so the two pin currents differ by the DAC1 differential
* current less the lift imbalance, which is the same at every step. Rin does not enter. The
* integrator2 pins carry DAC2's differential current and the sinks' imbalance in the same way.
VSENSEP inp_s inp 0
VSENSEN inn_s inn 0
VSENSE2P i2p_s i2p 0
VSENSE2N i2n_s i2n 0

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

* INTEGRATORS
* Trim code 3, both driven by the same selection. Integrator2 gets its own servo and pin
* currents, so DAC2's units come out the same way as DAC1's.
Xint1 inp inn o1p o1n selq0 selq1 selq2 selq3 selq4 selq5 selq6
+ selqb0 selqb1 selqb2 selqb3 selqb4 selqb5 selqb6 dvdd dvdd 0
+ vcm vbd ib1 avdd 0 integrator1
Xint2 i2p i2n o2p o2n selq0 selq1 selq2 selq3 selq4 selq5 selq6
+ selqb0 selqb1 selqb2 selqb3 selqb4 selqb5 selqb6 dvdd dvdd 0
+ vcm vbd ib2 avdd 0 integrator2

* DAC1 HALF REPLICAS
* The extracted cell renumbers its devices, so a bench copy of each half (14u/8u, as in the
* DAC1 netlist) is held at its tail and VBD and gives Vdsat. Each copy draws its own mismatch.
EREPD0 repd0 0 xint1.xdac1_tail0 0 1
EREPD1 repd1 0 xint1.xdac1_tail1 0 1
EREPD2 repd2 0 xint1.xdac1_tail2 0 1
EREPD3 repd3 0 xint1.xdac1_tail3 0 1
EREPD4 repd4 0 xint1.xdac1_tail4 0 1
EREPD5 repd5 0 xint1.xdac1_tail5 0 1
EREPD6 repd6 0 xint1.xdac1_tail6 0 1
XREP0a repd0 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP0b repd0 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP1a repd1 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP1b repd1 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP2a repd2 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP2b repd2 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP3a repd3 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP3b repd3 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP4a repd4 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP4b repd4 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP5a repd5 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP5b repd5 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP6a repd6 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XREP6b repd6 vbd 0 0 sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u

.control
set num_threads=1
save v(select) i(vsensep) i(vsensen) i(vsense2p) i(vsense2n) v(vcm) v(o1p) v(o1n) v(o2p) v(o2n)
save xint1.vgp xint1.vgn xint2.vgp xint2.vgn
save @n.xrep0a.nsg13_lv_nmos[vds] @n.xrep0a.nsg13_lv_nmos[vdss]
save @n.xrep0b.nsg13_lv_nmos[vds] @n.xrep0b.nsg13_lv_nmos[vdss]
save @n.xrep1a.nsg13_lv_nmos[vds] @n.xrep1a.nsg13_lv_nmos[vdss]
save @n.xrep1b.nsg13_lv_nmos[vds] @n.xrep1b.nsg13_lv_nmos[vdss]
save @n.xrep2a.nsg13_lv_nmos[vds] @n.xrep2a.nsg13_lv_nmos[vdss]
save @n.xrep2b.nsg13_lv_nmos[vds] @n.xrep2b.nsg13_lv_nmos[vdss]
save @n.xrep3a.nsg13_lv_nmos[vds] @n.xrep3a.nsg13_lv_nmos[vdss]
save @n.xrep3b.nsg13_lv_nmos[vds] @n.xrep3b.nsg13_lv_nmos[vdss]
save @n.xrep4a.nsg13_lv_nmos[vds] @n.xrep4a.nsg13_lv_nmos[vdss]
save @n.xrep4b.nsg13_lv_nmos[vds] @n.xrep4b.nsg13_lv_nmos[vdss]
save @n.xrep5a.nsg13_lv_nmos[vds] @n.xrep5a.nsg13_lv_nmos[vdss]
save @n.xrep5b.nsg13_lv_nmos[vds] @n.xrep5b.nsg13_lv_nmos[vdss]
save @n.xrep6a.nsg13_lv_nmos[vds] @n.xrep6a.nsg13_lv_nmos[vdss]
save @n.xrep6b.nsg13_lv_nmos[vds] @n.xrep6b.nsg13_lv_nmos[vdss]
save @n.xbias.xmdref0.nsg13_lv_nmos[vds] @n.xbias.xmdref0.nsg13_lv_nmos[vdss]
save @n.xbias.xmdref1.nsg13_lv_nmos[vds] @n.xbias.xmdref1.nsg13_lv_nmos[vdss]
save @n.xint2.xdac2.xcell0.xmsrc.nsg13_lv_nmos[vds] @n.xint2.xdac2.xcell0.xmsrc.nsg13_lv_nmos[vdss]
save @n.xint2.xdac2.xcell1.xmsrc.nsg13_lv_nmos[vds] @n.xint2.xdac2.xcell1.xmsrc.nsg13_lv_nmos[vdss]
save @n.xint2.xdac2.xcell2.xmsrc.nsg13_lv_nmos[vds] @n.xint2.xdac2.xcell2.xmsrc.nsg13_lv_nmos[vdss]
save @n.xint2.xdac2.xcell3.xmsrc.nsg13_lv_nmos[vds] @n.xint2.xdac2.xcell3.xmsrc.nsg13_lv_nmos[vdss]
save @n.xint2.xdac2.xcell4.xmsrc.nsg13_lv_nmos[vds] @n.xint2.xdac2.xcell4.xmsrc.nsg13_lv_nmos[vdss]
save @n.xint2.xdac2.xcell5.xmsrc.nsg13_lv_nmos[vds] @n.xint2.xdac2.xcell5.xmsrc.nsg13_lv_nmos[vdss]
save @n.xint2.xdac2.xcell6.xmsrc.nsg13_lv_nmos[vds] @n.xint2.xdac2.xcell6.xmsrc.nsg13_lv_nmos[vdss]
dc vselect 0 6 1

* OPERATING POINTS
* The post script derives the unit currents and checks the output windows.
let cell = floor(v(select) + 0.5)
let difference = i(vsensep) - i(vsensen)
let difference2 = i(vsense2p) - i(vsense2n)
let out_p = v(o1p) - v(vcm)
let out_n = v(o1n) - v(vcm)
let out2_p = v(o2p) - v(vcm)
let out2_n = v(o2n) - v(vcm)
let vg_cm = (v(xint1.vgp) + v(xint1.vgn))/2
let vg_diff = v(xint1.vgp) - v(xint1.vgn)
let vg2_cm = (v(xint2.vgp) + v(xint2.vgn))/2

* SATURATION MARGINS
* Vds - Vdsat at every step: the fourteen DAC1 halves through their replicas, the reference
* diodes, and the seven DAC2 sources
let half0a_margin = @n.xrep0a.nsg13_lv_nmos[vds] - @n.xrep0a.nsg13_lv_nmos[vdss]
let half0b_margin = @n.xrep0b.nsg13_lv_nmos[vds] - @n.xrep0b.nsg13_lv_nmos[vdss]
let half1a_margin = @n.xrep1a.nsg13_lv_nmos[vds] - @n.xrep1a.nsg13_lv_nmos[vdss]
let half1b_margin = @n.xrep1b.nsg13_lv_nmos[vds] - @n.xrep1b.nsg13_lv_nmos[vdss]
let half2a_margin = @n.xrep2a.nsg13_lv_nmos[vds] - @n.xrep2a.nsg13_lv_nmos[vdss]
let half2b_margin = @n.xrep2b.nsg13_lv_nmos[vds] - @n.xrep2b.nsg13_lv_nmos[vdss]
let half3a_margin = @n.xrep3a.nsg13_lv_nmos[vds] - @n.xrep3a.nsg13_lv_nmos[vdss]
let half3b_margin = @n.xrep3b.nsg13_lv_nmos[vds] - @n.xrep3b.nsg13_lv_nmos[vdss]
let half4a_margin = @n.xrep4a.nsg13_lv_nmos[vds] - @n.xrep4a.nsg13_lv_nmos[vdss]
let half4b_margin = @n.xrep4b.nsg13_lv_nmos[vds] - @n.xrep4b.nsg13_lv_nmos[vdss]
let half5a_margin = @n.xrep5a.nsg13_lv_nmos[vds] - @n.xrep5a.nsg13_lv_nmos[vdss]
let half5b_margin = @n.xrep5b.nsg13_lv_nmos[vds] - @n.xrep5b.nsg13_lv_nmos[vdss]
let half6a_margin = @n.xrep6a.nsg13_lv_nmos[vds] - @n.xrep6a.nsg13_lv_nmos[vdss]
let half6b_margin = @n.xrep6b.nsg13_lv_nmos[vds] - @n.xrep6b.nsg13_lv_nmos[vdss]
let ref0_margin = @n.xbias.xmdref0.nsg13_lv_nmos[vds] - @n.xbias.xmdref0.nsg13_lv_nmos[vdss]
let ref1_margin = @n.xbias.xmdref1.nsg13_lv_nmos[vds] - @n.xbias.xmdref1.nsg13_lv_nmos[vdss]
let dac2_0_margin = @n.xint2.xdac2.xcell0.xmsrc.nsg13_lv_nmos[vds] - @n.xint2.xdac2.xcell0.xmsrc.nsg13_lv_nmos[vdss]
let dac2_1_margin = @n.xint2.xdac2.xcell1.xmsrc.nsg13_lv_nmos[vds] - @n.xint2.xdac2.xcell1.xmsrc.nsg13_lv_nmos[vdss]
let dac2_2_margin = @n.xint2.xdac2.xcell2.xmsrc.nsg13_lv_nmos[vds] - @n.xint2.xdac2.xcell2.xmsrc.nsg13_lv_nmos[vdss]
let dac2_3_margin = @n.xint2.xdac2.xcell3.xmsrc.nsg13_lv_nmos[vds] - @n.xint2.xdac2.xcell3.xmsrc.nsg13_lv_nmos[vdss]
let dac2_4_margin = @n.xint2.xdac2.xcell4.xmsrc.nsg13_lv_nmos[vds] - @n.xint2.xdac2.xcell4.xmsrc.nsg13_lv_nmos[vdss]
let dac2_5_margin = @n.xint2.xdac2.xcell5.xmsrc.nsg13_lv_nmos[vds] - @n.xint2.xdac2.xcell5.xmsrc.nsg13_lv_nmos[vdss]
let dac2_6_margin = @n.xint2.xdac2.xcell6.xmsrc.nsg13_lv_nmos[vds] - @n.xint2.xdac2.xcell6.xmsrc.nsg13_lv_nmos[vdss]
set filetype=binary
write dac1_match.raw cell difference difference2 out_p out_n out2_p out2_n vg_cm vg_diff vg2_cm
+ half0a_margin half0b_margin half1a_margin half1b_margin half2a_margin half2b_margin half3a_margin half3b_margin
+ half4a_margin half4b_margin half5a_margin half5b_margin half6a_margin half6b_margin ref0_margin ref1_margin
+ dac2_0_margin dac2_1_margin dac2_2_margin dac2_3_margin dac2_4_margin dac2_5_margin dac2_6_margin
.endc
.end
