Base current law, second attempt (not built into the product)
=============================================================

This note describes the law for the base bias current i_base that is to
replace the PTAT-over-R law of the bias block (Specification, "a bias that
holds the cancellation across temperature"; Design review of the plan, case
R6). It was tried on the schematic of the bias block, with the
transconductor drawn and extracted. It is not yet part of circuit/, the
drawn bias block or the sign-off runs. A fresh design review of the law
was held before it was built, and its first case must be fixed before the
bias block is redrawn and re-extracted (Design failures, item 12).

1. What the amplifier needs
---------------------------

An ideal current source replaced the DAC output in a copy of the amplifier,
and the iip3 bench was run on the extracted core over the source's current
(`signoff sim signoff/brolix.toml iip3 --at ib_ua=...`, 2026-12-23 for the
five corners and 2026-12-24 for the typical-process points). The needed
current is the peak of a parabola in log(i_base) through the three best
points. T1 carries about 2.3 to 2.9 times i_base in the two-tone run.

.. table:: Needed i_base (extracted core, ideal base source)

   ====================  ======  ======  =========  ==========
   Process               Supply  Temp    Needed uA  Best dBm
   ====================  ======  ======  =========  ==========
   tt                    1.20    27      93         7.94
   ss (wcs passives)     1.08    -40     20         10.83
   ss (wcs passives)     1.08    85      108        7.12
   ff (bcs passives)     1.32    -40     18         9.90
   ff (bcs passives)     1.32    85      115        5.38
   tt                    1.20    -40     17         9.93
   tt                    1.20    85      111        5.19
   tt                    1.08    27      96         5.65
   tt                    1.32    27      67         8.43
   tt                    1.08    -40     26         9.67
   tt                    1.32    -40     14         9.77
   ====================  ======  ======  =========  ==========

Three things follow.

- At the five corners the need depends on temperature almost alone: about
  19 uA at -40 C, 93 uA at 27 C and 111 uA at 85 C. It rises 4.9 times from
  -40 to 27 C and only 1.2 times from 27 to 85 C. The IIP3 peak is sharp at
  -40 C and flat within 0.2 dB over 90 to 140 uA at 85 C.
- At a fixed process the need falls with the supply (26 to 14 uA at -40 C
  and 96 to 67 uA at 27 C, from 1.08 to 1.32 V), and at a fixed supply it
  rises from ff to ss. At the five corners the two terms cancel, because
  the slow process comes with the low supply.
- The present law, about PTAT over the rppd resistor, delivers 46 to
  103 uA at code 100 (bias block run), 1.44 times more at ff than at ss
  (1.24 from rppd, 1.08 from the supply, 1.07 from the MOS corner) and only
  1.6 times more at 85 C than at -40 C.

2. The law
----------

The law is a tail current steered by a differential pair whose input
crosses zero between -40 and 27 C:

    i_base = k I_T sigmoid(x),   x = (V_P - r Vbe) / (n phi_t)

- I_T is a PTAT current from a bipolar ΔVbe core over rppd, so the
  level at 85 C, where the pair is fully steered, follows PTAT over R only.
- V_P is that PTAT current through an rppd resistor, a PTAT voltage set by a
  resistor ratio, and r Vbe is a fraction of a diode's Vbe from an rppd
  divider. In the law as fitted on paper their difference rises by about
  1.6 mV/K and crosses zero near -30 C, so x runs from about -1 at -40 C to
  about 2.6 at 27 C. The transistor-level cut steers less (section 4).
- A pMOS pair in weak inversion takes the sigmoid, and its output is
  mirrored into the DAC's reference diode. The DAC and its codes are kept.
- A long pMOS with its gate at vss injects a current into the divider tap
  that grows with the supply and with the fast MOS corner, so that the pair
  receives less drive at ff and 1.32 V. This follows the supply term of the
  need and offsets the 1.22 of rppd at ff.

