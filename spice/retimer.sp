.subckt retimer_flop D CLK Q QB DVDD DVSS

* LOCAL CLOCK
* clkb drives the late half of every transfer gate and keeper in the bit
XMclkn clkb CLK DVSS DVSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMclkp clkb CLK DVDD DVDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* INPUT
* isolates SEL from the transfer gate and drives it hard
XMinn db D DVSS DVSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMinp db D DVDD DVDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* MASTER, OPEN WHILE CLK IS HIGH
* wide enough to swing the master output inverter well within the setup time
XMmtn db CLK master DVSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMmtp db clkb master DVDD sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
* masterb and masterbb drive the slave nodes and the NAND inputs behind them
* once the slave opens, so they set most of the clock to output
XMmbn masterb master DVSS DVSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMmbp masterb master DVDD DVDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMmbbn masterbb masterb DVSS DVSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMmbbp masterbb masterb DVDD DVDD sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
* keeper, minimum size so that the transfer gate overrides it
XMmkp1 mk_p masterb DVDD DVDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMmkp2 master CLK mk_p DVDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMmkn2 master clkb mk_n DVSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMmkn1 mk_n masterb DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u

* SLAVE, OPEN WHILE CLK IS LOW
* The PMOS takes CLK itself and conducts first at the falling edge. The NMOS
* is wider because it completes every falling slave node.
XMstn masterb clkb slave DVSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMstp masterb CLK slave DVDD sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMstbn masterbb clkb slaveb DVSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMstbp masterbb CLK slaveb DVDD sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
* keepers, minimum size, off while the slave is open
XMskp1 sk_p slaveb DVDD DVDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMskp2 slave clkb sk_p DVDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMskn2 slave CLK sk_n DVSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMskn1 sk_n slaveb DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMskbp1 skb_p slave DVDD DVDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMskbp2 slaveb clkb skb_p DVDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMskbn2 slaveb CLK skb_n DVSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u
XMskbn1 skb_n slave DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u

* CROSS-COUPLED NAND DRIVERS
* An output falls only after the other has risen, so both are high during a
* change and one DAC switch always conducts. The cross-coupled NMOS sits next
* to the output because its input arrives last, and is narrower than the main
* NMOS to load the other output less. Main devices drive about 45 fF (wire, two
* switch gates and the other NAND). The cross PMOS only holds the level.
XMqp Q slaveb DVDD DVDD sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
XMqpx Q QB DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqnx Q QB qn DVSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMqn qn slaveb DVSS DVSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
XMqbp QB slave DVDD DVDD sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u
XMqbpx QB Q DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqbnx QB Q qbn DVSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMqbn qbn slave DVSS DVSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
.ends retimer_flop

.subckt retimer SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CLK SELQ0 SELQ1 SELQ2 SELQ3 SELQ4 SELQ5 SELQ6
+ SELQB0 SELQB1 SELQB2 SELQB3 SELQB4 SELQB5 SELQB6 DVDD DVSS

* FLIP-FLOPS
Xbit0 SEL0 CLK SELQ0 SELQB0 DVDD DVSS retimer_flop
Xbit1 SEL1 CLK SELQ1 SELQB1 DVDD DVSS retimer_flop
Xbit2 SEL2 CLK SELQ2 SELQB2 DVDD DVSS retimer_flop
Xbit3 SEL3 CLK SELQ3 SELQB3 DVDD DVSS retimer_flop
Xbit4 SEL4 CLK SELQ4 SELQB4 DVDD DVSS retimer_flop
Xbit5 SEL5 CLK SELQ5 SELQB5 DVDD DVSS retimer_flop
Xbit6 SEL6 CLK SELQ6 SELQB6 DVDD DVSS retimer_flop

* OUTPUT WIRES TO BOTH DACS
Cwire_selq0 SELQ0 DVSS 20f
Cwire_selq1 SELQ1 DVSS 20f
Cwire_selq2 SELQ2 DVSS 20f
Cwire_selq3 SELQ3 DVSS 20f
Cwire_selq4 SELQ4 DVSS 20f
Cwire_selq5 SELQ5 DVSS 20f
Cwire_selq6 SELQ6 DVSS 20f
Cwire_selqb0 SELQB0 DVSS 20f
Cwire_selqb1 SELQB1 DVSS 20f
Cwire_selqb2 SELQB2 DVSS 20f
Cwire_selqb3 SELQB3 DVSS 20f
Cwire_selqb4 SELQB4 DVSS 20f
Cwire_selqb5 SELQB5 DVSS 20f
Cwire_selqb6 SELQB6 DVSS 20f
.ends retimer
