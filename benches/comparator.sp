Quantizer comparator delay testbench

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
* 80 MHz, 100 ps edges, first rising edge crosses mid-supply at 5.05 ns
Vclk clk_source 0 pulse(0 {dvdd} 5n 100p 100p 6.15n 12.5n)
Rclk clk_source clk 50

* INPUTS
* Each comparator in turn (k = 0 to 6) sees -0.6 V, its threshold + 5 mV, +0.6 V
* and its threshold - 5 mV differential. The threshold of comparator k is
* (k - 3)/4 of the ladder span, taken from the VREFP and VREFN pins through a
* slow filter so that kickback on the references does not reach the inputs.
* Inputs step at the falling edge, where the DAC step of the second integrator lands.
Vstep step 0 pwl(
+ 0.00n 0 11.25n 0 11.75n 0 23.75n 0 24.25n -3 36.25n -3 36.75n 0 48.75n 0 49.25n -3
+ 61.25n -3 61.75n 0 73.75n 0 74.25n -2 86.25n -2 86.75n 0 98.75n 0 99.25n -2 111.25n -2
+ 111.75n 0 123.75n 0 124.25n -1 136.25n -1 136.75n 0 148.75n 0 149.25n -1 161.25n -1
+ 161.75n 0 173.75n 0 174.25n 0 186.25n 0 186.75n 0 198.75n 0 199.25n 0 211.25n 0 211.75n 0
+ 223.75n 0 224.25n 1 236.25n 1 236.75n 0 248.75n 0 249.25n 1 261.25n 1 261.75n 0 273.75n 0
+ 274.25n 2 286.25n 2 286.75n 0 298.75n 0 299.25n 2 311.25n 2 311.75n 0 323.75n 0 324.25n 3
+ 336.25n 3 336.75n 0 348.75n 0 349.25n 3)
Voffset offset 0 pwl(
+ 0.00n -0.600 11.25n -0.600 11.75n -0.600 23.75n -0.600 24.25n 0.005 36.25n 0.005
+ 36.75n 0.600 48.75n 0.600 49.25n -0.005 61.25n -0.005 61.75n -0.600 73.75n -0.600
+ 74.25n 0.005 86.25n 0.005 86.75n 0.600 98.75n 0.600 99.25n -0.005 111.25n -0.005
+ 111.75n -0.600 123.75n -0.600 124.25n 0.005 136.25n 0.005 136.75n 0.600 148.75n 0.600
+ 149.25n -0.005 161.25n -0.005 161.75n -0.600 173.75n -0.600 174.25n 0.005 186.25n 0.005
+ 186.75n 0.600 198.75n 0.600 199.25n -0.005 211.25n -0.005 211.75n -0.600 223.75n -0.600
+ 224.25n 0.005 236.25n 0.005 236.75n 0.600 248.75n 0.600 249.25n -0.005 261.25n -0.005
+ 261.75n -0.600 273.75n -0.600 274.25n 0.005 286.25n 0.005 286.75n 0.600 298.75n 0.600
+ 299.25n -0.005 311.25n -0.005 311.75n -0.600 323.75n -0.600 324.25n 0.005 336.25n 0.005
+ 336.75n 0.600 348.75n 0.600 349.25n -0.005)
Espan span_sense 0 vrefp vrefn 1
Rspan span_sense span 1k
Cspan span 0 10n
Binp inp_drive 0 v = 0.6 + (v(step)*v(span)/4 + v(offset))/2
Binn inn_drive 0 v = 0.6 - (v(step)*v(span)/4 + v(offset))/2
Vprobe_p inp_drive inp_source dc 0 ac 0.5
Vprobe_n inn_drive inn_source dc 0 ac 0.5 180
Rinp inp_source inp 200
Rinn inn_source inn 200

* DEVICE UNDER TEST
* Both blocks come from the project tree, and signoff drops the copy of any
* block that is a listed cell.
.include $ROOT/spice/quantizer.sp
.include $ROOT/spice/clock_buffer.sp
Xclock clk clkc clkr dvdd_clock 0 clock_buffer
Xquantizer inp inn vrefp vrefn clkc therm0 therm1 therm2 therm3 therm4 therm5 therm6 avdd 0 dvdd 0 quantizer

