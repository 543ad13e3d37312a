.include comparator.sp

.subckt quantizer_ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 AVSS

* Eight 1 kohm segments, 35 uA from 0.74 V to 0.46 V, taps 35 mV apart.
* Identical wide segments so that the taps divide the span exactly.
Xladder_0 VREFP TAP7 AVSS rppd w=2u l=7.42u b=0
Xladder_1 TAP7 TAP6 AVSS rppd w=2u l=7.42u b=0
Xladder_2 TAP6 TAP5 AVSS rppd w=2u l=7.42u b=0
Xladder_3 TAP5 TAP4 AVSS rppd w=2u l=7.42u b=0
Xladder_4 TAP4 TAP3 AVSS rppd w=2u l=7.42u b=0
Xladder_5 TAP3 TAP2 AVSS rppd w=2u l=7.42u b=0
Xladder_6 TAP2 TAP1 AVSS rppd w=2u l=7.42u b=0
Xladder_7 TAP1 VREFN AVSS rppd w=2u l=7.42u b=0

.ends

.subckt quantizer INP INN VREFP VREFN CLK THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 AVDD AVSS DVDD DVSS

* LADDER
* The offset bench places the same ladder under seven separately driven comparators.
Xladder VREFP VREFN tap1 tap2 tap3 tap4 tap5 tap6 tap7 AVSS quantizer_ladder

* COMPARATORS
* THERMk trips at (k - 3) x 70 mV differential, with both references of every
* comparator placed symmetrically about 0.6 V.
Xcomparator_0 INP INN tap1 tap7 CLK THERM0 AVDD AVSS DVDD DVSS comparator
Xcomparator_1 INP INN tap2 tap6 CLK THERM1 AVDD AVSS DVDD DVSS comparator
Xcomparator_2 INP INN tap3 tap5 CLK THERM2 AVDD AVSS DVDD DVSS comparator
Xcomparator_3 INP INN tap4 tap4 CLK THERM3 AVDD AVSS DVDD DVSS comparator
Xcomparator_4 INP INN tap5 tap3 CLK THERM4 AVDD AVSS DVDD DVSS comparator
Xcomparator_5 INP INN tap6 tap2 CLK THERM5 AVDD AVSS DVDD DVSS comparator
Xcomparator_6 INP INN tap7 tap1 CLK THERM6 AVDD AVSS DVDD DVSS comparator

* wire estimates along the comparator row
Cwire_inp INP AVSS 30f
Cwire_inn INN AVSS 30f
Cwire_clk CLK DVSS 30f

.ends
