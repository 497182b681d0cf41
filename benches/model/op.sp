brolix model, amplifier operating point and gate envelope

* ------------------------------------------------------------------------------
* op.sp  Bias and two-tone envelope of the transconductor
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TRIM@

* ------------------------------------------------------------------------------
* Amplifier, bias currents probed between the blocks
* ------------------------------------------------------------------------------

* supply through a bond wire
Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2

* EMF of one tone at the highest level of the two-tone run
.param emf = {2*sqrt(2*50*1e-3*pwr(10, @PIN@/10))}
Vsrc   src     0      dc 0 ac {emf}
Rsrc   src     rf_in  50
Cmix   rf_out  0      200f

xmatch  rf_in     g         s       0       brolix_match
xgm     g         s         e       rf_out  i_gate  i_base  vdd  0  brolix_gm
xtank   e         s         0       brolix_tank
xbias   bias_g    bias_b    trim2   trim1   trim0   vdd     vdd     0    brolix_bias
xload   rf_out    vdd       0       brolix_load
Vgate   bias_g    i_gate    0
Vbase   bias_b    i_base    0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let op_g      = v(g)
let op_s      = v(s)
let op_e      = v(e)
let op_out    = v(rf_out)
let op_i_gate = v(i_gate)
let op_i_base = v(i_base)
let op_vdd    = v(vdd)
let op_x      = v(xgm.x)
let op_b      = v(xgm.b)
let op_c1     = v(xgm.c1)
let op_vcas   = v(xgm.vcas)
let bias_gate = i(vgate)
let bias_base = i(vbase)
print op_g op_s op_e op_out op_i_gate op_i_base op_vdd op_x op_b op_c1 op_vcas
print bias_gate bias_base

* tone amplitudes at M1 and T1, one tone at a time
ac lin 1 2.40e9 2.40e9
let tone_gs_low = mag(v(g) - v(s))
let tone_be_low = mag(v(xgm.b) - v(e))
let tone_ds_low = mag(v(xgm.x) - v(s))
let tone_sb_low = mag(v(s))
print tone_gs_low tone_be_low tone_ds_low tone_sb_low
ac lin 1 2.48e9 2.48e9
let tone_gs_high = mag(v(g) - v(s))
let tone_be_high = mag(v(xgm.b) - v(e))
let tone_ds_high = mag(v(xgm.x) - v(s))
let tone_sb_high = mag(v(s))
print tone_gs_high tone_be_high tone_ds_high tone_sb_high
.endc

.end
