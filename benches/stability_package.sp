brolix stability over the package bond wires

* ------------------------------------------------------------------------------
* stability_package.sp  Worst mu over supply and ground bond range
* ------------------------------------------------------------------------------

.include ../circuit/brolix.spice
.include ../benches/trim.spice
.include ../benches/modes.spice

* ------------------------------------------------------------------------------
* Package, ports and mixer load
* ------------------------------------------------------------------------------

* Node 0 is the board ground and vss the chip side of the ground bond. The
* ports, the mixer load, the supply and the trim drivers return to the board.
* The control loop sets both inductances. The bond resistances stay at 0.2 and
* 0.03 ohm, so the operating point is the same at every grid point.
Vdd    vsup    0      {vdd}
Lbond  vsup    vbond  1n
Rbond  vbond   vdd    0.2
Lgnd   vss     vgnd   0
Rgnd   vgnd    0      0.03
Vp1   rf_in   0      dc 0      ac 1  portnum 1  z0 50
Vp2   rf_out  0      dc {vdd}  ac 0  portnum 2  z0 50
Cmix  rf_out  0      200f

Xdut  rf_in  rf_out  trim2  trim1  trim0  en  gain_low  vdd  vss  brolix
* ------------------------------------------------------------------------------
* Sweep over the package grid
* ------------------------------------------------------------------------------

* One file for each point, sp_SUPPLY_GROUND.txt with both bonds in nH. A
* resistance that followed the bond length moved the operating point, and at
* ss_hot re-solving it for the 2 nH bond took 25 minutes.
.control
set num_threads=1
* KLU, as in the stability bench; reset drops it, so it follows the reset.
* The 10 Gohm node shunts let KLU's operating point past a singular matrix
* at T1's internal base, which with the 1.8 nH load failed at ff_hot and
* ss_hot and needed the transient fallback at tt. mu stays within 1e-4 of
* Sparse 1.3's at tt and ss_hot.
option klu
option rshunt=1e10
set wr_singlescale
set wr_vecnames
foreach level 0 1
  set mode = high
  if $level = 1
    set mode = low
    alterparam gain_low_level = 1
    reset
    option klu
    option rshunt=1e10
  end
  foreach supply 0.5 1 2
    foreach ground 0 0.15 0.3
      let supply_henry  = $supply * 1e-9
      let ground_henry  = $ground * 1e-9
      alter lbond = supply_henry
      alter lgnd  = ground_henry
      sp lin 399 0.1e9 20e9
      wrdata sp_{$mode}_{$supply}_{$ground}.txt S_1_1 S_2_1 S_1_2 S_2_2
    end
  end
end
.endc

.end
