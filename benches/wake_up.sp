brolix wake-up from power-down

* ------------------------------------------------------------------------------
* wake_up.sp  en rising with the supply up, gain and T1 current
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Supply, en edge and gated tone
* ------------------------------------------------------------------------------

* en rises at 3 us, 2 us after the supply ramp ends
.param t_en = 3u
.param emf  = {2*sqrt(2*50*1e-3*pwr(10, -40/10))}
.param emf2 = {2*sqrt(2*50*1e-3*pwr(10, -25/10))}

Vdd    vsup    0      pwl(0 0 1u {vdd})
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2

* en through the same 1 kohm as the other static pins
Vwake  wake_drv 0     pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
Rwake  wake_drv en_pin 1k

* A -40 dBm tone at 2.44 GHz is gated on for 10 ns at 1.0, 1.5 and 2.0 us
* after en and at 10 us, so that only the windows need an RF time step.
Vgate  gate    0      pwl(0 0
+ {t_en + 1.0u} 0 {t_en + 1.0u + 0.2n} 1 {t_en + 1.01u} 1 {t_en + 1.01u + 0.2n} 0
+ {t_en + 1.5u} 0 {t_en + 1.5u + 0.2n} 1 {t_en + 1.51u} 1 {t_en + 1.51u + 0.2n} 0
+ {t_en + 2.0u} 0 {t_en + 2.0u + 0.2n} 1 {t_en + 2.01u} 1 {t_en + 2.01u + 0.2n} 0
+ {t_en + 10u}  0 {t_en + 10u + 0.2n}  1 {t_en + 10.01u} 1 {t_en + 10.011u} 1 {t_en + 10.0112u} 0)

* Then -25 dBm tones at 2.40 and 2.48 GHz for 25 ns, as in the two-tone
* bench, so that T1's rectified current can be held to the measured need.
Vpair  pair    0      pwl(0 0 {t_en + 10.02u} 0 {t_en + 10.0202u} 1)
Btone  src     0      v = {emf}*sin(2*pi*2.44e9*time)*v(gate)
+                         + {emf2}*(sin(2*pi*2.40e9*time) + sin(2*pi*2.48e9*time))*v(pair)
Rsrc   src     rf_in  50
Cmix   rf_out  0      200f

Xdut   rf_in  rf_out  trim2  trim1  trim0  en_pin  gain_low  vdd  0  brolix

.save v(vdd) v(rf_out) v(xdut.xgm.c1) v(en_pin)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The gain is the tone's peak-to-peak at rf_out over the last 4 ns of each
* window, against the window at 10 us. The T1 current, from the drop on Rc,
* mirrors i_base and is read with the tone off.
.control
set num_threads=1
tran 1n 13.045u 0 20n uic

let ten = 3e-6
meas tran pp_10 pp v(rf_out) from=4.006u  to=4.010u
meas tran pp_15 pp v(rf_out) from=4.506u  to=4.510u
meas tran pp_20 pp v(rf_out) from=5.006u  to=5.010u
meas tran pp_fi pp v(rf_out) from=13.006u to=13.010u
let gain_10 = 20*log10(pp_10/pp_fi)
let gain_15 = 20*log10(pp_15/pp_fi)
let gain_20 = 20*log10(pp_20/pp_fi)
print gain_10 gain_15 gain_20

* gain settled from the first window after which all are within 1 dB
let t_gain = 1.0
if abs(gain_10) > 1
  let t_gain = 1.5
end
if abs(gain_15) > 1
  let t_gain = 2.0
end
if abs(gain_20) > 1
  let t_gain = 10
end

* T1 current settled within 5% of its value at 10 us, tone windows left out.
* Each window is masked for 5 ns after the tone, because at ff_cold 5% of
* T1's current is about 1 mV on Rc and the load's ring-down reads above it.
let ic       = (v(vdd) - v(xdut.xgm.c1))/650
meas tran ic_final avg ic from=12.9u to=12.99u
let tone_on  = (time gt 3.9999u)*(time lt 4.0155u) + (time gt 4.4999u)*(time lt 4.5155u) + (time gt 4.9999u)*(time lt 5.0155u) + (time gt 12.9999u)
let outside  = (abs(ic - ic_final) gt 0.05*ic_final)*(1 - tone_on)
let t_out    = vecmax(time*outside)
let t_ic     = (t_out - ten)*1e6
let ic_ua    = ic_final*1e6
let wake_us  = t_ic
if t_gain > t_ic
  let wake_us = t_gain
end
print t_gain t_ic ic_ua wake_us

* T1 current under the two tones over their last 12.5 ns
meas tran vdd_two avg v(vdd)          from=13.0325u to=13.045u
meas tran vc1_two avg v(xdut.xgm.c1)  from=13.0325u to=13.045u
let t1_ic_ua = (vdd_two - vc1_two)/650*1e6
print t1_ic_ua
echo "t1_ic_ua = $&t1_ic_ua" > t1_current.txt

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
let t1_ua = ic*1e6
wrdata wake.txt t1_ua v(rf_out)
.endc

.end
