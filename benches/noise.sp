brolix noise figure

* ------------------------------------------------------------------------------
* noise.sp  Noise figure against 290 K across 2.40 to 2.48 GHz
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

* The source resistor is noiseless, so the input-referred density is all the
* amplifier's and NF = 1 + vn^2/(4 k 290 K 50 ohm) at any corner temperature.
* supply through a bond wire
Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vsrc  src     0      dc 0 ac 1
Rsrc  src     rf_in  50  noisy=0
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
noise v(rf_out) vsrc lin 17 2.40e9 2.48e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

* low gain, whose spectrum is the third plot
alterparam gain_low_level = 1
reset
option rshunt=1e10
noise v(rf_out) vsrc lin 17 2.40e9 2.48e9
setplot noise3
wrdata noise_low.txt inoise_spectrum
.endc

.end
