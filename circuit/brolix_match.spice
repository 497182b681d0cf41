* ------------------------------------------------------------------------------
* brolix_match.spice  Inductively degenerated input match
* ------------------------------------------------------------------------------

.include brolix_match_caps.spice

.subckt brolix_match rf_in g s vss

* Lg tunes the gate loop with Cgs, CGS and the divider, Ls sets Re(Zin) with R_Lg
XLG    n1     g    coil  l=5.5n
XLS    s      vss  coil  l=0.8n

* dc block and the damping resistor across Ls
XCAPS  rf_in  n1   s     vss    brolix_match_caps

.ends brolix_match
