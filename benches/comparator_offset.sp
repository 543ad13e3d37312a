Quantizer comparator offset testbench

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* REFERENCES
Vrefp refp_source 0 0.74
Rrefp refp_source vrefp 50
Vrefn refn_source 0 0.46
Rrefn refn_source vrefn 50

* CLOCK
* CLK is held low, so every latch stays in reset and only the preamp and gain stage
* decide the crossing. The latch's own offset is not part of this figure.
Vclk clk 0 0

* INPUTS
* VDIFF is swept about a 0.6 V common mode
Vdiff diff 0 0
Vcm cm 0 0.6
Einp inp_source cm diff 0 0.5
Einn inn_source cm diff 0 -0.5
Rinp inp_source inp 200
Rinn inn_source inn 200

* DEVICE UNDER TEST
.include $ROOT/spice/quantizer.sp
Xquantizer inp inn vrefp vrefn clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 avdd 0 dvdd 0 quantizer

.control
set num_threads=1
save v(inp) v(inn) v(vrefp) v(vrefn)
+ xquantizer.xcomparator_0.second_plus xquantizer.xcomparator_0.second_minus
+ xquantizer.xcomparator_1.second_plus xquantizer.xcomparator_1.second_minus
+ xquantizer.xcomparator_2.second_plus xquantizer.xcomparator_2.second_minus
+ xquantizer.xcomparator_3.second_plus xquantizer.xcomparator_3.second_minus
+ xquantizer.xcomparator_4.second_plus xquantizer.xcomparator_4.second_minus
+ xquantizer.xcomparator_5.second_plus xquantizer.xcomparator_5.second_minus
+ xquantizer.xcomparator_6.second_plus xquantizer.xcomparator_6.second_minus

* SWEEP
* 0.5 mV steps across all seven thresholds (+/-210 mV) with 50 mV to spare on each side
dc vdiff -0.26 0.26 0.5m

* GAIN-STAGE OUTPUTS
* The post script finds where each differential output crosses zero.
let input = v(inp) - v(inn)
let span = v(vrefp) - v(vrefn)
let gain_0 = v(xquantizer.xcomparator_0.second_plus) - v(xquantizer.xcomparator_0.second_minus)
let gain_1 = v(xquantizer.xcomparator_1.second_plus) - v(xquantizer.xcomparator_1.second_minus)
let gain_2 = v(xquantizer.xcomparator_2.second_plus) - v(xquantizer.xcomparator_2.second_minus)
let gain_3 = v(xquantizer.xcomparator_3.second_plus) - v(xquantizer.xcomparator_3.second_minus)
let gain_4 = v(xquantizer.xcomparator_4.second_plus) - v(xquantizer.xcomparator_4.second_minus)
let gain_5 = v(xquantizer.xcomparator_5.second_plus) - v(xquantizer.xcomparator_5.second_minus)
let gain_6 = v(xquantizer.xcomparator_6.second_plus) - v(xquantizer.xcomparator_6.second_minus)
set filetype=binary
write comparator_offset.raw input span gain_0 gain_1 gain_2 gain_3 gain_4 gain_5 gain_6
.endc

.end
