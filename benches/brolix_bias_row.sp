brolix bias output currents at trim code 100

* ------------------------------------------------------------------------------
* brolix_bias_row.sp  Bias block currents into replica loads
* ------------------------------------------------------------------------------

.include ../circuit/brolix_bias.spice

* ------------------------------------------------------------------------------
* Supply, trim pins and loads
* ------------------------------------------------------------------------------

Vdd     vdd     0       pwl(0 0 1u {vdd})

* code 100 and enabled, held
Rtrim2  vdd     trim2   1k
Rtrim1  0       trim1   1k
Rtrim0  0       trim0   1k
Ren     vdd     en      1k

* stand-ins for the transconductor's diode replicas
Vgate   i_gate  0       0.75
Vbase   i_base  0       0.85

Xdut  i_gate  i_base  trim2  trim1  trim0  en  vdd  0  brolix_bias

.save i(vgate) i(vbase)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 4n 4u 0 4n uic
let last      = length(time) - 1
let gate_ua   = vgate#branch[last] * 1e6
let base_ua   = vbase#branch[last] * 1e6
echo "i_gate_ua = $&gate_ua"
echo "i_base_ua = $&base_ua"
.endc

.end
