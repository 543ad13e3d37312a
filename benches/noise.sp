* noise: input-referred noise of integrator1 followed by integrator2
.include spice/integrator2.sp
.include spice/bias.sp

* SUPPLIES
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* REFERENCE CURRENTS
* 1 V across a kit rppd, mirrored into each pin, so the currents follow the resistor corner
VRIB  rib  0 1.0
XRIB  rib  ribs 0 rppd w=1u l=192.3u b=0
VSIB  ribs 0 0
FIB   avdd ibias VSIB 1
RFIB  avdd ibias 10Meg noisy=0
VRID  rid  0 1.0
XRID  rid  rids 0 rppd w=1u l=16.806u b=0
VSID  rids 0 0
FID   avdd idac VSID 1
RFID  avdd idac 10Meg noisy=0
Xbias ibias idac vbd ib1 ib2 avdd 0 bias

* COMMON MODE
VVCM  vcms 0 0.6
RVCM  vcms vcm 200 noisy=0

* INPUTS
* VIND is the differential input the noise is referred to
VIND  ind 0 dc 0 ac 1
EINP0 inp_0 vcms nsa 0 -0.5
EINN0 inn_0 vcms nsa 0 0.5
EINP  inp_s inp_0 ind 0 0.5
EINN  inn_s inn_0 ind 0 -0.5
RINP  inp_s inp 100 noisy=0
RINN  inn_s inn 100 noisy=0

* DC SERVOS
* Each integrator's differential output is held at zero by its own slow servo (unity gain near
* 5 uHz): one trims the modulator input, the other shifts integrator2's input. Each carries its
* integrator's DAC imbalance, up to 7 units at full scale, which needs about 0.57 V at the
* modulator input and 0.33 V at integrator2's for 2k - 7 = 5.
GSA   nsai 0 o1p o1n 3e-11
CSA   nsai 0 1u
RSA   nsai 0 1e13 noisy=0
BSA   nsa 0 v=0.9*tanh(v(nsai)/0.9)
GSB   0 nsbi o2p o2n 3e-11
CSB   nsbi 0 1u
RSB   nsbi 0 1e13 noisy=0
BSB   nsb 0 v=0.6*tanh(v(nsbi)/0.6)
ESBP  i2p o1p nsb 0 0.5
ESBN  i2n o1n nsb 0 -0.5

* DAC CODE
* VCOUNT cells go to the SELQ side and the rest to SELQB, in both DACs, so 2k - 7 is 1 at 4
* (balanced), 5 at 6 (the code a -3 dBFS signal holds in most cycles) and 7 at 7. Both switches
* of one cell on would join the virtual grounds through about 2.6 kohm, which no DAC state does.
VCOUNT count 0 6
BQ0 q0 0 v = v(count) > 0.5 ? v(dvdd) : 0
BQ1 q1 0 v = v(count) > 1.5 ? v(dvdd) : 0
BQ2 q2 0 v = v(count) > 2.5 ? v(dvdd) : 0
BQ3 q3 0 v = v(count) > 3.5 ? v(dvdd) : 0
BQ4 q4 0 v = v(count) > 4.5 ? v(dvdd) : 0
BQ5 q5 0 v = v(count) > 5.5 ? v(dvdd) : 0
BQ6 q6 0 v = v(count) > 6.5 ? v(dvdd) : 0
BQB0 qb0 0 v = v(dvdd) - v(q0)
BQB1 qb1 0 v = v(dvdd) - v(q1)
BQB2 qb2 0 v = v(dvdd) - v(q2)
BQB3 qb3 0 v = v(dvdd) - v(q3)
BQB4 qb4 0 v = v(dvdd) - v(q4)
BQB5 qb5 0 v = v(dvdd) - v(q5)
BQB6 qb6 0 v = v(dvdd) - v(q6)

* INTEGRATORS
* trim code 3
Xint1 inp inn o1p o1n q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 dvdd dvdd 0
+ vcm vbd ib1 avdd 0 integrator1
Xint2 i2p i2n o2p o2n q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 dvdd dvdd 0
+ vcm vbd ib2 avdd 0 integrator2

* LOADS
* wiring to integrator2, and the quantizer's input (335 to 354 fF a side at 10 MHz in the
* comparator bench, every corner)
CW1P  o1p 0 30f
CW1N  o1n 0 30f
CQP   o2p 0 355f
CQN   o2n 0 355f

.control
set num_threads=1

* The three DAC codes run in turn, each with its own operating point. vn_uvrms is the worse of
* the balanced and signal codes, and the post script splits that one into contributor groups.

