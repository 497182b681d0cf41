Base current law
================

The base current i_base sets T1's bias, and so the size of the cancelling
third-order current. The current that cancels best rises about five times
from -40 to 27 C, only 1.2 times from 27 to 85 C, and at a fixed process it
falls with the supply (Needed base current). A PTAT current over a resistor
cannot follow that, so i_base comes from a tail current steered by a
differential pair whose input crosses zero between -40 and 27 C. This note
gives the law, the sizing for mismatch and the figures that support it.

1. The law
----------

The law is

    i_base = k I_T sigmoid(x),   x = (V_P - r Vbe + V_S) / (n phi_t)

- I_T is a PTAT current from a bipolar Delta-Vbe core (XQA, XQB over XR1),
  mirrored by 10 um long pMOS devices from ptat_p. At 85 C the pair is
  nearly fully steered, so the level there follows PTAT over rppd.
- V_P is a PTAT voltage across XRA (gA). r Vbe is a fraction of the Vbe of
  the diode XQD1 to XQD4, taken by the divider XRT and XRBt (gB). XMPI lifts
  the tap with a PTAT current.
- V_S is the drop that XMSU, a long pMOS with its gate at vss, adds at the
  tap. It grows with the supply and with the fast MOS corner, so the pair
  gets less drive at 1.32 V and at ff, as the need does.
- The pMOS pair XMA and XMB runs in weak inversion. XMB's current is
  mirrored by XMO1 and XMO2 into XMLP, whose gate law_p feeds the trim DAC in
  place of the constant-gm core's bias_p. The DAC and its codes are kept.
- XMKS feeds about 0.25 uA from the constant-gm core into the diode side, so
  the bipolar core cannot rest at zero.

2. Mismatch
-----------

The pair input is a small difference of two voltages near 0.3 V, so an
error in Delta Vbe moves it by about 0.26 V times its relative size. At
-40 C the pair sits on the exponential side of its sigmoid, and i_base moves
by that error over n phi_t. The kit draws the npn13G2 area mismatch (10% of
Is) once for each instance, whatever its number of emitters, so only more
instances lower it. With 8 and 64 units the core alone gave a sigma over
mean of 15% at -40 C, so the core is built from 32 units on the diode side
and 256 on the ratio side, XMPA runs the diode side at four times the
current (Delta Vbe of phi_t ln 32), and every mirror on ptat_p is 10 um
long. XMSU was widened from 0.15 to 0.6 um, because alone it gave a 2.4%
sigma.

The spread of i_base at code 100 and -40 C, from 10 fixed-seed mismatch
samples on the bias block schematic (`signoff sim signoff/brolix_bias.toml
law --corner CORNER --schematic --samples 10 --at temp=-40`), is given below.

.. table:: Spread of i_base at -40 C (bias block schematic)

   ========  =========  ==============  ==========
   Corner    Mean uA    Range uA        Sigma/mean
   ========  =========  ==============  ==========
   tt        17.6       16.6 to 19.1    5.39%
   ss        18.9       17.6 to 20.1    4.85%
   ff        17.0       15.7 to 18.3    5.86%
   ========  =========  ==============  ==========

3. Delivered against needed current
-----------------------------------

The sizes were fitted on the bias_law bench (i_base at code 100 into a
two-emitter npn13G2 diode, as QR) at eleven points of the first
needed-current measurement, with a simplex search of 23 steps
(scripts/bias_law_fit.py). The delivered current is given below against the
need as re-measured on the extracted transconductor (Needed base current),
and against the first measurement where no new one was made (marked \*).
The pair's current ratio gives x directly.

.. table:: Delivered i_base at code 100 (bias block schematic, DC)

   ===================  ===========  ========  =====  =====
   Point                Delivered    Need      Ratio  x
   ===================  ===========  ========  =====  =====
   tt                   81.7         93.8      0.87   0.90
   ss_cold              18.6         20.4      0.91   -1.24
   ss_hot               107.5        107.2     1.00   2.80
   ff_cold              16.6         18.4      0.90   -1.73
   ff_hot               139.2        116.4     1.20   2.29
   tt, 1.2 V, -40 C     17.6         17 *      1.03   -1.50
   tt, 1.2 V, 85 C      124.9        111 *     1.13   2.53
   tt, 1.08 V, 27 C     83.3         96 *      0.87   1.10
   tt, 1.32 V, 27 C     78.3         67 *      1.17   0.68
   tt, 1.08 V, -40 C    21.5         28.9      0.74   -1.18
   tt, 1.32 V, -40 C    13.3         14.7      0.90   -1.88
   tt, 1.08 V, 85 C     121.7        110.9     1.10   2.75
   tt, 1.32 V, 85 C     125.1        106.3     1.18   2.31
   ===================  ===========  ========  =====  =====

