brolix two-tone sweep, -22 to -10 dBm per tone

* ------------------------------------------------------------------------------
* two_tone_large.sp  Two-tone levels -22 to -10 dBm, into compression
* ------------------------------------------------------------------------------

.include ../../circuit/brolix.spice
.include ../../benches/trim.spice
.include ../../benches/modes.spice

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

* EMF amplitude for the available power pin of each tone into 50 ohm
.param pin = -22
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
* Level sweep
* ------------------------------------------------------------------------------

* Fourier at 80 MHz over the last 12.5 ns, as in the iip3 bench: tones are
* harmonics 30 and 31, IM3 products 29 and 32. levels.txt gets one line per
* finished run, in the order of the Fourier tables.
.control
set num_threads=1
* KLU: the same figures as Sparse 1.3 to four digits at tt. reset drops the
* option, so it follows every reset; the Sparse runs after a reset took over
* 25 minutes at ss_hot.
option klu
set nfreqs=40
set fourgridsize=1024
foreach level -22 -19 -16 -13 -10
  alterparam pin = $level
  reset
  option klu
  tran 1p 25n 12n
  fourier 80e6 v(rf_out) >> fourier.txt
  echo $level >> levels.txt
end

meas tran out_pp pp v(rf_out) from=12.5n to=25n
let out_pp_v = out_pp
print out_pp_v
.endc

.end
