.include comparator.sp

.subckt quantizer INP INN VREFP VREFN CLK THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 AVDD AVSS DVDD DVSS

* LADDER
* Eight 1 kohm segments from 0.8 V to 0.4 V, 50 uA, taps 50 mV apart
Xladder_0 VREFP tap_750 AVSS rppd w=2u l=7.42u b=0
Xladder_1 tap_750 tap_700 AVSS rppd w=2u l=7.42u b=0
Xladder_2 tap_700 tap_650 AVSS rppd w=2u l=7.42u b=0
Xladder_3 tap_650 tap_600 AVSS rppd w=2u l=7.42u b=0
Xladder_4 tap_600 tap_550 AVSS rppd w=2u l=7.42u b=0
Xladder_5 tap_550 tap_500 AVSS rppd w=2u l=7.42u b=0
Xladder_6 tap_500 tap_450 AVSS rppd w=2u l=7.42u b=0
Xladder_7 tap_450 VREFN AVSS rppd w=2u l=7.42u b=0

* COMPARATORS
* THERMk trips at (k - 3) x 100 mV differential, every reference pair centred on 0.6 V
Xcomparator_0 INP INN tap_450 tap_750 CLK THERM0 AVDD AVSS DVDD DVSS comparator
Xcomparator_1 INP INN tap_500 tap_700 CLK THERM1 AVDD AVSS DVDD DVSS comparator
Xcomparator_2 INP INN tap_550 tap_650 CLK THERM2 AVDD AVSS DVDD DVSS comparator
Xcomparator_3 INP INN tap_600 tap_600 CLK THERM3 AVDD AVSS DVDD DVSS comparator
Xcomparator_4 INP INN tap_650 tap_550 CLK THERM4 AVDD AVSS DVDD DVSS comparator
Xcomparator_5 INP INN tap_700 tap_500 CLK THERM5 AVDD AVSS DVDD DVSS comparator
Xcomparator_6 INP INN tap_750 tap_450 CLK THERM6 AVDD AVSS DVDD DVSS comparator

* wire estimates
Cwire_inp INP AVSS 30f
Cwire_inn INN AVSS 30f
Cwire_clk CLK DVSS 30f

.ends
