two-tone reader case
* ------------------------------------------------------------------------------
* cubic_two_tone.sp  Cubic amplifier under two tones at -25 dBm each
* ------------------------------------------------------------------------------

.option seed=1

* tone level in dBm available per tone, and the EMF that gives it from 50 ohm
.param pin=-25
.param emf={2 * sqrt(2 * 50 * 1e-3 * pwr(10, pin / 10))}

* y = a1 x + a3 x^3, IIP3 of 10 dBm
.param a1=4
.param a3={-16 / 3}

* two-tone source
vlow   src     mid     dc 0 sin(0 {emf} 2.40e9)
vhigh  mid     0       dc 0 sin(0 {emf} 2.48e9)
rsrc   src     rf_in   50
rterm  rf_in   0       50

* The cube is written as a product because x^3 and pow() return |x|^3 in this
* ngspice, which would turn IM3 into a second-order term.
bamp   rf_out  0       v = {a1} * v(rf_in) + {a3} * v(rf_in) * v(rf_in) * v(rf_in)
rload  rf_out  0       50

.control
set num_threads=1
set nfreqs=40
set fourgridsize=1024
tran 1p 12.5n
fourier 80e6 v(rf_out) > fourier.txt
.endc

.end
