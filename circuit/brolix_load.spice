* ------------------------------------------------------------------------------
* brolix_load.spice  Tuned load at the mixer node
* ------------------------------------------------------------------------------

.subckt brolix_load out vdd vss

* Lout with Q = 10 gives 184 ohm, Rl brings the load to about 120 ohm for
* 15 dB of gain at tt, so the two-tone swing at out stays clear of the cascode.
XLOUT  vdd  out  coil       l=1.2n
XCT    vdd  out  cap_cmim   w=46u    l=46u
XRL    vdd  out  vss  rppd  w=2u  l=2.7u  b=0

* supply decoupling
XCDEC  vdd  vss  cap_cmim   w=70u   l=70u

* wire load
XWOUT  out  vss  cparasitic c=30f

.ends brolix_load
