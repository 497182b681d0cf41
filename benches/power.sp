brolix supply power after power-up

* ------------------------------------------------------------------------------
* power.sp  Mean supply current, idle, after a 1 us supply ramp
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Supply, quiet source and mixer load
* ------------------------------------------------------------------------------

Vdd   vdd     0      pwl(0 0 1u {vdd})
Vsrc  src     0      0
Rsrc  src     rf_in  50
Cmix  rf_out  0      200f

Xdut  rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
.save v(vdd) i(vdd)

* ------------------------------------------------------------------------------
* Run and power
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10n 4u 0 10n uic
meas tran idd_mean  avg i(vdd)  from=3u to=4u
meas tran vdd_mean  avg v(vdd)  from=3u to=4u
let power_mw = -idd_mean*vdd_mean*1e3
print power_mw
.endc

.end
