brolix bias core start-up from the zero state

* ------------------------------------------------------------------------------
* startup.sp  Bias core start-up on fast and slow supply ramps
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Supply, ports and loads
* ------------------------------------------------------------------------------

* ramp time in us
.param ramp = 1

Vdd   vdd     0       pwl(0 0 {ramp * 1u} {vdd})
Vsrc  src     0       0
Rsrc  rf_in   src     50
Cmix  rf_out  0       200f

Xdut  rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
.save v(vdd) v(xdut.xbias.core_source) v(xdut.xbias.bias_p) v(xdut.xbias.start_drain)

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------

* Currents are node voltages over the typical values of the two rppd
* resistors (XRCORE 4350 ohm, XRSTART 10300 ohm), so core_ua reads about 9%
* high at wcs and 9% low at bcs.

* On the fast ramp the core can already be inside its 5% band when the supply
* passes 90%, because at tt its current moves under 5% over the last 10% of
* supply. settle_us is then printed as 0, and the signed value is in the log
* line above it.

.control
set num_threads=1

foreach ramp_us 1 20
  alterparam ramp = $ramp_us
  reset
  let tstop = (2 * $ramp_us + 10) * 1e-6
  let tstep = tstop / 1200
  tran $&tstep $&tstop 0 $&tstep uic

  let last     = length(time) - 1
  let core     = v(xdut.xbias.core_source) / 4350
  let leg      = (v(xdut.xbias.bias_p) - v(xdut.xbias.start_drain)) / 10300
  let core_end = core[last]
  let leg_end  = abs(leg[last])
  let supply   = v(vdd)
  let t90      = vecmin(time + (supply lt 0.9 * supply[last]))
  let outside  = abs(core - core_end) gt 0.05 * core_end
  let t_out    = vecmax(time * outside)
  let settle   = (t_out - t90) * 1e6
  let clamped  = (settle + abs(settle)) / 2
  let core_ua  = core_end * 1e6
  let leg_ua   = leg_end * 1e6
  echo "ramp $ramp_us us: leg $&leg_ua uA, settled $&settle us after 90% supply"

  * figures only once the leg is off
  if leg_end < 0.01 * core_end
    if $ramp_us = 1
      echo "settle_us = $&clamped"
    else
      echo "slow_settle_us = $&settle"
    end
    echo "core_ua = $&core_ua"
  else
    echo "ramp $ramp_us us: leg not under 1% of core current, no figures"
  end
end
.endc

.end
