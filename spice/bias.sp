.subckt bias IBIAS IDAC VBD IB1 IB2 AVDD AVSS

* DAC REFERENCE
* 32 copies of a DAC1 half, 14u/8u, diode-connected on VBD itself and fed with 16 units of
* current (229 uA at the IDAC pin). VBD's noise moves every cell together and reaches the input
* scaled by the DAC code, so the reference runs at 16 times a unit's gm: at 2k - 7 = 5 and
* 85 C its share of the input noise fell from 70 to 21 to 24 uVrms (noise bench). XRpin keeps
* its noise voltage on the pin side, where the current is forced; between the diodes and the
* gates, 2 kohm gave a quarter of VBD's noise power.
XMdref0 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref1 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref2 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref3 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref4 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref5 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref6 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref7 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref8 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref9 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref10 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref11 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref12 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref13 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref14 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref15 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref16 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref17 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref18 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref19 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref20 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref21 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref22 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref23 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref24 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref25 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref26 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref27 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref28 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref29 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref30 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdref31 VBD VBD AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XRpin IDAC VBD AVSS rppd w=2u l=1u b=0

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
