.subckt bias IBIAS IDAC VBD IB1 IB2 AVDD AVSS

* DAC REFERENCE
* Two copies of a DAC1 half, 14u/8u, diode-connected on VBD itself. The IDAC pin feeds them
* through XRpin, whose noise voltage moves only the pin, since the pin's current is forced.
* Between the diode and the cell gates, the same 2 kohm gave a quarter of VBD's noise power.
XMdref0 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref1 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XRpin IDAC VBD AVSS rppd w=1u l=7.62u b=0

* OP-AMP REFERENCES
* 20 uA in, 10 uA sunk from each op-amp's IB pin
XMbref0 IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMbref1 IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMbout1 IB1 IBIAS AVSS AVSS sg13_lv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMbout2 IB2 IBIAS AVSS AVSS sg13_lv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u

Cwire_vbd VBD AVSS 60f
Cwire_ib1 IB1 AVSS 40f
Cwire_ib2 IB2 AVSS 40f
.ends bias
