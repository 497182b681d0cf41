* ------------------------------------------------------------------------------
* brolix_tank_caps.spice  Kit devices of the emitter tank
* ------------------------------------------------------------------------------

.subckt brolix_tank_caps e s vss

* CE resonates with LE near 3.6 GHz, drawn as four units of 50 um
XCE1  e  s  cap_cmim  w=50u  l=50u
XCE2  e  s  cap_cmim  w=50u  l=50u
XCE3  e  s  cap_cmim  w=50u  l=50u
XCE4  e  s  cap_cmim  w=50u  l=50u

.ends brolix_tank_caps
