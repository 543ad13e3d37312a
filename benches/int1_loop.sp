* int1_loop: first-integrator op-amp loops, integrator2 as its load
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
RFIB  avdd ibias 10Meg
VRID  rid  0 1.0
XRID  rid  rids 0 rppd w=1u l=268.9u b=0
VSID  rids 0 0
FID   avdd idac VSID 1
RFID  avdd idac 10Meg
Xbias ibias idac vbd ib1 ib2 avdd 0 bias

* COMMON MODE
* VCMX reaches the VCM pin of the op-amp under test alone
VVCM  vcms 0 0.6
RVCM  vcms vcm 200 noisy=0
VCMX  vcm1 vcm dc 0 ac 0

* INPUTS
VIND  ind 0 dc 0 ac 0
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

* OUTPUT INJECTION
IOP   0 o1p dc 0 ac 0
ION   0 o1n dc 0 ac 0

* INTEGRATORS
* DAC: SELQ0-2 and SELQB3-5 high, three cells each way, and cell 6 on one side alone
* (SELQ6 high, SELQB6 low); trim code 3.
* Both switches of one cell on would join the virtual grounds through about 2.6 kohm,
* which no DAC state does, and would raise the noise gain and load the loop.
Xint1 inp inn o1p o1n dvdd dvdd dvdd 0 0 0 dvdd 0 0 0 dvdd dvdd dvdd 0 dvdd dvdd 0
+ vcm1 vbd ib1 avdd 0 integrator1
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
save vcm vcm1 inp inn inp_s inn_s o1p o1n o2p o2n nsa nsb
save xint1.vgp xint1.vgn xint2.vgp xint2.vgn xint1.xoa.ncms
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
let vg2_cm_mv = 500*(v(xint2.vgp) + v(xint2.vgn))
let servo_in_mv    = 1000*v(nsa)
let servo_shift_mv = 1000*v(nsb)
let worst_mv = max(max(abs(o1p_mv), abs(o1n_mv)), max(abs(o2p_mv), abs(o2n_mv)))
print out1_cm_mv out1_diff_mv out2_cm_mv out2_diff_mv vg1_cm_mv vg2_cm_mv servo_in_mv servo_shift_mv
let op_ok = worst_mv le 20
set opok = $&op_ok
if op_ok eq 0
  echo "operating point outside VCM +/- 20 mV: no loop figures printed"
end

* INPUT DRIVE
alter @vind[acmag]=1
ac dec 40 1meg 10g
let x  = v(xint1.vgn) - v(xint1.vgp)
let y  = v(o1p) - v(o1n)
let v0 = v(inp) - v(inn)
let i0 = (v(inp_s) - v(inp) - v(inn_s) + v(inn))/200
alter @vind[acmag]=0

* OUTPUT INJECTION, 0.5 A differential
alter @iop[acmag]=0.5
alter @ion[acmag]=0.5
alter @ion[acphase]=180
ac dec 40 1meg 10g
let x  = v(xint1.vgn) - v(xint1.vgp)
let y  = v(o1p) - v(o1n)
let v0 = v(inp) - v(inn)
let i0 = (v(inp_s) - v(inp) - v(inn_s) + v(inn))/200
alter @iop[acmag]=0
alter @ion[acmag]=0

* DIFFERENTIAL LOOP
* y/x of the input drive is not the op-amp's gain: the drive also reaches the outputs through
* the integrating capacitors. The two runs give the op-amp's transconductance gm and loaded
* output admittance yout once that feed-forward term y12 is known. y12 follows from the input
* pins (v0, i0), because the passive network is reciprocal and the input resistors have no
* path to the outputs. gain = gm/(yout - beta*y12) is the op-amp's own gain in its load, and
* gain*beta is the loop gain, which agrees with a double-injection probe at the pair gates.
let x1    = ac1.x
let y1    = ac1.y
let a_in  = y1/x1
let beta_f = -x/y
let y12   = (i0*ac1.v0 - ac1.i0*v0)/(x1*y - x*y1)
let yout  = 0.5/(y - a_in*x)
let gm    = a_in*yout + y12
let gain  = gm/(yout - beta_f*y12)
let t     = gain*beta_f
let tmag  = mag(t)
let tph   = cph(t)*180/pi
let amag  = mag(gain)
let bmag  = mag(beta_f)
let fc = -1
let fa = -1
meas ac fc when tmag=1 fall=last
meas ac fa when amag=1 fall=last
let phc = 0
let bfa = 0
if fc gt 0
  meas ac phc find tph at=fc
end
if fa gt 0
  meas ac bfa find bmag at=fa
end

* COMMON-MODE LOOP
* The CMFB pair compares ncms with VCM, so an AC at VCM acts as an injection at the pair:
* T = vs/(vr - vs), exact where the pair treats both gates alike. Its tail node does not quite
* at 40 to 75 MHz, and this reads 13 to 17 degrees above a double injection at the pair gate.
alter @vcmx[acmag]=1
ac dec 40 1meg 10g
let vs = v(xint1.xoa.ncms)
let vr = v(vcm1)
let tc = vs/(vr - vs)
let tcmag = mag(tc)
let tcph  = cph(tc)*180/pi
let fcc = -1
meas ac fcc when tcmag=1 fall=last
let phcc = 0
if fcc gt 0
  meas ac phcc find tcph at=fcc
end
alter @vcmx[acmag]=0

* FIGURES
let fcx  = ac2.fc
let fax  = ac2.fa
let phcx = ac2.phc
let bfax = ac2.bfa
let loop_fc_mhz = fcx/1e6
let cm_fc_mhz   = fcc/1e6
print loop_fc_mhz cm_fc_mhz
if $opok eq 1
  if fax gt 0
    let ugb_mhz = fax/1e6
    let beta = bfax
    print ugb_mhz beta
  end
  if fcx gt 0
    let pm_deg = 180 + phcx - 360*floor((phcx + 360)/360)
    print pm_deg
  end
  if fcc gt 0
    let cm_pm_deg = 180 + phcc - 360*floor((phcc + 360)/360)
    print cm_pm_deg
  end
end
.endc
.end
