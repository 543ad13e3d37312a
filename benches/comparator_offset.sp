Quantizer comparator offset testbench

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vdvdd_clock dvdd_clock 0 {dvdd}

* REFERENCES
Vrefp refp_source 0 0.74
Rrefp refp_source vrefp 50
Vrefn refn_source 0 0.46
Rrefn refn_source vrefn 50

* CLOCK
* 80 MHz through the clock buffer, first rising edge crosses mid-supply at 5.05 ns
Vclk clk_source 0 pulse(0 {dvdd} 5n 100p 100p 6.15n 12.5n)
Rclk clk_source clk 50
.include $ROOT/spice/clock_buffer.sp
Xclock clk clkc clkr dvdd_clock 0 clock_buffer
Cretimer clkr 0 42f
Cwire_clk clkc 0 30f

* DEVICE UNDER TEST
* The quantizer's own ladder and comparators, each comparator with its own input pair so
* that all seven thresholds are searched at once. Ladder mismatch counts as offset.
.include $ROOT/spice/quantizer.sp
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 quantizer_ladder
Xcomparator_0 inp_0 inn_0 tap1 tap7 clkc therm0 avdd 0 dvdd 0 comparator
Xcomparator_1 inp_1 inn_1 tap2 tap6 clkc therm1 avdd 0 dvdd 0 comparator
Xcomparator_2 inp_2 inn_2 tap3 tap5 clkc therm2 avdd 0 dvdd 0 comparator
Xcomparator_3 inp_3 inn_3 tap4 tap4 clkc therm3 avdd 0 dvdd 0 comparator
Xcomparator_4 inp_4 inn_4 tap5 tap3 clkc therm4 avdd 0 dvdd 0 comparator
Xcomparator_5 inp_5 inn_5 tap6 tap2 clkc therm5 avdd 0 dvdd 0 comparator
Xcomparator_6 inp_6 inn_6 tap7 tap1 clkc therm6 avdd 0 dvdd 0 comparator
Clogic0 therm0 0 10f
Clogic1 therm1 0 10f
Clogic2 therm2 0 10f
Clogic3 therm3 0 10f
Clogic4 therm4 0 10f
Clogic5 therm5 0 10f
Clogic6 therm6 0 10f

* SEARCH
* A successive approximation run cycle by cycle in the transient. Comparator k sees its
* nominal threshold (k - 3)/4 of the span plus its own search voltage acc_k. After each
* rising edge, once the decision has settled, a window of 2.1 ns moves acc_k by the
* cycle's step against the decision: 25.6 mV at the first edge, halved at every edge,
* so eleven decisions bracket each threshold within 0.05 mV inside +/- 51.2 mV.
* A behavioural loop is faster than restarting the transient for every step, and the
* latch then runs with real clock edges throughout.
Vwindow window 0 pulse(0 1 8.55n 100p 100p 2n 12.5n)
Vstep step 0 pwl(0 0.0256 14.05n 0.0256 14.15n 0.0128 26.55n 0.0128 26.65n 0.0064 39.05n 0.0064
+ 39.15n 0.0032 51.55n 0.0032 51.65n 0.0016 64.05n 0.0016 64.15n 0.0008 76.55n 0.0008 76.65n 0.0004
+ 89.05n 0.0004 89.15n 0.0002 101.55n 0.0002 101.65n 0.0001 114.05n 0.0001 114.15n 5e-05)
Espan span_sense 0 vrefp vrefn 1
Rspan span_sense span 1k
Cspan span 0 10n
.param rate = {1p/2.1n}
Bacc_0 0 acc_0 i = -rate*v(step)*v(window)*tanh((v(therm0) - v(dvdd)/2)/0.05)
Bacc_1 0 acc_1 i = -rate*v(step)*v(window)*tanh((v(therm1) - v(dvdd)/2)/0.05)
Bacc_2 0 acc_2 i = -rate*v(step)*v(window)*tanh((v(therm2) - v(dvdd)/2)/0.05)
Bacc_3 0 acc_3 i = -rate*v(step)*v(window)*tanh((v(therm3) - v(dvdd)/2)/0.05)
Bacc_4 0 acc_4 i = -rate*v(step)*v(window)*tanh((v(therm4) - v(dvdd)/2)/0.05)
Bacc_5 0 acc_5 i = -rate*v(step)*v(window)*tanh((v(therm5) - v(dvdd)/2)/0.05)
Bacc_6 0 acc_6 i = -rate*v(step)*v(window)*tanh((v(therm6) - v(dvdd)/2)/0.05)
Cacc_0 acc_0 0 1p
Cacc_1 acc_1 0 1p
Cacc_2 acc_2 0 1p
Cacc_3 acc_3 0 1p
Cacc_4 acc_4 0 1p
Cacc_5 acc_5 0 1p
Cacc_6 acc_6 0 1p
Racc_0 acc_0 0 1e15
Racc_1 acc_1 0 1e15
Racc_2 acc_2 0 1e15
Racc_3 acc_3 0 1e15
Racc_4 acc_4 0 1e15
Racc_5 acc_5 0 1e15
Racc_6 acc_6 0 1e15

