.include cap_array.sp

.subckt rc_oscillator RCEN RCOUT TRIM0 TRIM1 TRIM2 AVDD AVSS DVDD DVSS

* ENABLE
* en_b drives the 80u divider switch
Xen_b_p en_b RCEN AVDD AVDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
Xen_b_n en_b RCEN AVSS AVSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xen_p en en_b AVDD AVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xen_n en en_b AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* TIMING RESISTOR
* Ten segments of the input resistor's own size, so Rrep = 10 Rin and both share
* their head resistance
XRrep0 drive rep1 AVSS rppd w=1u l=30.87u b=0
XRrep1 rep1 rep2 AVSS rppd w=1u l=30.87u b=0
XRrep2 rep2 rep3 AVSS rppd w=1u l=30.87u b=0
XRrep3 rep3 rep4 AVSS rppd w=1u l=30.87u b=0
XRrep4 rep4 rep5 AVSS rppd w=1u l=30.87u b=0
XRrep5 rep5 rep6 AVSS rppd w=1u l=30.87u b=0
XRrep6 rep6 rep7 AVSS rppd w=1u l=30.87u b=0
XRrep7 rep7 rep8 AVSS rppd w=1u l=30.87u b=0
XRrep8 rep8 rep9 AVSS rppd w=1u l=30.87u b=0
XRrep9 rep9 ramp AVSS rppd w=1u l=30.87u b=0

* TIMING CAPACITOR
* A copy of the C1 array with its switch side on AVSS, so the trim switches keep full gate drive.
* A unit that is off floats on its switch junction, which adds 13 fF at code 0 and lowers the
* period's slope by 0.8 to 1 % against the array as the integrator sees it.
XCrep ramp AVSS TRIM0 TRIM1 TRIM2 AVSS cap_array wf=22.26u wu=11.745u

* THRESHOLD DIVIDER
* Three equal legs meet at vref, the third from the drive node, so vref sits at 1/3 or 2/3 of
* AVDD as the drive toggles and the period is 2 ln2 Rrep Crep. The switch adds its Ron to the
* top leg and the output stage adds its own to the drive leg, and with the switch near twice
* the output stage's Ron the two cancel in the period. The 15 kohm legs are 4u x 230u for
* 0.05 % mismatch each, and leave 5 kohm behind vref.
Xdiv_switch div_top en_b AVDD AVDD sg13_lv_pmos w=80u l=0.13u ad=23.2p as=23.2p pd=160.58u ps=160.58u
XRdiv_top div_top vref AVSS rppd w=4u l=230u b=0
XRdiv_bottom vref AVSS AVSS rppd w=4u l=230u b=0
XRdiv_drive drive vref AVSS rppd w=4u l=230u b=0

* BIAS
* About 5 uA from a resistor, so nothing needs starting. The pull-down holds the tails off while
* RCEN is low.
Xbias_switch bias_top en_b AVDD AVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRbias bias_top vbn AVSS rppd w=0.5u l=346u b=0
Xbias_diode vbn vbn AVSS AVSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xbias_off vbn en_b AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* COMPARATOR
* The thresholds span 0.36 V to 0.88 V over the supply range. Both pass through the same input
* pair, so its offset moves the two half-periods equally and oppositely.
* The ramp is slow (about 1.2 mV/ns), so any delay that depends on its slope reads as an
* error of the RC product. Two resistor-loaded stages of low gain and a mirror stage therefore
* follow the ramp linearly, and a common-source stage makes the edge for the inverters. What
* remains lengthens the slope by 0.6 to 0.7 %, against the same Rrep and Crep switched at the
* thresholds with no delay.

* first stage, 2 x 5 uA
* 80u/0.5u in weak inversion keeps Vgs near 0.23 V at ss_cold, which leaves each tail 0.13 V at
* the 0.36 V threshold. The 20 kohm between the sources widens the linear range to about
* +/-0.1 V, some 80 ns of ramp.
Xtail1_ramp source_ramp vbn AVSS AVSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xtail1_ref source_ref vbn AVSS AVSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XRdegenerate source_ramp source_ref AVSS rppd w=1u l=76u b=0
Xin1_ramp first_minus ramp source_ramp AVSS sg13_lv_nmos w=80u l=0.5u ad=23.2p as=23.2p pd=160.58u ps=160.58u
Xin1_ref first_plus vref source_ref AVSS sg13_lv_nmos w=80u l=0.5u ad=23.2p as=23.2p pd=160.58u ps=160.58u
XRload1_minus AVDD first_minus AVSS rppd w=1u l=153u b=0   ; 40 kohm, gain about 2.5
XRload1_plus AVDD first_plus AVSS rppd w=1u l=153u b=0

* second stage, 20 uA
* With RCEN low the second and third stages' inputs sit near AVDD, and their long tails still
* leaked 1.6 uA at Vgs = 0 (ff, 1.08 V, 85 C). A short footer cuts that path.
Xfoot foot en AVSS AVSS sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xtail2 tail2 vbn foot AVSS sg13_lv_nmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u
Xin2_plus second_minus first_plus tail2 AVSS sg13_lv_nmos w=10u l=0.25u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xin2_minus second_plus first_minus tail2 AVSS sg13_lv_nmos w=10u l=0.25u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XRload2_minus AVDD second_minus AVSS rppd w=1u l=38u b=0   ; 10 kohm
XRload2_plus AVDD second_plus AVSS rppd w=1u l=38u b=0