Fitting an ideal sigmoid to the needs above, with the tail at about 100 uA of
i_base at 27 C and x rising by 0.055 a kelvin, puts every corner within
0.82 to 1.23 of its need in the worst case of rppd (+-10%) and of the
npn13G2 corner (about +-7.5 mV of Vbe), with the IIP3 at code 100 within
0.7 dB of each corner's best (read from the sweeps above).

3. The transistor-level cut
---------------------------

The devices below were added to the bias block in a copy of the project;
the DAC switches take their gate from law_p instead of bias_p. The sizes
of RA, RBt, MPI, MT and MSU were fitted on a DC bench of the bias block
alone at seven process, supply and temperature points (current into an
npn13G2 diode of two emitters, like QR), by a simplex search of about 100
steps that weighed the worst ratio of delivered to needed current. The DC
bench and the search were run in a copy of the project and are not part of
it yet.

::

   * bipolar PTAT core, 10 uA at tt, phi_t ln 8 over R1
   XQA   nA     nA     vss  vss  npn13G2 Nx=1
   XQB   ptat_p nA     nE   vss  npn13G2 Nx=8
   XR1   nE     vss    vss       rppd  w=1u    l=20.6u  b=0
   * long mirrors: their outputs sit from 0.3 to 0.8 V
   XMPA  nA     ptat_p vdd  vdd  sg13_lv_pmos w=24u l=5u ng=4
   XMPB  ptat_p ptat_p vdd  vdd  sg13_lv_pmos w=24u l=5u ng=4
   * start-up and keep-alive from the MOS core, about 0.25 uA
   XMKS  nA     bias_p vdd  vdd  sg13_lv_pmos w=2.4u l=5u ng=1
   * Vbe reference diode fed with 20 uA, about half of it into the divider
   * r about 0.35
   XMPD  nD     ptat_p vdd  vdd  sg13_lv_pmos w=48u l=5u ng=8
   XQD   nD     nD     vss  vss  npn13G2 Nx=1
   XRT   nD     gB     vss       rppd  w=0.5u  l=98.8u  b=0
   XRBt  gB     vss    vss       rppd  w=0.5u  l=54.2u  b=0
   * supply and MOS-corner term into the tap
   XMSU  gB     vss    vdd  vdd  sg13_lv_pmos w=0.15u l=2.92u ng=1
   * PTAT lift of the tap
   XMPI  gB     ptat_p vdd  vdd  sg13_lv_pmos w=7.94u l=5u ng=1
   * PTAT gate voltage V_P
   XMPA2 gA     ptat_p vdd  vdd  sg13_lv_pmos w=24u l=5u ng=4
   XRA   gA     vss    vss       rppd  w=0.5u  l=77.22u b=0
   * pMOS pair in weak inversion, tail I_T
   XMT   tl     ptat_p vdd  vdd  sg13_lv_pmos w=56.64u l=5u ng=8
   XMA   vss    gA     tl   vdd  sg13_lv_pmos w=40u l=1u ng=4
   XMB   no     gB     tl   vdd  sg13_lv_pmos w=40u l=1u ng=4
   * output mirror into the DAC reference, four DAC units
   XMO1  no     no     vss  vss  sg13_lv_nmos w=10u l=2u ng=2
   XMO2  law_p  no     vss  vss  sg13_lv_nmos w=10u l=2u ng=2
   XMLP  law_p  law_p  vdd  vdd  sg13_lv_pmos w=96u l=2.5u ng=12

4. Results
----------

The fit on the bias block alone gives the i_base at code 100 below, into an
npn13G2 diode of two emitters. The MOS-corner and supply term makes the
current at -40 C fall from 20.6 to 15.7 uA between 1.08 and 1.32 V at
typical process, against a need of 26 to 14 uA.

