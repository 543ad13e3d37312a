.subckt bias IBIAS IDAC VBD IB1 IB2 AVDD AVSS

* DAC REFERENCE
* Two copies of a DAC1 half, 14u/8u
XMdref0 IDAC IDAC AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref1 IDAC IDAC AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u

* VBD FEED
* No RC filter here: the cell gates add about 7 pF, and a 100 kohm filter held VBD 50 mV high
* for over a microsecond after the supply ramp. With 2 kohm it is back within 1 mV 290 ns after
* a 20 ns ramp (integrator1 and bias at tt).
XRvbd IDAC VBD AVSS rppd w=1u l=7.62u b=0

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
