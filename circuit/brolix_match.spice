* ------------------------------------------------------------------------------
* brolix_match.spice  Inductively degenerated input match
* ------------------------------------------------------------------------------

.subckt brolix_match rf_in g s vss

* dc block, 13 ohm at 2.44 GHz, absorbed in the Lg tuning
XCDC  rf_in  n1   cap_cmim   w=58u   l=58u

* Lg tunes the gate loop with Cgs, CGS and the divider, Ls sets Re(Zin) with R_Lg
XLG   n1     g    coil       l=5.5n
XLS   s      vss  coil       l=0.8n

* wire loads
XWIN  rf_in  vss  cparasitic c=30f
XWN1  n1     vss  cparasitic c=10f

.ends brolix_match
