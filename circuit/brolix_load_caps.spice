* ------------------------------------------------------------------------------
* brolix_load_caps.spice  Kit devices of the tuned load
* ------------------------------------------------------------------------------

.subckt brolix_load_caps out vdd vss

* Lout with Q = 10 gives 184 ohm, Rl (1.1 kohm) brings it to about 158 ohm.
* Rl trades some gain for a smaller two-tone swing at out, which limits the
* IIP3 of the cancelled core.
XRL     vdd   out   vss  rppd  w=1u  l=4u  b=0

* centred between the wcs and bcs cap_cmim corners on the extracted core
XCT     vdd   out   cap_cmim   w=44.5u  l=44.5u

* Supply decoupling, about 34 pF in nine units of 50 um. The 5 ohm rsil in
* series damps the resonance with a 1 nH bond wire near 0.86 GHz, which
* otherwise fed the output current back to the input through the supply.
XCDEC1  vdd   vdec  cap_cmim   w=50u    l=50u
XCDEC2  vdd   vdec  cap_cmim   w=50u    l=50u
XCDEC3  vdd   vdec  cap_cmim   w=50u    l=50u
XCDEC4  vdd   vdec  cap_cmim   w=50u    l=50u
XCDEC5  vdd   vdec  cap_cmim   w=50u    l=50u
XCDEC6  vdd   vdec  cap_cmim   w=50u    l=50u
XCDEC7  vdd   vdec  cap_cmim   w=50u    l=50u
XCDEC8  vdd   vdec  cap_cmim   w=50u    l=50u
XCDEC9  vdd   vdec  cap_cmim   w=50u    l=50u
XRDEC   vdec  vss   vss  rsil  w=4.6u  l=2u  b=0

.ends brolix_load_caps
