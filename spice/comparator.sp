.subckt comparator INP INN REFP REFN CLK OUT AVDD AVSS DVDD DVSS

* FIRST STAGE
* Each input device has its own rppd source resistor rather than a shared tail,
* so no pair can steer off and each keeps its gm at +/-0.35 V differential.
* The signal pair and the reference pair pull on opposite outputs.
* L=1u for a low Vt at 0.6 V common mode. At W=8u and about 80 uA a device, the quantizer
* input is 335 to 354 fF on each side at 10 MHz (comparator bench, every corner).
Xsig_p first_minus INP src_sig_p AVSS sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u   ; 8u halves the Vt variance
Xsig_n first_plus INN src_sig_n AVSS sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u   ; 8u halves the Vt variance
Xref_p first_plus REFP src_ref_p AVSS sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u   ; 8u halves the Vt variance
Xref_n first_minus REFN src_ref_n AVSS sg13_lv_nmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u   ; 8u halves the Vt variance

* source resistors, 1.5 kohm, wide for matching
Xdeg_sig_p src_sig_p AVSS AVSS rppd w=4u l=22.6u b=0
Xdeg_sig_n src_sig_n AVSS AVSS rppd w=4u l=22.6u b=0
Xdeg_ref_p src_ref_p AVSS AVSS rppd w=4u l=22.6u b=0
Xdeg_ref_n src_ref_n AVSS AVSS rppd w=4u l=22.6u b=0

* Resistor loads keep this stage near unity gain, but their mismatch reaches the
* input at only I/gm. A PMOS load would add its own Vt mismatch several times over.
* 3.5 kohm for a 0.59 V to 0.69 V common mode, wide for matching. The low load
* resistance lets this stage recover from a full-scale step within half a period.
Xload_minus AVDD first_minus AVSS rppd w=6u l=80u b=0
Xload_plus AVDD first_plus AVSS rppd w=6u l=80u b=0

* SECOND STAGE
* The first stage is held near unity gain by its degeneration, so two resistor-loaded
* pairs follow it and bring the gain ahead of the latch above 5 at every corner. Each
* tail resistor makes its stage's current follow the common mode of the stage before.
Xpair_plus mid_minus first_plus tail_second AVSS sg13_lv_nmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u   ; area for offset
Xpair_minus mid_plus first_minus tail_second AVSS sg13_lv_nmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u
Xtail_second tail_second AVSS AVSS rppd w=1u l=10u b=0   ; 2.7 kohm
Xload_second_minus AVDD mid_minus AVSS rppd w=2u l=64u b=0   ; 8.4 kohm
Xload_second_plus AVDD mid_plus AVSS rppd w=2u l=64u b=0

* THIRD STAGE
* Its offset reaches the input divided by the gain of 3 or more ahead of it, so it is
* kept short to load the second stage lightly. It sets the latch input between 0.81 V
* and 0.98 V over the corners.
Xpair_third_plus second_minus mid_plus tail_third AVSS sg13_lv_nmos w=10u l=0.7u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xpair_third_minus second_plus mid_minus tail_third AVSS sg13_lv_nmos w=10u l=0.7u ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xtail_third tail_third AVSS AVSS rppd w=1u l=20u b=0   ; 5.3 kohm
Xload_third_minus AVDD second_minus AVSS rppd w=1u l=32u b=0   ; 8.4 kohm
Xload_third_plus AVDD second_plus AVSS rppd w=1u l=32u b=0

* LATCH
* Reset high while CLK is low, regenerates on the rising edge.
Xtail latch_tail CLK DVSS DVSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u   ; kept small, it loads CLKC
Xin_plus drain_set second_plus latch_tail DVSS sg13_lv_nmos w=6u l=0.2u ad=1.74p as=1.74p pd=12.58u ps=12.58u   ; L=0.2u for Vt, larger loads the third stage
Xin_minus drain_reset second_minus latch_tail DVSS sg13_lv_nmos w=6u l=0.2u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* regeneration, minimum length for speed
Xcross_n_set set_b reset_b drain_set DVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xcross_n_reset reset_b set_b drain_reset DVSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xcross_p_set set_b reset_b DVDD DVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xcross_p_reset reset_b set_b DVDD DVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* reset switches, small because reset has half a period
Xpre_set set_b CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xpre_reset reset_b CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xpre_drain_set drain_set CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xpre_drain_reset drain_reset CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* SR LATCH
* Both inputs sit high during reset, so OUT keeps the last decision across the
* rising edge until the new one arrives. Minimum size keeps the latch nodes light.
Xq_p1 q set_b DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xq_p2 q q_b DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xq_n1 q set_b q_mid DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xq_n2 q_mid q_b DVSS DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_p1 q_b reset_b DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_p2 q_b q DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_n1 q_b reset_b qb_mid DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xqb_n2 qb_mid q DVSS DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* load balance
* The gate load of a NAND input depends on the state that the SR latch holds,
* which made the latch favour the previous decision at 5 mV overdrive. Each latch
* node therefore also drives a copy of the opposite NAND, whose output is unused.
Xset_dummy_p1 set_dummy set_b DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xset_dummy_p2 set_dummy q DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xset_dummy_n1 set_dummy set_b set_dummy_mid DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xset_dummy_n2 set_dummy_mid q DVSS DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xreset_dummy_p1 reset_dummy reset_b DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xreset_dummy_p2 reset_dummy q_b DVDD DVDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xreset_dummy_n1 reset_dummy reset_b reset_dummy_mid DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xreset_dummy_n2 reset_dummy_mid q_b DVSS DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* OUTPUT
* Drives 30 fF (logic input and wire). The unused copy on q balances the SR latch.
Xout_p OUT q_b DVDD DVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xout_n OUT q_b DVSS DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xbalance_p q_balance q DVDD DVDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xbalance_n q_balance q DVSS DVSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Cwire_out OUT DVSS 20f   ; wire estimate to the logic

.ends
