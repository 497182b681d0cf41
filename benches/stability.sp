brolix stability with a 50 ohm output port

* ------------------------------------------------------------------------------
* stability.sp  Rollett K and |Delta| to 10 GHz, mu to 20 GHz
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Ports, supply and mixer load
* ------------------------------------------------------------------------------

* port 2 sits at vdd, where Lout holds rf_out, so it draws no bias current
* supply through a bond wire
Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vp1   rf_in   0      dc 0      ac 1  portnum 1  z0 50
Vp2   rf_out  0      dc {vdd}  ac 0  portnum 2  z0 50
Cmix  rf_out  0      200f

Xdut  rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
* KLU: at ss_hot the low-gain operating point took over 7 minutes of gmin
* stepping with Sparse 1.3 and 8 s with KLU, and the S-parameters agreed to
* 1e-7. reset drops the option, so it follows every reset.
option klu
sp lin 399 0.1e9 20e9
set wr_singlescale
set wr_vecnames
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2

* low gain
alterparam gain_low_level = 1
reset
option klu
sp lin 399 0.1e9 20e9
wrdata sp_low.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
