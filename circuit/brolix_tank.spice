* ------------------------------------------------------------------------------
* brolix_tank.spice  Emitter tank of the bipolar branch
* ------------------------------------------------------------------------------

.subckt brolix_tank e s vss

* Resonance near 3.6 GHz, between the carrier and its second harmonic, so the
* tank stays far below 1/gm of T1 at 80 MHz, 2.44 GHz and 4.88 GHz.
XLE  e  s    coil       l=0.13n
XCE  e  s    cap_cmim   w=100u  l=100u

* wire load
XWE  e  vss  cparasitic c=10f

.ends brolix_tank
