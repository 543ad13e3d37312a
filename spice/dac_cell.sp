.subckt dac_cell OUTP OUTN SW SWB VB AVSS

* UNIT SOURCE
* Seven copies of a DAC1 half (14u/8u): one on top of a group of three in parallel, beside a
* pair in parallel over a single. Like a 14u/10.18u device this gives 0.392 of a DAC1 unit,
* but the kit's length dependence differs between its corners, so a single longer device moved
* the ratio from -1.4 % (ff_cold) to +3.8 % (ss_cold). Built from the halves' own device it
* stays within 0.6 %.
XMtop tail VB mid AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMlow0 mid VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMlow1 mid VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMlow2 mid VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMpair0 mid VB pair AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMpair1 mid VB pair AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u
XMbase pair VB AVSS AVSS sg13_lv_nmos w=14u l=8u ad=4.06p as=4.06p pd=28.58u ps=28.58u

* SWITCH PAIR
* Driven rail to rail from the retimer, so both sit deep in triode
XMswp OUTP SW tail AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswn OUTN SWB tail AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

.ends dac_cell
