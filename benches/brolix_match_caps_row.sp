brolix_match_caps dc block reactance at 2.44 GHz

* ------------------------------------------------------------------------------
* brolix_match_caps_row.sp  Series reactance of CDC from rf_in to n1
* ------------------------------------------------------------------------------

.include ../circuit/brolix_match_caps.spice

Vdrive  rf_in  0  dc 0 ac 1
Xdut    rf_in  0  0  0  brolix_match_caps

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let cdc_ohm = -imag(1 / (-i(vdrive)))
print cdc_ohm
.endc

.end
