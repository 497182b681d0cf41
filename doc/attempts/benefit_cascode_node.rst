IIP3 over the bipolar-off core: probes at the cascode node
==========================================================

The figures below were reported by the review of the drawn core (case G1).
They are runs on the schematic of the whole amplifier at tt made for that
review, not runs of this project, and their decks are not part of it. They
are kept here because they locate the residual that limits the benefit.

1. What was varied
------------------

Five groups of probes were run, each re-sweeping T1's bias where it
applied.

.. table:: Probes and their best figures

   ================================  =====================================================  ===================
   Group                             What was varied                                        Best
   ================================  =====================================================  ===================
   Bipolar and input levers          Rc 163 to 650 ohm, base and gate bias decoupling,      5.75 dB (Rc 325
                                     trim code, traps at 80 MHz and 4.88 GHz (diagnosis     ohm, code 110)
                                     only)
   Output and cascode levers         Rl, M2 of 180 to 400 um and L up to 0.3 um, CM1 of     5.73 dB (Rl
                                     70 to 150 fF, RC damping at x or rf_out                700 ohm)
   Circuits at the cascode node      regulated cascode with a real booster, T1's current    under 8.7 dBm on
                                     into rf_out through its own cascode, a capacitor       state at equal
                                     from the gate to the cascode gate                      gain
   Ideal diagnostics                 M1's drain held, CM1 returned to a DC copy of x,       see table below
                                     ideal cascode in place of M2
   npn13G2 cascode                   eight emitters in place of M2                          null of 15.3 dBm
   ================================  =====================================================  ===================

2. Results
----------

On the bipolar and input levers the two IM3 products need different
corrections. T1's part is anti-phase to the bipolar-off residual on the high
product but only 0.68 of its size. On the low product it has the right size
but a 27 degree error, and that skew follows the 80 MHz gate-source voltage.

On the output levers CM1 of 70 fF gave 6.30 dB, but mu fell to 0.990 at
ff_cold. At -25 dBm the cascode node x swings 26 mV against 23 mV at the
gate, about 175 degrees apart. The real booster of the regulated cascode
lagged by more than 90 degrees at 2.44 GHz.

The ideal diagnostics were never candidates for the product. x swings about
25 mV a tone, as much as vgs, because the 0.13 um M2 (gm/gds about 18) under
a 160 ohm load presents about 23 ohm at x. That swing acts on M1 through its
drain and through CM1 at once. The on-state IIP3 of each diagnostic is given
below.

.. table:: On-state IIP3 with ideal elements (schematic, tt)

   ===============================================  ===========
   Diagnostic                                       IIP3
   ===============================================  ===========
   M1's drain held                                  8.65 dBm
   CM1 returned to a DC copy of x                   10.60 dBm
   both of the above                                11.80 dBm
   x held, M2 kept                                  11.09 dBm
   ideal cascode in place of M2                     16.1 dBm
   ===============================================  ===========

The rest of the ideal cascode's residual is M2's drain side under the
rf_out swing. Body effect, the cascode gate, and holds at 80 MHz or near
4.9 GHz moved the on state by less than 0.7 dB.

The npn13G2 cascode gave a null of 15.3 dBm at tt, with 16.8 dB of gain and
3.58 dB of noise figure.

3. Why none was kept
--------------------

No probe that keeps the nMOS cascode of the specification passed 5.75 dB.
The npn13G2 cascode is not the nMOS cascode of the specification, and it
leaves M1 0.31 V of drain voltage at tt against a saturation voltage of
0.29 V, with under 0.1 V estimated at 1.08 V and -40 C, so it was not taken
further.
