brolix_load impedance at 2.44 GHz

* ------------------------------------------------------------------------------
* brolix_load_caps_row.sp  Load network at out, Lout with the drawn leaf
* ------------------------------------------------------------------------------

.include ../circuit/coil.spice
.include ../circuit/brolix_load.spice

* vdd and vss both at ac ground, 1 A into out
Idrive  0    out  dc 0 ac 1
Xload   out  0    0   brolix_load

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let load_ohm = mag(v(out))
print load_ohm
.endc

.end
