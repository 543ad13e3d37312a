* int2_loop: second-integrator op-amp loops, loaded as by the quantizer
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
XRID  rid  rids 0 rppd w=1u l=16.806u b=0
VSID  rids 0 0
FID   avdd idac VSID 1
RFID  avdd idac 10Meg
Xbias ibias idac vbd ib1 ib2 avdd 0 bias

* COMMON MODE
VVCM  vcms 0 0.6
RVCM  vcms vcm 200 noisy=0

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
ESBP  i2s o1p nsb 0 0.5
ESBN  i2t o1n nsb 0 -0.5

* INTEGRATOR2 INPUT CURRENT
VI2P  i2s i2p 0
VI2N  i2t i2n 0

* OUTPUT INJECTION
IOP   0 o2p dc 0 ac 0
ION   0 o2n dc 0 ac 0

* TRIM CODE
* Both integrators at one code, as the chip runs. Code 3 here; the loop benches set 0 and 7.
.param trim_bit0=1 trim_bit1=1 trim_bit2=0
VTRIM0 trim0 0 {trim_bit0*dvdd}
VTRIM1 trim1 0 {trim_bit1*dvdd}
VTRIM2 trim2 0 {trim_bit2*dvdd}

* INTEGRATORS
* DAC: SELQ0-2 and SELQB3-5 high, three cells each way, and cell 6 on one side alone
* (SELQ6 high, SELQB6 low).
* Both switches of one cell on would join the virtual grounds through about 2.6 kohm,
* which no DAC state does, and would raise the noise gain and load the loop.
Xint1 inp inn o1p o1n dvdd dvdd dvdd 0 0 0 dvdd 0 0 0 dvdd dvdd dvdd 0 trim0 trim1 trim2
+ vcm vbd ib1 avdd 0 integrator1
Xint2 i2p i2n o2p o2n dvdd dvdd dvdd 0 0 0 dvdd 0 0 0 dvdd dvdd dvdd 0 trim0 trim1 trim2
+ vcm vbd ib2 avdd 0 integrator2

* LOADS
* Wiring to integrator2, and the quantizer's input a side (335 to 354 fF at 10 MHz in the
* comparator bench, every corner)
.param cquantizer=355f
CW1P  o1p 0 30f
CW1N  o1n 0 30f
CQP   o2p 0 {cquantizer}
CQN   o2n 0 {cquantizer}

.end