* INPUTS
* About a 0.6 V common mode, each through 200 ohm as from the second integrator
Binp_0 inp_0_source 0 v = 0.6 + (-3*v(span)/4 + v(acc_0))/2
Binn_0 inn_0_source 0 v = 0.6 - (-3*v(span)/4 + v(acc_0))/2
Binp_1 inp_1_source 0 v = 0.6 + (-2*v(span)/4 + v(acc_1))/2
Binn_1 inn_1_source 0 v = 0.6 - (-2*v(span)/4 + v(acc_1))/2
Binp_2 inp_2_source 0 v = 0.6 + (-1*v(span)/4 + v(acc_2))/2
Binn_2 inn_2_source 0 v = 0.6 - (-1*v(span)/4 + v(acc_2))/2
Binp_3 inp_3_source 0 v = 0.6 + v(acc_3)/2
Binn_3 inn_3_source 0 v = 0.6 - v(acc_3)/2
Binp_4 inp_4_source 0 v = 0.6 + (1*v(span)/4 + v(acc_4))/2
Binn_4 inn_4_source 0 v = 0.6 - (1*v(span)/4 + v(acc_4))/2
Binp_5 inp_5_source 0 v = 0.6 + (2*v(span)/4 + v(acc_5))/2
Binn_5 inn_5_source 0 v = 0.6 - (2*v(span)/4 + v(acc_5))/2
Binp_6 inp_6_source 0 v = 0.6 + (3*v(span)/4 + v(acc_6))/2
Binn_6 inn_6_source 0 v = 0.6 - (3*v(span)/4 + v(acc_6))/2
Rinp_0 inp_0_source inp_0 200
Rinn_0 inn_0_source inn_0 200
Rinp_1 inp_1_source inp_1 200
Rinn_1 inn_1_source inn_1 200
Rinp_2 inp_2_source inp_2 200
Rinn_2 inn_2_source inn_2 200
Rinp_3 inp_3_source inp_3 200
Rinn_3 inn_3_source inn_3 200
Rinp_4 inp_4_source inp_4 200
Rinn_4 inn_4_source inn_4 200
Rinp_5 inp_5_source inp_5 200
Rinn_5 inn_5_source inn_5 200
Rinp_6 inp_6_source inp_6 200
Rinn_6 inn_6_source inn_6 200

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(clkc) v(dvdd) v(span) v(acc_0) v(acc_1) v(acc_2) v(acc_3) v(acc_4) v(acc_5) v(acc_6)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
tran 20p 134n

* RECORD
* The post script finds the edges, the tested inputs and the decisions.
let clock = v(clkc)
let supply = v(dvdd)
let span_v = v(span)
set filetype=binary
write comparator_offset.raw clock supply span_v acc_0 acc_1 acc_2 acc_3 acc_4 acc_5 acc_6
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6
.endc

.end
