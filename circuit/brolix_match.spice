* ------------------------------------------------------------------------------
* brolix_match.spice  Inductively degenerated input match
* ------------------------------------------------------------------------------

.subckt brolix_match rf_in g s vss

* dc block, 13 ohm at 2.44 GHz, absorbed in the Lg tuning
XCDC  rf_in  n1   cap_cmim   w=58u   l=58u

* Lg tunes the gate loop with Cgs, CGS and the divider, Ls sets Re(Zin) with R_Lg
XLG   n1     g    coil       l=5.5n
XLS   s      vss  coil       l=0.8n

* 160 ohm across Ls damps the source return near 8 GHz, where Ls in series
* with a vss bond wire left mu under 1 at the ff corners. At 2.44 GHz it adds
* about 0.9 ohm in series with the source. 200 ohm left mu at 0.9997 at
* ff_hot with the compact bias block.
XRLS  s      vss  vss  rppd  w=3.25u l=2u  b=0

* wire loads
XWIN  rf_in  vss  cparasitic c=30f
XWN1  n1     vss  cparasitic c=10f

.ends brolix_match
