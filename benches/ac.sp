brolix ac gain and input match

* ------------------------------------------------------------------------------
* ac.sp  Voltage gain and S11 across 2.40 to 2.48 GHz
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

* supply through a bond wire
Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vsrc  src     0      dc 0 ac 1
Rsrc  src     rf_in  50
Cmix  rf_out  0      200f

Xdut  rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
* 10 Gohm node shunts, because the low-gain operating point at ff_hot took
* over two minutes of gmin stepping without them. reset drops the option.
option rshunt=1e10
ac lin 17 2.40e9 2.48e9
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(rf_in) v(rf_out) v(src)

* low gain
alterparam gain_low_level = 1
reset
option rshunt=1e10
ac lin 17 2.40e9 2.48e9
wrdata ac_low.txt v(rf_in) v(rf_out) v(src)
.endc

.end
