brolix model, transconductor at its pinned operating point

* ------------------------------------------------------------------------------
* block.sp  DC sweeps of M1 and T1, admittances at 2.44 GHz
* ------------------------------------------------------------------------------

.include @HEADER@
.include @CELLS@

* ------------------------------------------------------------------------------
* Every net of the transconductor held at the amplifier's operating point
* ------------------------------------------------------------------------------

@SOURCES@

xblock  g  s  e  out  i_gate  i_base  gain_low  vdd  0  x  b  c1  vcas_a  vcas_b  vcas_s  @THERMAL@ @BLOCK@

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* M1's drain current is what enters x and out, since M2 sees fixed voltages.
* T1's collector current likewise is what enters c1 and vdd.

* At ss_hot the first point of each offset sweep failed at T1's internal
* collector with the default iteration counts, and the sweep was dropped.
.option itl1=1000 itl6=1000 gminsteps=100 srcsteps=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

@SWEEPS@

@ADMITTANCES@
.endc

.end
