brolix IIP3 with the bipolar branch on and off

* ------------------------------------------------------------------------------
* iip3_off.sp  Two-tone IIP3 at the chosen code and at code 000
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

.param pin = -25
.param emf = {2*sqrt(2*50*1e-3*pwr(10, pin/10))}

* supply through a bond wire
Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vlow   src     mid    dc 0 sin(0 {emf} 2.40e9)
Vhigh  mid     0      dc 0 sin(0 {emf} 2.48e9)
Rsrc   src     rf_in  50
Cmix   rf_out  0      200f

Xdut   rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
.save v(rf_out)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* table order: chosen -25, off -31, off -25. The chosen state runs at -25 dBm
* only, the level of the benefit; the off state at both, for its IM3 slope.
.control
set num_threads=1
* KLU: the same figures as Sparse 1.3 to four digits at tt. reset drops the
* option, so it follows every reset; the Sparse runs after a reset took over
* 25 minutes at ss_hot.
option klu
set nfreqs=40
set fourgridsize=1024
* A 2 ps step: at tt the -25 dBm IIP3 moved 0.001 dB and the -31 dBm one
* 0.006 dB against 1 ps, in half the time.
tran 2p 25n 12n
fourier 80e6 v(rf_out) > fourier.txt

alterparam trim_code=0
alterparam pin=-31
reset
option klu
tran 2p 25n 12n
fourier 80e6 v(rf_out) >> fourier.txt

alterparam pin=-25
reset
option klu
tran 2p 25n 12n
fourier 80e6 v(rf_out) >> fourier.txt
.endc

.end
