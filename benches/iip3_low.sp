brolix two-tone IIP3 in low gain

* ------------------------------------------------------------------------------
* iip3_low.sp  Two tones at 2.40 and 2.48 GHz, -25 dBm each, low gain
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

* EMF amplitude for the available power pin of each tone into 50 ohm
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
* Run
* ------------------------------------------------------------------------------

* Fourier at 80 MHz over the last 12.5 ns, as in the high-gain bench. One
* level only, because the high-gain bench already shows the cubic range.
.control
set num_threads=1
* KLU: the same figures as Sparse 1.3 to four digits at tt. reset drops the
* option, so it follows every reset.
option klu
set nfreqs=40
set fourgridsize=1024
* A 2 ps step: at tt the -25 dBm IIP3 moved 0.001 dB and the -31 dBm one
* 0.006 dB against 1 ps, in half the time.
alterparam gain_low_level = 1
reset
option klu
tran 2p 25n 12n
fourier 80e6 v(rf_out) > fourier.txt
.endc

.end