* BALANCED CODE
alter vcount dc = 4
op
let vcmv = v(vcm)
let o1p_mv = 1000*(v(o1p) - vcmv)
let o1n_mv = 1000*(v(o1n) - vcmv)
let o2p_mv = 1000*(v(o2p) - vcmv)
let o2n_mv = 1000*(v(o2n) - vcmv)
let balanced_out1_cm_mv = (o1p_mv + o1n_mv)/2
let balanced_out1_diff_mv = o1p_mv - o1n_mv
let balanced_out2_cm_mv = (o2p_mv + o2n_mv)/2
let balanced_out2_diff_mv = o2p_mv - o2n_mv
let balanced_vg1_cm_mv = 500*(v(xint1.vgp) + v(xint1.vgn))
let balanced_servo_in_mv = 1000*v(nsa)
let balanced_servo_shift_mv = 1000*v(nsb)
print balanced_out1_cm_mv balanced_out1_diff_mv balanced_out2_cm_mv balanced_out2_diff_mv balanced_vg1_cm_mv balanced_servo_in_mv balanced_servo_shift_mv
let worst_mv = max(max(abs(o1p_mv), abs(o1n_mv)), max(abs(o2p_mv), abs(o2n_mv)))
let op_ok = worst_mv le 20
set balanced_ok = $&op_ok
noise v(o2p,o2n) VIND dec 20 1k 2.5meg 1
setplot noise2
set balanced_vn = $&inoise_total

* SIGNAL CODE
alter vcount dc = 6
op
let vcmv = v(vcm)
let o1p_mv = 1000*(v(o1p) - vcmv)
let o1n_mv = 1000*(v(o1n) - vcmv)
let o2p_mv = 1000*(v(o2p) - vcmv)
let o2n_mv = 1000*(v(o2n) - vcmv)
let signal_out1_cm_mv = (o1p_mv + o1n_mv)/2
let signal_out1_diff_mv = o1p_mv - o1n_mv
let signal_out2_cm_mv = (o2p_mv + o2n_mv)/2
let signal_out2_diff_mv = o2p_mv - o2n_mv
let signal_vg1_cm_mv = 500*(v(xint1.vgp) + v(xint1.vgn))
let signal_servo_in_mv = 1000*v(nsa)
let signal_servo_shift_mv = 1000*v(nsb)
print signal_out1_cm_mv signal_out1_diff_mv signal_out2_cm_mv signal_out2_diff_mv signal_vg1_cm_mv signal_servo_in_mv signal_servo_shift_mv
let worst_mv = max(max(abs(o1p_mv), abs(o1n_mv)), max(abs(o2p_mv), abs(o2n_mv)))
let op_ok = worst_mv le 20
set signal_ok = $&op_ok
noise v(o2p,o2n) VIND dec 20 1k 2.5meg 1
setplot noise4
set signal_vn = $&inoise_total

* FULLSCALE CODE
alter vcount dc = 7
op
let vcmv = v(vcm)
let o1p_mv = 1000*(v(o1p) - vcmv)
let o1n_mv = 1000*(v(o1n) - vcmv)
let o2p_mv = 1000*(v(o2p) - vcmv)
let o2n_mv = 1000*(v(o2n) - vcmv)
let fullscale_out1_cm_mv = (o1p_mv + o1n_mv)/2
let fullscale_out1_diff_mv = o1p_mv - o1n_mv
let fullscale_out2_cm_mv = (o2p_mv + o2n_mv)/2
let fullscale_out2_diff_mv = o2p_mv - o2n_mv
let fullscale_vg1_cm_mv = 500*(v(xint1.vgp) + v(xint1.vgn))
let fullscale_servo_in_mv = 1000*v(nsa)
let fullscale_servo_shift_mv = 1000*v(nsb)
print fullscale_out1_cm_mv fullscale_out1_diff_mv fullscale_out2_cm_mv fullscale_out2_diff_mv fullscale_vg1_cm_mv fullscale_servo_in_mv fullscale_servo_shift_mv
let worst_mv = max(max(abs(o1p_mv), abs(o1n_mv)), max(abs(o2p_mv), abs(o2n_mv)))
let op_ok = worst_mv le 20
set fullscale_ok = $&op_ok
noise v(o2p,o2n) VIND dec 20 1k 2.5meg 1
setplot noise6
set fullscale_vn = $&inoise_total

* FIGURES
* A code whose outputs leave VCM +/- 20 mV prints no figure, and without the balanced and
* signal figures there is no vn_uvrms.
if $balanced_ok eq 1
  let vn_balanced_uvrms = $balanced_vn*1e6
  print vn_balanced_uvrms
else
  echo "balanced code: operating point outside VCM +/- 20 mV, no noise figure"
end
if $signal_ok eq 1
  let vn_signal_uvrms = $signal_vn*1e6
  print vn_signal_uvrms
else
  echo "signal code: operating point outside VCM +/- 20 mV, no noise figure"
end
if $fullscale_ok eq 1
  let vn_fullscale_uvrms = $fullscale_vn*1e6
  print vn_fullscale_uvrms
else
  echo "full-scale code: operating point outside VCM +/- 20 mV, no noise figure"
end
set filetype=ascii
if $balanced_ok eq 1
  if $signal_ok eq 1
    if $signal_vn gt $balanced_vn
      setplot noise4
      let vn_uvrms = $signal_vn*1e6
    else
      setplot noise2
      let vn_uvrms = $balanced_vn*1e6
    end
    write noise_totals.raw all
    print vn_uvrms
  end
end
.endc
.end
