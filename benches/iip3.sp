brolix two-tone IIP3

* ------------------------------------------------------------------------------
* iip3.sp  Two tones at 2.40 and 2.48 GHz, -25 dBm each
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Source, supply and mixer load
* ------------------------------------------------------------------------------

* EMF amplitude for the available power pin of each tone into 50 ohm
.param pin = -25
.param emf = {2*sqrt(2*50*1e-3*pwr(10, pin/10))}

* supply through a bond wire
Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vlow   src     mid    dc 0 sin(0 {emf} 2.40e9)
Vhigh  mid     0      dc 0 sin(0 {emf} 2.48e9)
Rsrc   src     rf_in  50
Cmix   rf_out  0      200f

Xdut   rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
.save v(rf_out) v(vdd) v(xdut.xgm.c1) v(xdut.xgm.b) v(xdut.e) v(xdut.xmatch.xls.n)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Fourier at 80 MHz over the last 12.5 ns: tones are harmonics 30 and 31, IM3
* products 29 and 32. The post script voids the run on a missing harmonic.
* One level: the -31 dBm level of the slope is run with the bipolar branch off
* (iip3_off), and the chosen state's slope is in the level sweep (make curves).
.control
set num_threads=1
* Sparse 1.3, not KLU: with the redrawn bias block KLU's operating point
* failed at ss_hot with a singular matrix at law_low, and Sparse converged
* in 194 s to 6.37 dBm.
set nfreqs=40
set fourgridsize=1024
* A 2 ps step: at tt the -25 dBm IIP3 moved 0.001 dB against 1 ps, in half
* the time.
tran 2p 25n 12n
fourier 80e6 v(rf_out) > fourier.txt

* T1 collector current from the drop on Rc (650 ohm nominal), M1 branch
* current from the series loss of Ls (1.2265 ohm), both estimates
meas tran vdd_mean  avg v(vdd)                  from=12.5n to=25n
meas tran vc1_mean  avg v(xdut.xgm.c1)          from=12.5n to=25n
let vcb = v(xdut.xgm.c1) - v(xdut.xgm.b)
meas tran vcb_min   min vcb                     from=12.5n to=25n
let vce = v(xdut.xgm.c1) - v(xdut.e)
meas tran vce_max   max vce                     from=12.5n to=25n
meas tran vls_mean  avg v(xdut.xmatch.xls.n)    from=12.5n to=25n
meas tran vls_max   max v(xdut.xmatch.xls.n)    from=12.5n to=25n
meas tran vls_min   min v(xdut.xmatch.xls.n)    from=12.5n to=25n
let t1_ic_ua      = (vdd_mean - vc1_mean)/650*1e6
let t1_vcb_min_v  = vcb_min
let t1_vce_max_v  = vce_max
let ls_current_ma = vls_mean/1.2265*1e3
let ls_swing_pct  = 100*(vls_max - vls_min)/2/vls_mean
print t1_ic_ua t1_vcb_min_v t1_vce_max_v ls_current_ma ls_swing_pct
echo "t1_ic_ua = $&t1_ic_ua" > t1_current.txt
.endc

.end
