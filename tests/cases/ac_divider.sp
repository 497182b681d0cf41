ac reader case
* ------------------------------------------------------------------------------
* ac_divider.sp  Divider and low-pass with a known gain and match
* ------------------------------------------------------------------------------

.option seed=1

* source and termination
vsrc   src     0       dc 0 ac 1
rsrc   src     rf_in   50
rterm  rf_in   0       100

* amplifier and low-pass
eamp   mid     0       rf_in 0 10
rlp    mid     rf_out  100
clp    rf_out  0       0.5p

* Sweep past the band on both sides, so that the reader must drop points
.control
set num_threads=1
ac lin 31 2.30e9 2.60e9
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(rf_in) v(rf_out) v(src)

* a quarter of the gain for the low-gain sweep
alter eamp gain = 2.5
ac lin 31 2.30e9 2.60e9
wrdata ac_low.txt v(rf_in) v(rf_out) v(src)
.endc

.end
