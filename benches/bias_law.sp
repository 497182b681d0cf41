brolix base current law at one process, supply and temperature

* ------------------------------------------------------------------------------
* bias_law.sp  Base current into a two-emitter diode, DC
* ------------------------------------------------------------------------------

.include ../circuit/brolix_bias.spice
.include ../benches/trim.spice

* ------------------------------------------------------------------------------
* Supply and loads
* ------------------------------------------------------------------------------

Vdd     vdd     0       pwl(0 0 1u {vdd})

* gate replica stand-in, base replica as the transconductor's QR
Vgate   i_gate  0       0.75
Vbase   i_base  base    0
XQR     base    base    0     0    npn13G2 Nx=2

* enabled, held
Ren     vdd     en      1k

Xdut  i_gate  i_base  trim2  trim1  trim0  en  vdd  0  brolix_bias

.save i(vbase) v(i_base) v(xdut.law_p) v(xdut.ptat_p) v(xdut.no) v(xdut.ga) v(xdut.gb)
+ v(xdut.tl) v(xdut.na) v(xdut.ne) v(xdut.nd) v(vdd)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* The bipolar core is self-biased, so the operating point is taken at the end
* of a supply ramp rather than from .op, which can land on the zero state.

.control
set num_threads=1
tran 10n 20u 0 10n uic
let last     = length(time) - 1
let base_ua  = vbase#branch[last] * 1e6
let law_v    = v(xdut.law_p)[last]
let ptat_v   = v(xdut.ptat_p)[last]
let gap_mv   = (v(xdut.ga)[last] - v(xdut.gb)[last]) * 1e3
echo "i_base_ua = $&base_ua"
echo "pair_input_mv = $&gap_mv"
echo "law_p_v = $&law_v"
* Device probes need the schematic, so they run only when a design script
* sets law_nodes.
if $?law_nodes
  let mirror_gain = @n.xdut.xmo2.nsg13_lv_nmos[ids] / @n.xdut.xmo1.nsg13_lv_nmos[ids]
  let pair_x      = ln(@n.xdut.xmb.nsg13_lv_pmos[ids] / @n.xdut.xma.nsg13_lv_pmos[ids])
  echo "mirror_gain = $&mirror_gain"
  echo "pair_x = $&pair_x"
  print v(xdut.ptat_p)[last] v(xdut.na)[last] v(xdut.ne)[last] v(xdut.nd)[last] v(xdut.ga)[last]
  print v(xdut.gb)[last] v(xdut.tl)[last] v(xdut.no)[last] v(xdut.law_p)[last] v(i_base)[last]
end
.endc

.end