* LOADS
* Retimer clock pins, and the DWA bridge input on each output
Cretimer clkr 0 42f
Clogic0 therm0 0 10f
Clogic1 therm1 0 10f
Clogic2 therm2 0 10f
Clogic3 therm3 0 10f
Clogic4 therm4 0 10f
Clogic5 therm5 0 10f
Clogic6 therm6 0 10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(clkc) v(clkr) v(dvdd) v(span) i(vavdd) i(vdvdd) i(vdvdd_clock) i(vrefp) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
+ v(inp) v(inn) i(vprobe_p) i(vprobe_n)
+ v(xquantizer.xcomparator_0.second_plus) v(xquantizer.xcomparator_0.second_minus) v(xquantizer.xcomparator_1.second_plus) v(xquantizer.xcomparator_1.second_minus) v(xquantizer.xcomparator_2.second_plus) v(xquantizer.xcomparator_2.second_minus) v(xquantizer.xcomparator_3.second_plus) v(xquantizer.xcomparator_3.second_minus) v(xquantizer.xcomparator_4.second_plus) v(xquantizer.xcomparator_4.second_minus) v(xquantizer.xcomparator_5.second_plus) v(xquantizer.xcomparator_5.second_minus) v(xquantizer.xcomparator_6.second_plus) v(xquantizer.xcomparator_6.second_minus)
tran 20p 361.05n
let half = v(dvdd)[0]/2

* DELAYS
* A measure that finds no crossing keeps its preset of 1 us and fails the row.
let worst = 0
let fastest = 1e3
let worst_rise = 0
let worst_fall = 0
foreach k 0 1 2 3 4 5 6
  let t_rise = 5.05e-9 + 12.5e-9*(2 + 4*$k) - 1e-9
  let t_fall = 5.05e-9 + 12.5e-9*(4 + 4*$k) - 1e-9
  let rise_$k = 1e-6
  let fall_$k = 1e-6
  meas tran rise_$k trig v(clk) val=$&half td=$&t_rise rise=1 targ v(therm$k) val=$&half td=$&t_rise rise=1
  meas tran fall_$k trig v(clk) val=$&half td=$&t_fall rise=1 targ v(therm$k) val=$&half td=$&t_fall fall=1
  let delay_ns_$k = 1e9*max(rise_$k, fall_$k)
  print delay_ns_$k
  let worst = max(worst, delay_ns_$k)
  let worst_rise = max(worst_rise, 1e9*rise_$k)
  let worst_fall = max(worst_fall, 1e9*fall_$k)
  let fastest = min(fastest, 1e9*min(rise_$k, fall_$k))
end
let delay_ns = worst
let delay_rise_ns = worst_rise
let delay_fall_ns = worst_fall
let delay_min_ns = fastest
print delay_ns delay_rise_ns delay_fall_ns delay_min_ns

* DECISIONS
* Every output is read 5 ns after every edge and compared with its threshold.
* Both vectors are stored 10 up, because compose reads a leading minus as a subtraction.
compose steps values 10 10 7 10 7 10 8 10 8 10 9 10 9 10 10 10 10 10 11 10 11 10 12 10 12 10 13 10 13
compose offsets values 9.400 9.400 10.005 10.600 9.995 9.400 10.005 10.600 9.995 9.400 10.005 10.600 9.995 9.400 10.005 10.600 9.995 9.400 10.005 10.600 9.995 9.400 10.005 10.600 9.995 9.400 10.005 10.600 9.995
let ladder_span = v(span)[0]
let decision_errors = 0
let n = 0
while n < 29
  let t_read = 5.05e-9 + 12.5e-9*n + 5e-9
  foreach k 0 1 2 3 4 5 6
    let level = -1
    meas tran level find v(therm$k) at=$&t_read
    let expected = (steps[n] - 10)*ladder_span/4 + offsets[n] - 10 gt ($k - 3)*ladder_span/4
    let actual = level gt half
    if expected ne actual
      let decision_errors = decision_errors + 1
    end
  end
  let n = n + 1
end
print decision_errors ladder_span

