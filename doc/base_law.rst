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

The sizes were first fitted on the bias_law bench (i_base at code 100 into
a two-emitter npn13G2 diode, as QR) at eleven points of the first
needed-current measurement. The need was then measured again on the present
circuit with a grid of its own at each corner (Needed base current, commit
d7ec1a7). It rose at -40 C, most at 1.08 V (24.4 against 20.4 uA at
ss_cold, 32.2 against 28.9 uA at typical process), so the law gave 0.67 to
0.85 of it at -40 C. XRA, XRBt, XMT and XMSU were refitted to the nine
re-measured points with a simplex search of 30 steps
(`python3 scripts/bias_law_fit.py fit --knob XRA.l=162.18 --knob XMSU.w=0.6
--knob XMT.w=136.3 --knob XRBt.l=119.9 --steps 30 -j 8`): XRA from 162.18
to 169.32 um, XRBt from 119.9 to 116.72 um, XMT from 136.3 to 128.48 um and
XMSU from 0.6 to 0.62 um, rounded to the drawn segments. The longer XRA
lifts the pair's input, and the narrower tail takes back the level at
85 C, where the pair is fully steered. The delivered current of the refitted
law is given below (`python3 scripts/bias_law_fit.py points --extra`, bias
block schematic), against the re-measured need and, for the four points
that were not measured again, against the first measurement (marked \*).
The pair's current ratio gives x directly.

.. table:: Delivered i_base at code 100 (bias block schematic, DC)

   ===================  ===========  ========  =====  =====
   Point                Delivered    Need      Ratio  x
   ===================  ===========  ========  =====  =====
   tt                   86.3         92.0      0.94   1.36
   ss_cold              24.1         24.4      0.99   -0.78
   ss_hot               105.2        102.3     1.03   3.48
   ff_cold              22.6         19.6      1.15   -1.27
   ff_hot               137.8        117.8     1.17   2.93
   tt, 1.08 V, -40 C    27.6         32.2      0.86   -0.74
   tt, 1.32 V, -40 C    18.6         15.6      1.19   -1.40
   tt, 1.08 V, 85 C     119.0        114.0     1.04   3.43
   tt, 1.32 V, 85 C     123.6        107.9     1.15   2.95
   tt, 1.2 V, -40 C     23.3         17 *      1.37   -1.04
   tt, 1.2 V, 85 C      122.5        111 *     1.10   3.20
   tt, 1.08 V, 27 C     87.0         96 *      0.91   1.60
   tt, 1.32 V, 27 C     83.7         67 *      1.25   1.12
   ===================  ===========  ========  =====  =====

Every re-measured point lies within 0.86 to 1.19 of its need. The supply
term is still weaker than the need at -40 C: from 1.08 to 1.32 V the law
falls 1.49 times and the need 2.06 times, so the fit splits the error
between the two supply ends (0.86 and 1.19). The four points marked \* come
from the first measurement, made before the circuit changes that raised the
cold need, and were not used in the refit; the one at 1.2 V and -40 C gets
1.37 of that older need.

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

With the refitted bias block drawn compact and extracted, the spread of
i_base at code 100 and -40 C over 10 fixed-seed samples is 3.37% at 1.2 V
and 3.86% at 1.32 V (row base_current_spread in the clean-clone CI run of
commit 2d75de6). The T1 current at code 100 over the T1 current that
gives the best two-tone (Needed base current) is held to 0.8 to 1.25 at
every corner by the own row law_held in the amplifier's sign-off. The table
below gives the held code's runs of the trim sweep on commit ba4d989 (Trim
sweep), with both blocks drawn and extracted.

.. table:: Two-tone at the held code with the refitted law (extracted core)

   ========  ==========  =========  ========  ============
   Corner    IIP3 dBm    T1 uA      Ratio     Before, dBm
   ========  ==========  =========  ========  ============
   tt        7.04        205.0      0.93      7.02
   ss_cold   9.49        72.1       0.98      8.50
   ss_hot    6.43        262.6      1.02      6.42
   ff_cold   12.34       55.5       1.13      9.89
   ff_hot    5.89        287.4      1.15      5.89
   ========  ==========  =========  ========  ============

The before column is the law before the refit, from the CI run of commit
f885f97. The held code is within 0.03 dB of the best code at four corners.
At ss_cold it is 0.90 dB under code 111, and IIP3 still rises there at the
top of the trim range, although the need bench places that corner's peak at
73.5 uA (Design failures, item 12).

6. Open points
--------------

- At ss_cold the need bench and the trim sweep disagree on the best current
  by at least three code steps. An ideal source in place of the DAC output
  in the iip3 bench's own deck gives the need bench's figure (11.60 against
  9.49 dBm at the same T1 current), so the DAC's output at i_base makes the
  difference (Design failures, item 12). The need bench does not model it
  yet.
- The supply term at -40 C is weaker than the need (1.49 against 2.06 times
  from 1.08 to 1.32 V). The review of the law as built found it at 0.49 of
  its need at ff_cold_wcs and 0.79 at ss_cold_bcs, because the supply term
  is a current into an absolute resistance (case B4).
- The output mirror's gain runs from 1.026 to 1.156 (case B5), and the tail
  leaves saturation at ss_hot (case B6).
