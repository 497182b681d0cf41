brolix model, thermal impedance of T1

* ------------------------------------------------------------------------------
* thermal.sp  Temperature rise of T1 and its thermal pole
* ------------------------------------------------------------------------------

.include @HEADER@
.include @CELLS@

* ------------------------------------------------------------------------------
* Transconductor at its operating point, heat injected into T1
* ------------------------------------------------------------------------------

@SOURCES@

Iheat   0  rise  dc 0 ac 1
xblock  g  s  e  out  i_gate  i_base  gain_low  vdd  0  x  b  c1  vcas_a  vcas_b  vcas_s  rise  brolix_gm_open

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* 1 W of AC heat at the beat frequency, where the pole matters
.control
set num_threads=1
op
let op_rise = v(rise)
print op_rise
ac lin 1 @BEAT@ @BEAT@
let heat_re = real(v(rise))
let heat_im = imag(v(rise))
print heat_re heat_im
.endc

.end
