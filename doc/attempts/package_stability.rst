Package stability: the cascode gate return
==========================================

With the split cascode and its three gate capacitors on vss, the package
stability row gave 0.9982 at ff_hot (7.85 GHz) and 0.9998 at ff_cold
(5.15 GHz) in high gain, both at 0.5 nH on vdd and 0.3 nH on vss. The runs
below locate the loop and compare the fixes that were tried.

1. Method
---------

The probes are copies of the decks that `signoff sim signoff/brolix.toml
stability_package` and `ac` wrote for the extracted core at the landed
commit, run in ngspice with one change to the netlist each. Mu is the lowest
from 0.1 to 20 GHz at the worst grid point (0.5 nH and 0.3 nH) in high gain.
Gain is the lowest from 2.40 to 2.48 GHz from the ac deck. These decks are
not part of the project. The kept fix was then drawn and run through
`signoff sim` at every corner (section 4).

2. The loop
-----------

At 7.85 GHz the current in the vss bond is mostly the return of the input
port's current, and the vss node moves at 0.14 of the gate voltage, nearly
in antiphase with it. The gate capacitors carry that movement to the
cascode gates, the cascode passes it to x, and CM1 and M1's drain feed it
back to g. Each link was probed as follows.

.. table:: Diagnostic probes (not buildable)

   ============================================  ===============  ===============
   Change                                        mu ff_hot        mu ff_cold
   ============================================  ===============  ===============
   none                                          0.9982           0.9998
   gate capacitors to the board ground           0.986 (20 GHz)   0.978 (20 GHz)
   the same, lowest from 4 to 10 GHz             1.069            1.052
   gate capacitors to 0.5 of the vss movement    1.0348           1.0288
   Ls returned to the board ground               1.0415           1.0422
   M1's body on the board ground                 1.0123           1.0130
   M2's body on the board ground                 1.0049           1.0065
   supply decoupling returned to the board       0.737            0.690
   CM1 at its smallest, 2 um square              0.754            0.747
   trim code 000 (T1 off)                        1.0024           1.0005
   ============================================  ===============  ===============

The gates want a reference that moves with only part of the vss bond
voltage. On the die only vdd comes close, because it reaches the board
through its own bond and is tied to vss through the 5 ohm damped
decoupling.

3. Attempts
-----------

Each attempt below changes only the gate capacitors of A, B and S unless
stated.

.. table:: Attempts on the gate return

   ====================================  ===============  ===============  ==================
   Attempt                               mu ff_hot        mu ff_cold       gain tt, ss_cold
   ====================================  ===============  ===============  ==================
   as landed, on vss                     0.9982           0.9998           17.66, 14.48 dB
   on s (M1's source)                    -0.380           -0.329           not run
   on vss through 3, 10, 30, 100 ohm     0.9978, 0.9972,  0.9994, 0.9985,  17.70 to 18.77,
                                         0.9966, 1.0027   0.9965, 0.9951   14.33 to 14.52 dB
   a quarter, half, three quarters       1.0004, 1.0033,  0.9999, 1.0018,  17.37 to 16.78,
   and all of each on vdd                1.0068, 1.0116   1.0053, 1.0100   14.38 to 14.09 dB
   own bond to the board of 0.1, 0.3     0.878, 0.738,    0.865, 0.672,    not run
   and 1 nH                              -0.68            -0.72
   half the capacitance, on vss          1.0036           1.0069           17.24, 13.86 dB
   twice the capacitance, on vss         0.9950           0.9954           17.82, 14.85 dB
   twice the capacitance, on vdd         1.0095           1.0062           16.90, 14.43 dB
   on vdd through 10 and 30 ohm          1.0105, 1.0094   1.0089, 1.0072   16.92, 14.11 dB
                                                                           17.20, 14.13 dB
   on vdd, 0.1 pF from g to vcas_b,      1.0188           1.0089           16.97, 14.37 dB
   CGS 0.1 pF smaller
   on vdd, CGS 50 fF smaller             1.0084           1.0087           not run, 14.44 dB
   on vdd, CGS 100 fF smaller (kept)     1.0052           1.0069           17.13, 14.73 dB
   ====================================  ===============  ===============  ==================

Every change that raised mu and kept the gate on a real node lowered the
gain at ss_cold and ss_hot, by 0.01 to 0.02 of mu per dB. The gates on vdd raise
mu by 0.010 to 0.013 at the ff corners and cost 0.9 dB at tt and 0.4 to
0.6 dB at the slow corners, because vdd carries the drop of the output
current in its decoupling. A smaller CGS returns that gain at the slow
corners and improves S11 at the cost of some of the mu margin.

4. Kept
-------

The three gate capacitors return to vdd and CGS is 14.1 um square (about
300 fF) in place of 16.3 um. Drawn and extracted, `signoff sim
signoff/brolix.toml` at the five corners gives the figures below.

.. table:: Kept fix, extracted core

   ===========  ===========  ===========  ===========  ===========  ===========
   Row          tt           ss_cold      ss_hot       ff_cold      ff_hot
   ===========  ===========  ===========  ===========  ===========  ===========
   mu_package   1.0178       1.0295       1.0329       1.0067       1.0050
   gain         17.13 dB     14.74 dB     14.82 dB     14.72 dB     15.26 dB
   function     17.33 dB     14.46 dB     14.40 dB     16.37 dB     16.74 dB
   nf           3.34 dB      3.06 dB      4.16 dB      2.66 dB      3.66 dB
   s11          -18.8 dB     -16.3 dB     -16.2 dB     -23.4 dB     -24.7 dB
   mu_20ghz     1.0507       1.0527       1.0472       1.0368       1.0385
   ===========  ===========  ===========  ===========  ===========  ===========

The same benches on the landed circuit gave a gain of 17.66, 14.48, 14.80,
15.28 and 15.97 dB, a function gain of 17.63, 14.19, 14.32, 16.84 and
17.42 dB, NF of 3.45, 3.23, 4.37, 2.70 and 3.72 dB and mu to 20 GHz of
1.0402 to 1.0470, in the order of the table. The fix lowers the gain at tt
and the ff corners, raises it at the slow ones, and lowers K at ff_hot from
2.08 to 1.65. The margin of the package row at the ff corners is 0.5 to
0.7%.
