brolix base law core start-up from the zero state

* ------------------------------------------------------------------------------
* startup_law.sp  Bipolar PTAT core start-up on two supply ramps
* ------------------------------------------------------------------------------

.include ../circuit/brolix_bias.spice
.include ../benches/trim.spice

* ------------------------------------------------------------------------------
* Supply and loads
* ------------------------------------------------------------------------------

* ramp time in us
.param ramp = 1

Vdd     vdd     0       pwl(0 0 {ramp * 1u} {vdd})
Vgate   i_gate  0       0.75
Vbase   i_base  base    0
XQR     base    base    0     0    npn13G2 Nx=2

* enabled, held
Ren     vdd     en      1k

Xdut  i_gate  i_base  trim2  trim1  trim0  en  vdd  0  brolix_bias

.save v(vdd) v(xdut.ne) i(vbase)

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------

* The core current is the XR1 voltage over its typical value (9.18 kohm), so
* law_core_ua reads about 10% high at wcs and 10% low at bcs. The settling
* time is that of i_base, the last node of the chain.

.control
set num_threads=1

foreach ramp_us 1 20
  alterparam ramp = $ramp_us
  reset
  let tstop = (2 * $ramp_us + 20) * 1e-6
  let tstep = tstop / 1500
  tran $&tstep $&tstop 0 $&tstep uic

  let last     = length(time) - 1
  let core     = v(xdut.ne) / 9180
  let base     = vbase#branch
  let base_end = base[last]
  let supply   = v(vdd)
  let t90      = vecmin(time + (supply lt 0.9 * supply[last]))
  let outside  = abs(base - base_end) gt 0.05 * base_end
  let t_out    = vecmax(time * outside)
  let settle   = (t_out - t90) * 1e6
  let core_ua  = core[last] * 1e6
  let base_ua  = base_end * 1e6
  echo "ramp $ramp_us us: i_base $&base_ua uA, settled $&settle us after 90% supply"
  if $ramp_us = 1
    echo "law_settle_us = $&settle"
    echo "law_core_ua = $&core_ua"
    echo "law_base_ua = $&base_ua"
  else
    echo "law_slow_settle_us = $&settle"
    echo "law_slow_core_ua = $&core_ua"
  end
end
.endc

.end