Every point but one lies within 0.8 to 1.25 of its need. At tt, 1.08 V and
-40 C the law gives 0.74 of the re-measured need (review case B3), about
1.6 dB under that point's best IIP3. The supply term holds at -40 C only in
part (21.5 to 13.3 uA from 1.08 to 1.32 V against a need of 28.9 to
14.7 uA) and is weak at 27 C, where the need falls from 96 to 67 uA and the
law from 83.3 to 78.3 uA.

4. Start-up
-----------

The bipolar core has a stable zero state. XMKS feeds about 0.25 uA from the
constant-gm core into nA, so the core cannot rest there, but that current
alone took up to 13.4 us to charge the base junctions of the 288 units
(Design failures, item 18). A current-mode detector now drives the start-up.
XMLD copies the core current from ptat_p and XMLR sinks a fixed fraction of
the constant-gm core's current, so law_det stays low until the bipolar core
carries 55 to 73% of its current, and while it is low XMLG drives tens of
uA into nA through XRLG (10 kohm). The same detector, through the inverter
XMLIN and XMLIP, turns on XMLK, which pulls ptat_p down through XRLK
(10 kohm), because the 10 um mirrors put about 45 pF of gate on ptat_p.
Once the core runs, law_det rises to vdd and both kicks are off, so the law
is unchanged (within 0.01% on the schematic at every corner).

For a wake-up from power-down the detector was made faster (XMLD 12 um by
2.5 um, XMLR 10 um by 1 um), and a replica of the ratio side is tied to
ptat_p for a timed window after en rises (Design failures, items 20 and
25). The window also opens on a supply ramp with en high.

The figures below come from the drawn bias block, extracted, in `signoff run
signoff/brolix_bias.toml` in the CI run of commit cd87f13 (2026-12-25). The
settling time runs from 90% of the supply on a 1 us ramp until i_base stays
within 5% of its final value.

.. table:: Start-up of the base law (extracted bias block)

   ========  ===========  ==========  ==============
   Corner    Core uA      i_base uA   Settling us
   ========  ===========  ==========  ==============
   tt        10.00        81.9        0.52
   ss_cold   7.66         18.7        1.32
   ss_hot    12.03        107.3       1.72
   ff_cold   7.69         16.8        1.43
   ff_hot    12.07        139.5       0.71
   ========  ===========  ==========  ==============

With the kicks and the keep-alive removed (the planted fault
no_law_startup) the core stays at zero and the law_start row fails.

5. On the amplifier
-------------------

With the bias block drawn and extracted, the spread of i_base at code 100
and -40 C over 10 fixed-seed samples is 4.23% at tt (signoff run of the bias
block). The T1 current at code 100 over the T1 current that gives the best
two-tone (Needed base current) is held to 0.8 to 1.25 at every corner by the
own row law_held in the amplifier's sign-off. The table below comes from
`signoff sim signoff/brolix.toml iip3 --samples 0` with both blocks drawn
and extracted, on 2026-12-24.

.. table:: Two-tone at the held code with the drawn law (extracted core)

   ========  ==========  =========  ========  ============
   Corner    IIP3 dBm    T1 uA      Ratio     Before, dBm
   ========  ==========  =========  ========  ============
   tt        7.32        194.7      0.87      7.03
   ss_cold   9.61        55.1       0.91      8.78
   ss_hot    6.82        267.0      1.00      6.56
   ff_cold   10.64       41.4       0.90      6.78
   ff_hot    5.70        291.5      1.18      5.44
   ========  ==========  =========  ========  ============

The before column is the constant-gm law of the previous landing (CI run of
the previous landing). The cold corners gain 0.8 and 3.9 dB.

6. Open points
--------------

- The trim sweep has not been re-run on the drawn law, so the held code is
  not yet shown within 1 dB of each corner's best.
- The crossed corners and the model sweeps have not been re-run with the
  law. The review of the law as built found the law at 0.49 of its need at
  ff_cold_wcs and 0.79 at ss_cold_bcs, because the supply term is a current
  into an absolute resistance (case B4).
- The output mirror's gain runs from 1.025 to 1.205 (case B5), and the tail
  leaves saturation at ss_hot (case B6).
- Every whole-amplifier transient is two to three times slower with the
  288 core units in the netlist (an iip3 run at tt and one at ff_cold took
  7 minutes side by side, against about 2.5 minutes for one before), which
  puts CI above 30 minutes.
