noise reader case
* ------------------------------------------------------------------------------
* noise_shunt.sp  Matched shunt resistor at 290 K
* ------------------------------------------------------------------------------

.option seed=1
.temp 16.85

* noiseless source, noisy termination
vsrc   src     0       dc 0 ac 1
rsrc   src     rf_in   50 noisy=0
rterm  rf_in   0       50

* amplifier
eamp   rf_out  0       rf_in 0 10

.control
set num_threads=1
noise v(rf_out) vsrc lin 17 2.40e9 2.48e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

* the same circuit again, read from the third plot as the low-gain run is
reset
noise v(rf_out) vsrc lin 17 2.40e9 2.48e9
setplot noise3
wrdata noise_low.txt inoise_spectrum
.endc

.end
