* ------------------------------------------------------------------------------
* brolix_match_caps.spice  Kit devices of the input match
* ------------------------------------------------------------------------------

.subckt brolix_match_caps rf_in n1 s vss

* dc block, 13 ohm at 2.44 GHz, absorbed in the Lg tuning; four units of 29 um
XCDC1  rf_in  n1   cap_cmim  w=29u  l=29u
XCDC2  rf_in  n1   cap_cmim  w=29u  l=29u
XCDC3  rf_in  n1   cap_cmim  w=29u  l=29u
XCDC4  rf_in  n1   cap_cmim  w=29u  l=29u

* 160 ohm across Ls damps the source return near 8 GHz, where Ls in series
* with a vss bond wire left mu under 1 at the ff corners. At 2.44 GHz it adds
* about 0.9 ohm in series with the source. 200 ohm left mu at 0.9997 at
* ff_hot with the compact bias block.
XRLS   s      vss  vss  rppd  w=3.25u l=2u  b=0

.ends brolix_match_caps
