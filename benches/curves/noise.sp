brolix noise figure from 2.0 to 2.9 GHz

* ------------------------------------------------------------------------------
* noise.sp  Noise figure curve against 290 K, 2.0 to 2.9 GHz
* ------------------------------------------------------------------------------

.include ../../circuit/brolix.spice
.include ../../benches/trim.spice
.include ../../benches/modes.spice

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

* The source resistor is noiseless, so the input-referred density is the
* amplifier's alone and NF = 1 + vn^2/(4 k 290 K 50 ohm) at any temperature.
* supply through a bond wire
Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vsrc   src     0      dc 0 ac 1
Rsrc   src     rf_in  50  noisy=0
Cmix   rf_out  0      200f

Xdut   rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

* 20 MHz steps, so point 22 is 2.44 GHz
.control
set num_threads=1
noise v(rf_out) vsrc lin 46 2.0e9 2.9e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_2g44_db = nf[22]
print nf_2g44_db
.endc

.end
