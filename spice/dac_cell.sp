.subckt dac_cell OUTP OUTN SW SWB VB AVSS w=8u

* UNIT SOURCE
* L of 8 um keeps sigma(I)/I near 0.5 % and Vov near 0.2 V at 14.3 uA
XMsrc tail VB AVSS AVSS sg13_lv_nmos w={w} l=8u ad={w*0.29e-6} as={w*0.29e-6} pd={2*(w+0.29e-6)} ps={2*(w+0.29e-6)}

* SWITCH PAIR
* Driven rail to rail from the retimer, so both sit deep in triode
XMswp OUTP SW tail AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn OUTN SWB tail AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

.ends dac_cell
