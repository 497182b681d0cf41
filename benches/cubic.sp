brolix M1 cubic and emitter tank load at the operating point

* ------------------------------------------------------------------------------
* cubic.sp  M1 third-order coefficient and tank gm*|Z| at each corner
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Amplifier at rest
* ------------------------------------------------------------------------------

Vdd   vdd     0      {vdd}
Vsrc  src     0      0
Rsrc  src     rf_in  50
Cmix  rf_out  0      200f

Xdut  rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  0  brolix
* thermal voltage at the corner temperature
Bphit  phit  0  v = 8.617333e-5*(temper + 273.15)

* ------------------------------------------------------------------------------
* Probes beside the amplifier
* ------------------------------------------------------------------------------

* a copy of M1 at its drawn size, set to the operating point read from the op
Vgp   gp  0   0.8
Vdp   dp  0   0.45
XMP   dp  gp  0  0  sg13_lv_nmos w=80u l=0.13u ng=16

* a copy of the emitter tank, driven by 1 A
Itk   0   tk  dc 0 ac 1
Xtk   tk  0   0  brolix_tank

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The cubic is taken from a DC sweep of the copy at the amplifier's vds, over
* 40 mV either side of its vgs.
.control
set num_threads=1
* KLU: with the compact bias block Sparse 1.3 needed gmin stepping at every
* sweep point at ss_cold (505 s), KLU 15 s with the same figures.
option klu
op
let vgs0 = v(xdut.g) - v(xdut.s)
let vds0 = v(xdut.xgm.x) - v(xdut.s)
let ic0  = (v(vdd) - v(xdut.xgm.c1))/650
let t1_gm = ic0/(1.018*v(phit))
set vgs = "$&vgs0"
set vds = "$&vds0"
set gmt = "$&t1_gm"
print vgs0 vds0 ic0 t1_gm

alter vdp dc = $vds
dc vgp 0.5 1.1 0.002
let id  = -i(vdp)
let gm  = deriv(id)
let g3  = deriv(deriv(gm))/6
meas dc m1_id find id at=$vgs
meas dc m1_gm find gm at=$vgs
meas dc m1_g3 find g3 at=$vgs
let m1_id_ma    = m1_id*1e3
let m1_g3_ma_v3 = m1_g3*1e3
print m1_id_ma m1_g3_ma_v3

ac lin 1 80e6 80e6
let z80m = mag(v(tk))
set z1 = "$&z80m"
ac lin 1 2.44e9 2.44e9
let z2g4 = mag(v(tk))
set z2 = "$&z2g4"
ac lin 1 4.88e9 4.88e9
let z4g9 = mag(v(tk))
set z3 = "$&z4g9"
let tank_z_max = $z1
if $z2 > tank_z_max
  let tank_z_max = $z2
end
if $z3 > tank_z_max
  let tank_z_max = $z3
end
let tank_gmz_max = $gmt*tank_z_max
print tank_z_max tank_gmz_max
.endc

.end
