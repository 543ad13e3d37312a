.subckt dac1 OUTP OUTN SW0 SW1 SW2 SW3 SW4 SW5 SW6 SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 VB AVSS

* UNIT SOURCES
* Each source is two halves, drawn in a common-centroid row D 0 1 2 3 4 5 6 6 5 4 3 2 1 0 D.
* L of 8 um keeps sigma(I)/I near 0.5 % and Vov near 0.2 V at 14.3 uA.
* Halves of 4.4u, not 4u: at equal Vgs two 4u/8u devices carry 9 % less than one 8u/8u in the
* model (narrow-width shift), and 4.4u restores the unit current against the 7.6u reference
* within 1.2 % at tt, ss_hot and ff_cold.
XMsrc0a tail0 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc0b tail0 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc1a tail1 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc1b tail1 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc2a tail2 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc2b tail2 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc3a tail3 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc3b tail3 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc4a tail4 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc4b tail4 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc5a tail5 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc5b tail5 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc6a tail6 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMsrc6b tail6 VB AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u

* END DUMMIES
XMdummyl AVSS AVSS AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMdummyr AVSS AVSS AVSS AVSS sg13_lv_nmos w=4.4u l=8u ad=1.276p as=1.276p pd=9.38u ps=9.38u

* SWITCH PAIRS
* Driven rail to rail from the retimer, so both sit deep in triode
XMswp0 OUTP SW0 tail0 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn0 OUTN SWB0 tail0 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswp1 OUTP SW1 tail1 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn1 OUTN SWB1 tail1 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswp2 OUTP SW2 tail2 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn2 OUTN SWB2 tail2 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswp3 OUTP SW3 tail3 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn3 OUTN SWB3 tail3 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswp4 OUTP SW4 tail4 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn4 OUTN SWB4 tail4 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswp5 OUTP SW5 tail5 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn5 OUTN SWB5 tail5 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswp6 OUTP SW6 tail6 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn6 OUTN SWB6 tail6 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends dac1
