.subckt clock_buffer CLK CLKC CLKR DVDD DVSS

* Both outputs are two inverters from CLK, so they are in phase with it. PMOS
* twice the NMOS width in every stage keeps the rising and falling delays within
* 30 ps of each other at the slow corners.

* INPUT STAGE
* fanout of four into both output stages
Xin_p clk_b CLK DVDD DVDD sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
Xin_n clk_b CLK DVSS DVSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* COMPARATOR CLOCK
* seven latch tails and reset switches, about 150 fF with wiring
Xclkc_p CLKC clk_b DVDD DVDD sg13_lv_pmos w=24u l=0.13u ad=6.96p as=6.96p pd=48.58u ps=48.58u
Xclkc_n CLKC clk_b DVSS DVSS sg13_lv_nmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
Cwire_clkc CLKC DVSS 50f   ; wire estimate

* RETIMER CLOCK
* seven flip-flop clock pins (42 fF, in the retimer) and 40 fF of wire
Xclkr_p CLKR clk_b DVDD DVDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
Xclkr_n CLKR clk_b DVSS DVSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Cwire_clkr CLKR DVSS 40f   ; wire estimate

.ends
