.subckt bias IBIAS IDAC VBD IB1 IB2 AVDD AVSS

* DAC REFERENCE
* 32 diodes of DAC1's half at 13.6u/8u on VBD itself, fed with 16 units of current (229 uA at
* the IDAC pin). At 14u the cells, whose tails sit lower than VBD, carried 2.8 % less than the
* input's unit at tt (input gain of the fitted loop 1.028). VBD's noise moves every cell together and reaches the input
* scaled by the DAC code, so the reference runs at 16 times a unit's gm: at 2k - 7 = 5 and
* 85 C its share of the input noise fell from 70 to 21 to 24 uVrms (noise bench). XRpin keeps
* its noise voltage on the pin side, where the current is forced; between the diodes and the
* gates, 2 kohm gave a quarter of VBD's noise power.
XMdref0 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref1 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref2 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref3 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref4 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref5 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref6 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref7 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref8 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref9 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref10 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref11 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref12 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref13 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref14 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref15 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref16 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref17 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref18 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref19 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref20 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref21 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref22 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref23 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref24 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref25 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref26 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref27 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref28 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref29 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref30 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
XMdref31 VBD VBD AVSS AVSS sg13_lv_nmos w=13.6u l=8u ad=3.944p as=3.944p pd=27.78u ps=27.78u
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