* HOLD
* Where a decision repeats, the output must not cross mid-supply from 0.5 ns
* before the edge to 3 ns after it, because the DWA pointer registers on this edge.
let hold_glitches = 0
let n = 1
while n < 29
  let t_from = 5.05e-9 + 12.5e-9*n - 0.5e-9
  let t_to = t_from + 3.5e-9
  foreach k 0 1 2 3 4 5 6
    let now = (steps[n] - 10)*ladder_span/4 + offsets[n] - 10 gt ($k - 3)*ladder_span/4
    let before = (steps[n-1] - 10)*ladder_span/4 + offsets[n-1] - 10 gt ($k - 3)*ladder_span/4
    if now eq before
      let low = -1
      let high = 10
      meas tran low min v(therm$k) from=$&t_from to=$&t_to
      meas tran high max v(therm$k) from=$&t_from to=$&t_to
      if now
        if low lt half
          let hold_glitches = hold_glitches + 1
        end
      else
        if high gt half
          let hold_glitches = hold_glitches + 1
        end
      end
    end
  end
  let n = n + 1
end
print hold_glitches

* CLOCK BUFFER
* Delay of each edge from CLK to CLKC and CLKR at mid-supply, and the duty error
* as the difference of the rising and falling delays, over the last edge pair.
let t_last = 5.05e-9 + 12.5e-9*27 - 1e-9
meas tran clkc_rise trig v(clk) val=$&half td=$&t_last rise=1 targ v(clkc) val=$&half td=$&t_last rise=1
meas tran clkc_fall trig v(clk) val=$&half td=$&t_last fall=1 targ v(clkc) val=$&half td=$&t_last fall=1
meas tran clkr_rise trig v(clk) val=$&half td=$&t_last rise=1 targ v(clkr) val=$&half td=$&t_last rise=1
meas tran clkr_fall trig v(clk) val=$&half td=$&t_last fall=1 targ v(clkr) val=$&half td=$&t_last fall=1
let clock_delay_ns = 1e9*max(clkc_rise, clkc_fall)
let clkc_duty_error_ns = 1e9*abs(clkc_rise - clkc_fall)
let clkr_duty_error_ns = 1e9*abs(clkr_rise - clkr_fall)
print clock_delay_ns clkc_duty_error_ns clkr_duty_error_ns

* SUPPLY CURRENT
meas tran avdd_a avg i(vavdd) from=5.05n to=355.05n
meas tran dvdd_a avg i(vdvdd) from=5.05n to=355.05n
meas tran clock_a avg i(vdvdd_clock) from=5.05n to=355.05n
meas tran ladder_a avg i(vrefp) from=5.05n to=355.05n
let avdd_ua = -1e6*avdd_a
let dvdd_ua = -1e6*dvdd_a
let clock_ua = -1e6*clock_a
let ladder_ua = -1e6*ladder_a
print avdd_ua dvdd_ua clock_ua ladder_ua

* GAIN AHEAD OF THE LATCH
* Small-signal gain from the quantizer input to each latch input, at an operating point
* with the input on that comparator's threshold and the latches in reset (CLK low).
set lowest_gain = 1e9
set lowest_cm = 1e9
set highest_cm = 0
foreach k 0 1 2 3 4 5 6
  set plus = xquantizer.xcomparator_{$k}.second_plus
  set minus = xquantizer.xcomparator_{$k}.second_minus
  setplot tran1
  let threshold = ($k - 3)*ladder_span/4
  alter voffset dc = $&threshold
  op
  let latch_cm = (v($plus) + v($minus))/2
  let lowest = min($lowest_cm, latch_cm)
  let highest = max($highest_cm, latch_cm)
  set lowest_cm = "$&lowest"
  set highest_cm = "$&highest"
  ac lin 1 1k 1k
  let gain_$k = mag(v($plus) - v($minus))/mag(v(inp) - v(inn))
  print gain_$k
  let lowest = min($lowest_gain, gain_$k)
  set lowest_gain = "$&lowest"
end
let gain_before_latch = $lowest_gain
let latch_cm_min_v = $lowest_cm
let latch_cm_max_v = $highest_cm
print gain_before_latch latch_cm_min_v latch_cm_max_v

* INPUT LOAD
* Each side's capacitance at 10 MHz with the input driven differentially about zero
alter voffset dc = 0
ac lin 1 10meg 10meg
let input_p_ff = 1e15*imag(i(vprobe_p)/v(inp))/(2*pi*10e6)
let input_n_ff = 1e15*imag(i(vprobe_n)/v(inn))/(2*pi*10e6)
let quantizer_input_ff = max(input_p_ff, input_n_ff)
print input_p_ff input_n_ff quantizer_input_ff
.endc

.end
