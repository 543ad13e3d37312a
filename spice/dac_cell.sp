.subckt dac_cell OUTP OUTN SW SWB VB AVSS

* UNIT SOURCE
* 0.392 of a DAC1 unit. The length is DAC1's, because the kit's length dependence differs
* between its corners: a 14u/10.8u device held the ratio only from -1.4 % (ff_cold) to
* +3.8 % (ss_cold). At equal length the width shift between 11.63 and 14 um moves the ratio
* by about 2 % over the corners.
XMsrc tail VB AVSS AVSS sg13_lv_nmos w=11.63u l=8u ad=3.373p as=3.373p pd=23.84u ps=23.84u

* SWITCH PAIR
* Driven rail to rail from the retimer, so both sit deep in triode
XMswp OUTP SW tail AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn OUTN SWB tail AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

.ends dac_cell
