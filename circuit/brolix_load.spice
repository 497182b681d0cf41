* ------------------------------------------------------------------------------
* brolix_load.spice  Tuned load at the mixer node
* ------------------------------------------------------------------------------

.subckt brolix_load out vdd vss

* Lout with Q = 10 gives 184 ohm, Rl (1.1 kohm) brings it to about 158 ohm.
* Rl trades some gain for a smaller two-tone swing at out, which limits the
* IIP3 of the cancelled core.
XLOUT  vdd  out  coil       l=1.2n
XRL    vdd  out  vss  rppd  w=1u  l=4u  b=0

* centred between the wcs and bcs cap_cmim corners on the extracted core
XCT    vdd  out  cap_cmim   w=44.5u  l=44.5u

* Supply decoupling, about 34 pF. The 5 ohm rsil in series damps the
* resonance with a 1 nH bond wire near 0.86 GHz, which otherwise fed the
* output current back to the input through the supply.
XCDEC  vdd  vdec  cap_cmim   w=150u   l=150u
XRDEC  vdec vss  vss  rsil  w=4.6u  l=2u  b=0

* wire load
XWOUT  out  vss  cparasitic c=30f

.ends brolix_load
