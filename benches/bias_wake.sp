brolix bias power-down current and wake-up

* ------------------------------------------------------------------------------
* bias_wake.sp  Bias block power-down current and wake-up time
* ------------------------------------------------------------------------------

.include ../circuit/brolix_bias.spice
.include ../benches/trim.spice

* ------------------------------------------------------------------------------
* Supply, enable and loads
* ------------------------------------------------------------------------------

* en rises at 8 us
Vdd     vdd     0       pwl(0 0 1u {vdd})
Ven     en_drv  0       pwl(0 0 8u 0 8.001u {vdd})
Ren     en_drv  en      1k

Vgate   i_gate  0       0.75
Vbase   i_base  base    0
XQR     base    base    0     0    npn13G2 Nx=2

Xdut  i_gate  i_base  trim2  trim1  trim0  en  vdd  0  brolix_bias

.save i(vdd) i(vbase)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* The power-down current is averaged over the 2 us before en rises, once the
* ramp's charging currents have died away. The base current is taken as final
* 14 us after en rises.

* The extracted block stopped on 'timestep too small' at ss_cold after some
* microseconds with en low, where every npn13G2 idles at zero current in the
* cold, so this deck relaxes reltol to 1e-3.

.control
set num_threads=1
option reltol=1e-3 abstol=1e-13
tran 5n 22u 0 10n uic

meas tran pd_avg avg i(vdd) from=6u to=7.99u
let pd_ua = -pd_avg * 1e6
echo "pd_ua = $&pd_ua"

let edge     = 8e-6
let last     = length(time) - 1
let base     = vbase#branch
let base_end = base[last]
let outside  = abs(base - base_end) gt 0.05 * base_end
let t_out    = vecmax(time * outside)
let wake_us  = (t_out - edge) * 1e6
let base_ua  = base_end * 1e6
echo "wake_us = $&wake_us"
echo "wake_base_ua = $&base_ua"
.endc

.end
