* ------------------------------------------------------------------------------
* brolix_load.spice  Tuned load at the mixer node
* ------------------------------------------------------------------------------

.include brolix_load_caps.spice

.subckt brolix_load out vdd vss

* Lout with Q = 10 tunes out with CT; Rl, CT and the decoupling are in the leaf
XLOUT  vdd  out  coil  l=1.2n
XCAPS  out  vdd  vss   brolix_load_caps

.ends brolix_load
