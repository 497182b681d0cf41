brolix two-tone IIP3 with an ideal T1 base current

* ------------------------------------------------------------------------------
* need.sp  Two-tone at -25 dBm over a swept base current
* ------------------------------------------------------------------------------

.include ../circuit/coil.spice
.include ../circuit/brolix_gm.spice
.include ../circuit/brolix_bias.spice
.include ../circuit/brolix_tank.spice
.include ../circuit/brolix_match.spice
.include ../circuit/brolix_load.spice
.include ../benches/trim.spice

* base current into the transconductor's reference QR, in uA
.param ib_ua = 93

.param pin = -25
.param emf = {2*sqrt(2*50*1e-3*pwr(10, pin/10))}

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vlow   src     mid    dc 0 sin(0 {emf} 2.40e9)
Vhigh  mid     0      dc 0 sin(0 {emf} 2.48e9)
Rsrc   src     rf_in  50
Cmix   rf_out  0      200f

* ------------------------------------------------------------------------------
* Amplifier, with the DAC output parked on a replica of QR's base voltage
* ------------------------------------------------------------------------------

xmatch  rf_in   g       s      0       brolix_match
xgm     g       s       e      rf_out  i_gate  i_base  0  vdd  0  brolix_gm
xtank   e       s       0      brolix_tank
xbias   i_gate  dac_out trim2  trim1   trim0   vdd     vdd     0    brolix_bias
xload   rf_out  vdd     0      brolix_load

Vpark   dac_out 0       0.85
Ibase   vdd     i_base  {ib_ua*1u}

.save v(rf_out) v(vdd) v(xgm.c1)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Fourier at 80 MHz over the last 12.5 ns, as in the iip3 bench
.control
set num_threads=1
* KLU: the same figures as Sparse 1.3 to four digits at tt, and 8% less time
* with seven runs sharing the machine
option klu
set nfreqs=40
set fourgridsize=1024
* The 2 ps step of the iip3 bench, so that the need and the held code are
* read with the same step
tran 2p 25n 12n
fourier 80e6 v(rf_out) > fourier.txt

* T1 collector current from the drop on Rc (650 ohm nominal), an estimate
meas tran vdd_mean  avg v(vdd)          from=12.5n to=25n
meas tran vc1_mean  avg v(xgm.c1)       from=12.5n to=25n
let t1_ic_ua = (vdd_mean - vc1_mean)/650*1e6
print t1_ic_ua
.endc

.end
