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
XRID  rid  rids 0 rppd w=1u l=268.9u b=0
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
* 5 uHz): one trims the modulator input, the other shifts integrator2's input. Each carries
* its integrator's one-cell DAC imbalance.
GSA   nsai 0 o1p o1n 3e-11
CSA   nsai 0 1u
RSA   nsai 0 1e13 noisy=0
BSA   nsa 0 v=0.2*tanh(v(nsai)/0.2)
GSB   0 nsbi o2p o2n 3e-11
CSB   nsbi 0 1u
RSB   nsbi 0 1e13 noisy=0
BSB   nsb 0 v=0.2*tanh(v(nsbi)/0.2)
ESBP  i2p o1p nsb 0 0.5
ESBN  i2n o1n nsb 0 -0.5

* INTEGRATORS
* DAC: SELQ0-2 and SELQB3-5 high, three cells each way, and cell 6 on one side alone
* (SELQ6 high, SELQB6 low); trim code 3.
* Both switches of one cell on would join the virtual grounds through about 2.6 kohm,
* which no DAC state does, and would multiply the op-amp's noise gain.
Xint1 inp inn o1p o1n dvdd dvdd dvdd 0 0 0 dvdd 0 0 0 dvdd dvdd dvdd 0 dvdd dvdd 0
+ vcm vbd ib1 avdd 0 integrator1
Xint2 i2p i2n o2p o2n dvdd dvdd dvdd 0 0 0 dvdd 0 0 0 dvdd dvdd dvdd 0 dvdd dvdd 0
+ vcm vbd ib2 avdd 0 integrator2

* LOADS
* wiring to integrator2, and the quantizer's input (275 to 284 fF a side at 10 MHz, tt and ss_hot)
CW1P  o1p 0 30f
CW1N  o1n 0 30f
CQP   o2p 0 285f
CQN   o2n 0 285f

.control
set num_threads=1
op

* OPERATING POINT
let vcmv   = v(vcm)
let o1p_mv = 1000*(v(o1p) - vcmv)
let o1n_mv = 1000*(v(o1n) - vcmv)
let o2p_mv = 1000*(v(o2p) - vcmv)
let o2n_mv = 1000*(v(o2n) - vcmv)
let out1_cm_mv   = (o1p_mv + o1n_mv)/2
let out1_diff_mv = o1p_mv - o1n_mv
let out2_cm_mv   = (o2p_mv + o2n_mv)/2
let out2_diff_mv = o2p_mv - o2n_mv
let vg1_cm_mv = 500*(v(xint1.vgp) + v(xint1.vgn))
let servo_in_mv    = 1000*v(nsa)
let servo_shift_mv = 1000*v(nsb)
let worst_mv = max(max(abs(o1p_mv), abs(o1n_mv)), max(abs(o2p_mv), abs(o2n_mv)))
print out1_cm_mv out1_diff_mv out2_cm_mv out2_diff_mv vg1_cm_mv servo_in_mv servo_shift_mv
let op_ok = worst_mv le 20
set opok = $&op_ok

* NOISE
* The integrated plot is written out for the bench's post script, which sums the devices
* into contributor groups.
noise v(o2p,o2n) VIND dec 20 1k 2.5meg 1
setplot noise2
if $opok eq 1
  let vn_uvrms = inoise_total*1e6
  print vn_uvrms
  set filetype=ascii
  write noise_totals.raw all
else
  echo "operating point outside VCM +/- 20 mV: no noise figures printed"
end
.endc
.end
