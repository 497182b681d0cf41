brolix_gm transconductance at 2.44 GHz

* ------------------------------------------------------------------------------
* brolix_gm_row.sp  Transconductor gm from g to out at fixed bias
* ------------------------------------------------------------------------------

.include ../circuit/brolix_gm.spice

* ------------------------------------------------------------------------------
* Supply, bias and drive
* ------------------------------------------------------------------------------

Vdd    vdd     0       {vdd}
* bias currents near those of the bias block at tt and code 100
Igate  vdd     i_gate  150u
Ibase  vdd     i_base  75u

* the gate keeps the DC that RG gives it
Vsrc   src     0       dc 0 ac 1
Cdc    src     g       100p

* out held at the supply through a probe, emitter tank shorted to s
Vout   vdd     out     0
Ve     e       0       0

Xdut   g  0  e  out  i_gate  i_base  0  vdd  0  brolix_gm

* The ideal bias sources let the operating point settle with both diodes off
* at ss_cold, so the diode nodes are seeded.
.nodeset v(i_gate)=0.75 v(i_base)=0.85

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let gm_ms = mag(i(vout) / v(g)) * 1e3
print gm_ms
.endc

.end