.. table:: Delivered i_base at code 100 (bias block schematic, DC)

   ========  ==========  =========  =====
   Corner    Delivered   Needed     Ratio
   ========  ==========  =========  =====
   tt        75.1        93         0.81
   ss_cold   17.8        20         0.90
   ss_hot    93.9        108        0.87
   ff_cold   19.4        18         1.05
   ff_hot    127.5       115        1.10
   ========  ==========  =========  =====

The amplifier was then run with the transconductor extracted and this bias
block as a schematic, at codes 010 to 111 and five corners (`signoff sim
signoff/brolix.toml iip3 --samples 0 --at trim_code=2,3,4,5,6,7` in a copy
of the project, 2026-12-24). The table gives the IIP3 at the held code, the
best code among those run, and the T1 current at code 100 over the T1
current that the ideal-source sweep needs.

.. table:: Two-tone with the new law (extracted transconductor, schematic bias)

   ========  ============  ===========  ==========  ==========  ==========
   Corner    Code 100 dBm  Best code    Best dBm    Held short  T1 ratio
   ========  ============  ===========  ==========  ==========  ==========
   tt        7.49          110          7.62        0.13 dB     0.84
   ss_cold   10.41         110          10.96       0.55 dB     0.90
   ss_hot    6.94          101          6.98        0.04 dB     0.87
   ff_cold   10.25         101          10.28       0.03 dB     1.05
   ff_hot    5.35          011          5.36        0.01 dB     1.10
   ========  ============  ===========  ==========  ==========  ==========

The ratio of delivered to needed T1 current is within 0.84 to 1.10 at every
corner, inside the 0.8 to 1.25 of case R6, and the held code is within
0.55 dB of each corner's best, against 2.43 dB with the present law. The
best code is 110 at tt and at ss_cold, two steps from the held code,
although at tt the curve is flat within 0.13 dB. A tail about one DAC step
higher would centre the held code. Code 001 was not run.

The DC fit was then repeated with every need raised by 8%, about one DAC
step, which gave RA of 81.09 um, RBt of 54.23 um, MPI of 7.87 um, MT of
66.16 um and MSU of 1.95 um length. The same run at codes 001 to 111 gave
the table below. These sizes were not part of the design review.

.. table:: Two-tone after the refit (extracted transconductor, schematic bias)

   ========  ============  ===========  ==========  ==========  ==========
   Corner    Code 100 dBm  Best code    Best dBm    Held short  T1 ratio
   ========  ============  ===========  ==========  ==========  ==========
   tt        7.60          101          7.61        0.01 dB     0.96
   ss_cold   11.00         100          11.00       0.00 dB     1.09
   ss_hot    6.97          100          6.97        0.00 dB     0.99
   ff_cold   10.18         101          10.35       0.16 dB     1.02
   ff_hot    5.30          010          5.36        0.06 dB     1.25
   ========  ============  ===========  ==========  ==========  ==========

The best code is within one step of the held code at four corners. At
ff_hot it is two steps away on a curve that is flat within 0.06 dB, and the
T1 current there is at the upper edge of case R6, which is review case L5.

The design review of this law (Design review of the plan, section on the
second base current law) found that in the transistor-level cut the pair is
only about 72% steered at 27 C, with x rising by about 0.035 a kelvin, and
that the mismatch of XQA and XQB gives i_base a sigma of 36% at -40 C. The
law cannot be built before that is fixed.

5. What is left
---------------

- XQA and XQB from repeated unit devices in common centroid, with a limit on
  the i_base sigma at -40 C (review case L1), and the other review cases.
- The DC fit repeated with the mismatch of the core, the pair and the
  divider at -40 C, and the refit sizes put through the design review.
- The bias block's own rows: the base_current window follows the present
  law (38 to 119 uA) and must be restated for the new one, and the start-up
  rows must cover the bipolar core.
- The bias block redrawn with the new devices, DRC and LVS clean, and every
  row run again on the extracted core, with the trim sweep at five corners.
