* ------------------------------------------------------------------------------
* brolix_gm.spice  MBDS transconductor with nMOS cascode
* ------------------------------------------------------------------------------

.subckt brolix_gm g s e out i_gate i_base gain_low vdd vss

* ------------------------------------------------------------------------------
* MOS branch
* ------------------------------------------------------------------------------

* 5 um fingers, 88 uA/um at tt, well above the 45 uA/um where the cubic changes sign
XM1    x       g       s     vss  sg13_lv_nmos w=80u   l=0.13u ng=16

* ------------------------------------------------------------------------------
* Split cascode
* ------------------------------------------------------------------------------

* 180 um in all, wide for a low vgs, so M1 keeps 0.36 V of vds at 1.08 V with
* the cascode gates at vdd. A keeps 8 of the 36 fingers, a step of
* 20 log(36/8) = 13.1 dB nominally, so that it stays above 10 dB at ss_hot.
XM2A   out     vcas_a  x     vss  sg13_lv_nmos w=40u   l=0.13u ng=8
XM2B   out     vcas_b  x     vss  sg13_lv_nmos w=140u  l=0.13u ng=28

* takes B's share to vdd in low gain, so x sees the same cascode gm
XM2S   vdd     vcas_s  x     vss  sg13_lv_nmos w=140u  l=0.13u ng=28

* Only the DC feed of each gate is switched; each gate returns RF through its
* own capacitor. CCASA and CCASB share the former 1.94 pF by fingers.
XRCAS  vdd     vcas_a  vss   rppd      w=0.5u  l=4u    b=0
XRCASB gl_n    vcas_b  vss   rppd      w=0.5u  l=4u    b=0
XRCASS gl_p    vcas_s  vss   rppd      w=0.5u  l=4u    b=0

* The gate capacitors return to vdd, not vss. The vss bond carries the input
* current, and gates bypassed to it fed its voltage to x and through CM1 to g,
* which left mu under 1 near 5 and 8 GHz at the ff corners with a 0.3 nH bond.
XCCASA vcas_a  vdd           cap_cmim  w=17u   l=17u
XCCASB vcas_b  vdd           cap_cmim  w=32u   l=32u
XCCASS vcas_s  vdd           cap_cmim  w=32u   l=32u

* gain-step inverters, static, minimum length. 1 um wide, because the kit's
* contacts on narrower devices break the metal area rules.
XMGNN  gl_n    gain_low  vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMGNP  gl_n    gain_low  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMGPN  gl_p    gl_n      vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMGPP  gl_p    gl_n      vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Gate bias and input capacitor
* ------------------------------------------------------------------------------

* replica of M1 at 1:46, source on s so that the Ls drop is mirrored too
XMR    i_gate  i_gate  s     vss  sg13_lv_nmos w=1.75u l=0.13u ng=1
XCVG   i_gate  s             cap_cmim  w=36u   l=36u
XRG    i_gate  g       vss   rppd      w=0.5u  l=19u   b=0

* about 300 fF, input Q near 1 so the gate swing stays small at ss_cold. It was
* 400 fF until the cascode gates moved to vdd, which cost 0.4 to 0.6 dB of
* gain at ss_cold and ss_hot that the smaller CGS returns.
XCGS   g       s             cap_cmim  w=14.1u l=14.1u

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

* 1.35 pF, about 48 ohm at 2.44 GHz. In the two-tone grid at tt it gave 0.2 dB
* more IIP3 than 3 pF and 1 dB more than 0.6 pF.
XCC    c1      x             cap_cmim  w=30u   l=30u

* bipolar reference at 1:2, emitter on s like T1
XQR    i_base  i_base  s     vss  npn13G2 Nx=2
XCVB   i_base  s             cap_cmim  w=52u   l=52u

* 150 fF and 10 fF
XCM1   g       x             cap_cmim  w=10u   l=10u
XCT1   b       c1            cap_cmim  w=2.6u  l=2.6u

* CM1 sets the phase of M1's third-order current at x and is also what keeps
* the input stable near 8.5 GHz once M1 and M2 are extracted finger by
* finger. Below 150 fF, K fell under 1 at ff_cold on the extracted core.

.ends brolix_gm
