brolix power-up and 2.44 GHz amplification

* ------------------------------------------------------------------------------
* function.sp  Supply ramp from zero, then a small 2.44 GHz tone
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

* -40 dBm available, switched on at 2 us, well after the bias has settled
.param emf = {2*sqrt(2*50*1e-3*pwr(10, -40/10))}

* supply through a bond wire
Vdd    vsup    0      pwl(0 0 1u {vdd})
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vsrc  src     0      dc 0 sin(0 {emf} 2.44e9 2u)
Rsrc  src     rf_in  50
Cmix  rf_out  0      200f

Xdut  rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
.save v(rf_in) v(rf_out)

* ------------------------------------------------------------------------------
* Run and gain
* ------------------------------------------------------------------------------

* pin-to-mixer gain from the peak-to-peak swings over the last 4 ns
.control
set num_threads=1
tran 20p 2.02u 0 1n uic
meas tran vin_pp   pp v(rf_in)   from=2.016u to=2.02u
meas tran vout_pp  pp v(rf_out)  from=2.016u to=2.02u
let gain_db = 20*log10(vout_pp/vin_pp)
print gain_db
.endc

.end
