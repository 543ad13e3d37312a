.subckt dac1 OUTP OUTN SW0 SW1 SW2 SW3 SW4 SW5 SW6 SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 VB AVSS

* UNIT SOURCES
* Each source is two halves, drawn in a common-centroid row D 0 1 2 3 4 5 6 6 5 4 3 2 1 0 D.
* Halves of 14u/8u run at Vgs - Vt of 0.15 to 0.18 V (tt, ss_hot), which leaves Vds at least
* 50 mV above Vdsat with the virtual grounds near 0.285 V. The reference diodes, DAC2 and the
* integrator2 sinks use the same 14 um width, so the kit's width shift is common to all of them.
XMsrc0a tail0 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc0b tail0 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc1a tail1 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc1b tail1 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc2a tail2 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc2b tail2 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc3a tail3 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc3b tail3 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc4a tail4 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc4b tail4 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc5a tail5 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc5b tail5 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc6a tail6 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMsrc6b tail6 VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u

* END DUMMIES
XMdummyl AVSS AVSS AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMdummyr AVSS AVSS AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u

* SWITCH PAIRS
* Driven rail to rail from the retimer, so both sit deep in triode. 2 um halves the drop of the
* 1 um switch, about 10 mV of Vds for the source at ss_hot.
XMswp0 OUTP SW0 tail0 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswn0 OUTN SWB0 tail0 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswp1 OUTP SW1 tail1 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswn1 OUTN SWB1 tail1 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswp2 OUTP SW2 tail2 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswn2 OUTN SWB2 tail2 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswp3 OUTP SW3 tail3 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswn3 OUTN SWB3 tail3 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswp4 OUTP SW4 tail4 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswn4 OUTN SWB4 tail4 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswp5 OUTP SW5 tail5 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswn5 OUTN SWB5 tail5 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswp6 OUTP SW6 tail6 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswn6 OUTN SWB6 tail6 AVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends dac1
