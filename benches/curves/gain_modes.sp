brolix gain in both modes from 1 to 4 GHz

* ------------------------------------------------------------------------------
* gain_modes.sp  Voltage gain in high and low gain, 1 to 4 GHz
* ------------------------------------------------------------------------------

.include ../../circuit/brolix.spice
.include ../../benches/trim.spice
.include ../../benches/modes.spice

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

* supply through a bond wire
Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vsrc   src     0      dc 0 ac 1
Rsrc   src     rf_in  50
Cmix   rf_out  0      200f

Xdut   rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

* 10 MHz steps, so point 144 is 2.44 GHz
.control
set num_threads=1
ac lin 301 1e9 4e9
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(rf_in) v(rf_out) v(src)

* low gain
alterparam gain_low_level = 1
reset
ac lin 301 1e9 4e9
wrdata gain_low.txt v(rf_in) v(rf_out) v(src)
let gain = db(v(rf_out)/v(rf_in))
let gain_low_2g44_db = gain[144]
print gain_low_2g44_db
.endc

.end
