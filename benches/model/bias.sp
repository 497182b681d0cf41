brolix model, bias generator outputs at the operating point

* ------------------------------------------------------------------------------
* bias.sp  Admittances of the bias generator at 2.44 GHz
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TRIM@

* ------------------------------------------------------------------------------
* Outputs held at the amplifier's operating point
* ------------------------------------------------------------------------------

@SOURCES@

xbias  i_gate  i_base  trim2  trim1  trim0  vdd  vdd  0  brolix_bias

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

@ADMITTANCES@
.endc

.end
