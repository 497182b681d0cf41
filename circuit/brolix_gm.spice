* ------------------------------------------------------------------------------
* brolix_gm.spice  MBDS transconductor with nMOS cascode
* ------------------------------------------------------------------------------

.subckt brolix_gm g s e out i_gate i_base vdd vss

* ------------------------------------------------------------------------------
* MOS branch
* ------------------------------------------------------------------------------

* 5 um fingers, inversion strong enough at 6 mA to keep a negative cubic at ss_cold
XM1    x       g       s     vss  sg13_lv_nmos w=60u   l=0.13u ng=12
XM2    out     vcas    x     vss  sg13_lv_nmos w=60u   l=0.13u ng=12

* cascode gate at vdd, decoupled
XRCAS  vdd     vcas    vss   rppd      w=0.5u  l=4u    b=0
XCCAS  vcas    vss           cap_cmim  w=36u   l=36u

* replica of M1 at 1:40, source on s so that the Ls drop is mirrored too
XMR    i_gate  i_gate  s     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XCVG   i_gate  s             cap_cmim  w=36u   l=36u
XRG    i_gate  g       vss   rppd      w=0.5u  l=19u   b=0

* 400 fF, input Q near 1 so the gate swing stays small at ss_cold
XCGS   g       s             cap_cmim  w=16.3u l=16.3u

* ------------------------------------------------------------------------------
* Bipolar branch
* ------------------------------------------------------------------------------

* Cb 600 fF, Cd 150 fF and Rb 286 ohm to the base bias, which is decoupled
* to s. T1 sees about 0.68 of vgs with a 12 deg lead (19 mV a tone at
* -25 dBm), sized by a two-tone grid over Cb, Cd, Rb and I_Q rather than by k.
XCB    g       b             cap_cmim  w=20u   l=20u
XCD    b       s             cap_cmim  w=10u   l=10u
XRB    i_base  b       vss   rppd      w=2u    l=2.2u  b=0

* four emitters keep gm*re well under 0.5, where the degenerated cubic nulls
XT1    c1      b       e     vss  npn13G2 Nx=4

* 650 ohm, drop under 0.2 V at the rectified mean current at ss_cold
XRC    vdd     c1      vss   rppd      w=2u    l=5u    b=0
XCC    c1      x             cap_cmim  w=45u   l=45u

* bipolar reference at 1:2, emitter on s like T1
XQR    i_base  i_base  s     vss  npn13G2 Nx=2
XCVB   i_base  s             cap_cmim  w=52u   l=52u

* phase trim of the two third-order currents, 50 fF and 20 fF
XCM1   g       x             cap_cmim  w=5.8u  l=5.8u
XCT1   b       c1            cap_cmim  w=3.65u l=3.65u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XWG    g       vss  cparasitic c=20f
XWS    s       vss  cparasitic c=20f
XWX    x       vss  cparasitic c=15f
XWB    b       vss  cparasitic c=5f
XWC    c1      vss  cparasitic c=10f
XWO    out     vss  cparasitic c=20f

.ends brolix_gm
