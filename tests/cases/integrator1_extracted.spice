* Extracted-style first integrator: devices numbered, inner nets named after their instances
.subckt integrator1 INP INN OUTP OUTN VBD IB AVDD AVSS
X0 vgp INP AVSS rppd l=30.87u w=1u b=0
X1 AVDD net_4_19 AVSS rppd l=35.375u w=0.5u b=0
X2 vgp net_4_19 AVSS rppd l=35.375u w=0.5u b=0
X3 xdac1_tail0 VBD AVSS AVSS sg13_lv_nmos w=4.4u l=8u
X4 vgp SELQ0 xdac1_tail0
+ AVSS sg13_lv_nmos w=1u l=0.13u
X5 xoa_fa vgn xoa_tail xoa_tail sg13_lv_pmos w=8u l=0.75u
X6 IB IB AVDD AVDD sg13_lv_pmos w=10u l=1u
X7 AVDD xoa_spa AVSS rppd l=11.3u w=1u b=0
X8 xc1p_bot0 TRIM0 vgp AVSS sg13_lv_nmos w=2u l=0.13u
X9 OUTP vgp cap_cmim l=22.26u w=22.26u
X10 vgn INN AVSS rppd l=30.87u w=1u b=0
Rfloat0 net_9 0 1e15
.ends integrator1
