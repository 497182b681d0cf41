brolix_tank_caps capacitance at 2.44 GHz

* ------------------------------------------------------------------------------
* brolix_tank_caps_row.sp  Tank capacitance from e to s and vss
* ------------------------------------------------------------------------------

.include ../circuit/brolix_tank_caps.spice

Vdrive  e  0  dc 0 ac 1
Xdut    e  0  0  brolix_tank_caps

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let ce_pf = imag(-i(vdrive)) / (2 * pi * 2.44e9) * 1e12
print ce_pf
.endc

.end
