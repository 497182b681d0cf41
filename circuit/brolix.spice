* ------------------------------------------------------------------------------
* brolix.spice  Brolix 2.4 GHz MBDS low-noise amplifier, top cell
* ------------------------------------------------------------------------------

.include coil.spice
.include brolix_gm.spice
.include brolix_bias.spice
.include brolix_tank.spice
.include brolix_match.spice
.include brolix_load.spice

.subckt brolix rf_in rf_out trim2 trim1 trim0 en gain_low vdd vss

xmatch  rf_in   g       s      vss     brolix_match
xgm     g       s       e      rf_out  i_gate  i_base  gain_low  vdd  vss  brolix_gm
xtank   e       s       vss    brolix_tank
xbias   i_gate  i_base  trim2  trim1   trim0   en      vdd     vss  brolix_bias
xload   rf_out  vdd     vss    brolix_load

.ends brolix