* third stage, 40 uA; third_out is low while the ramp is above vref
Xtail3 tail3 vbn foot AVSS sg13_lv_nmos w=32u l=1u ad=9.28p as=9.28p pd=64.58u ps=64.58u
Xin3_plus third_out second_plus tail3 AVSS sg13_lv_nmos w=10u l=0.25u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xin3_minus third_diode second_minus tail3 AVSS sg13_lv_nmos w=10u l=0.25u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xload3_diode third_diode third_diode AVDD AVDD sg13_lv_pmos w=10u l=0.25u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xload3_out third_out third_diode AVDD AVDD sg13_lv_pmos w=10u l=0.25u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xthird_off third_out en AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* fourth stage, 20 uA
* third_out cannot fall much below tail3 (0.5 V at tt), too near an inverter's threshold. A
* PMOS of the mirror's size at the mirror's current trips exactly at balance instead, and swings
* rail to rail.
Xfourth fourth third_out AVDD AVDD sg13_lv_pmos w=10u l=0.25u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xfourth_sink fourth vbn AVSS AVSS sg13_lv_nmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u
Xfourth_off fourth en_b AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* above_b is low while the ramp is above vref
Xabove_b_p above_b fourth AVDD AVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xabove_b_n above_b fourth AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xabove_p above above_b AVDD AVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xabove_n above above_b AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* SR LATCH
* q high charges the ramp. Below vref sets q, above resets it, and RCEN low holds it reset.
* The vref step kicks the input pair's drains through Cgd, and the comparator would chatter
* for a few ns after each flip. Each input of the latch is therefore blanked for about 10 ns
* after q moves, by q_delayed.
XRblank q q_filtered AVSS rppd w=0.5u l=192u b=0   ; 100 kohm
XCblank q_filtered AVSS cap_cmim w=10u l=10u   ; 150 fF
Xdelayed_b_p delayed_b q_filtered AVDD AVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xdelayed_b_n delayed_b q_filtered AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xdelayed_p delayed delayed_b AVDD AVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xdelayed_n delayed delayed_b AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* set_b = NAND(above_b, en, delayed_b)
Xset_b_p1 set_b above_b AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xset_b_p2 set_b en AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xset_b_p3 set_b delayed_b AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xset_b_n1 set_b above_b set_b_mid1 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xset_b_n2 set_b_mid1 en set_b_mid2 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xset_b_n3 set_b_mid2 delayed_b AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* reset_b = NAND(above, delayed)
Xreset_b_p1 reset_b above AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xreset_b_p2 reset_b delayed AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xreset_b_n1 reset_b above reset_b_mid AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xreset_b_n2 reset_b_mid delayed AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* q = NAND(set_b, q_b), q_b = NAND(reset_b, q, en)
Xq_p1 q set_b AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xq_p2 q q_b AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xq_n1 q set_b q_mid AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xq_n2 q_mid q_b AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_p1 q_b reset_b AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_p2 q_b q AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_p3 q_b en AVDD AVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_n1 q_b reset_b qb_mid1 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_n2 qb_mid1 q qb_mid2 AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_n3 qb_mid2 en AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* OUTPUT STAGE
* The last stage's Ron adds to Rrep. 40u and 120u give about 17 and 21 ohm at ss_cold,
* 0.02 % of Rrep. Fanout of three ahead of it.
Xpre1_p pre1 q AVDD AVDD sg13_lv_pmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=5.58u ps=5.58u
Xpre1_n pre1 q AVSS AVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xpre2_p pre2 pre1 AVDD AVDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xpre2_n pre2 pre1 AVSS AVSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xpre3_p pre3 pre2 AVDD AVDD sg13_lv_pmos w=36u l=0.13u ad=10.44p as=10.44p pd=72.58u ps=72.58u
Xpre3_n pre3 pre2 AVSS AVSS sg13_lv_nmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
Xdrive_p drive pre3 AVDD AVDD sg13_lv_pmos w=120u l=0.13u ad=34.8p as=34.8p pd=240.58u ps=240.58u
Xdrive_n drive pre3 AVSS AVSS sg13_lv_nmos w=40u l=0.13u ad=11.6p as=11.6p pd=80.58u ps=80.58u

* RCOUT
Xout1_p out1 q DVDD DVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xout1_n out1 q DVSS DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xout2_p RCOUT out1 DVDD DVDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
Xout2_n RCOUT out1 DVSS DVSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* WIRE ESTIMATES
Cwire_ramp ramp AVSS 30f
Cwire_vref vref AVSS 20f
Cwire_drive drive AVSS 30f
Cwire_rcout RCOUT DVSS 20f
Cwire_en en AVSS 10f
Cwire_en_b en_b AVSS 20f
.ends rc_oscillator
