brolix supply current with en low

* ------------------------------------------------------------------------------
* power_down.sp  Supply current and gated branches in power-down
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Supply ramp with en held low
* ------------------------------------------------------------------------------

Vdd    vsup    0      pwl(0 0 1u {vdd})
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Vsrc   src     0      0
Rsrc   src     rf_in  50
Cmix   rf_out  0      200f

Xdut   rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix

.save v(vdd) i(vdd) v(xdut.xbias.core_source) v(xdut.xbias.core_return)
+ v(xdut.xbias.bias_p) v(xdut.xbias.start_drain) v(xdut.xbias.ptat_p)
+ v(xdut.xbias.ptat_kick) v(xdut.xbias.law_kick) v(xdut.xbias.na)
+ v(xdut.i_gate) v(xdut.i_base) v(xdut.xgm.x)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The current is read from a transient, 7 to 10 us after the ramp, because
* an operating point can settle the off cores in a state that a ramp does
* not reach. Branch currents come from the drops on their resistors.
.control
set num_threads=1
alterparam en_level = 0
reset
tran 10n 11u 0 20n uic
let core_drop = v(xdut.xbias.core_source) - v(xdut.xbias.core_return)
let leg_drop  = v(xdut.xbias.bias_p) - v(xdut.xbias.start_drain)
let kick_drop = v(xdut.xbias.ptat_p) - v(xdut.xbias.ptat_kick)
let law_drop  = v(xdut.xbias.law_kick) - v(xdut.xbias.na)
meas tran supply_a  avg i(vdd)          from=8u to=11u
meas tran core_v    avg core_drop       from=8u to=11u
meas tran leg_v     avg leg_drop        from=8u to=11u
meas tran kick_v    avg kick_drop       from=8u to=11u
meas tran law_v     avg law_drop        from=8u to=11u
meas tran gate_v    avg v(xdut.i_gate)  from=8u to=11u
meas tran base_v    avg v(xdut.i_base)  from=8u to=11u
let pd_ua          = -supply_a*1e6
let core_leak_ua   = core_v/4350*1e6
let start_leg_ua   = leg_v/10300*1e6
let ptat_kick_ua   = kick_v/10000*1e6
let law_kick_ua    = law_v/10000*1e6
let i_gate_pd_mv   = gate_v*1e3
let i_base_pd_mv   = base_v*1e3
print pd_ua core_leak_ua start_leg_ua ptat_kick_ua law_kick_ua i_gate_pd_mv i_base_pd_mv
.endc

.end
