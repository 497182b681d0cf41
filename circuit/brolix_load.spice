* ------------------------------------------------------------------------------
* brolix_load.spice  Tuned load at the mixer node
* ------------------------------------------------------------------------------

.subckt brolix_load out vdd vss

* tank, about 158 ohm in parallel at 2.44 GHz
* Lout is large so that cap_cmim is under 80% of the tank capacitance and the
* loaded Q is near 5.7. The +-10% cap_cmim corner then moves the peak by
* about 4%, and the band edge opposite the peak stays within 2 dB of it at the
* ss corners with either capacitor corner.
XLOUT  vdd  out  coil       l=1.8n
XRL    vdd  out  vss  rppd  w=1u  l=3.04u  b=0

* centred between the wcs and bcs cap_cmim corners on the extracted core
XCT    vdd  ct   cap_cmim   w=34.8u  l=34.8u

* Part of the tank loss sits in series with Ct. 2 ohm is about 620 ohm in
* parallel at 2.44 GHz, but it damps the output near 8 GHz, where mu over
* the package range fell to 0.990 on the extracted core with the whole loss
* in Rl. Keep the wiring of this branch short, because each 0.5 ohm more
* costs about 0.5 dB.
XRCT   ct   out  vss  rsil  w=10u  l=1.6u  b=0

* Supply decoupling, about 34 pF. The 5 ohm rsil in series damps the
* resonance with a 1 nH bond wire near 0.86 GHz, which otherwise fed the
* output current back to the input through the supply.
XCDEC  vdd  vdec  cap_cmim   w=150u   l=150u
XRDEC  vdec vss  vss  rsil  w=4.6u  l=2u  b=0

* wire load
XWOUT  out  vss  cparasitic c=30f

.ends brolix_load
