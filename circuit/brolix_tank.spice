* ------------------------------------------------------------------------------
* brolix_tank.spice  Emitter tank of the bipolar branch
* ------------------------------------------------------------------------------

.include brolix_tank_caps.spice

.subckt brolix_tank e s vss

* Resonance near 3.6 GHz, between the carrier and its second harmonic, so the
* tank stays far below 1/gm of T1 at 80 MHz, 2.44 GHz and 4.88 GHz.
XLE    e  s  coil  l=0.13n
XCAPS  e  s  vss   brolix_tank_caps

.ends brolix_tank
