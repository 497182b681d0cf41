IIP3 over the bipolar-off core, attempt 4 and the model analysis
================================================================

1. The base-collector capacitor on the extracted core
-----------------------------------------------------

The extracted wiring already couples b and c1 to g and x by about 3 fF
each, so CT1 was taken to the smallest cap_cmim (2 um, about 7.5 fF) and,
for reference, removed. The extracted netlist was edited in a copy of the
project and the iip3 and iip3_off decks were rerun at tt (signoff sim
signoff/brolix.toml iip3_off --corner tt --samples 0) over codes 100 to
110, with Rb of 143 and 286 ohm and Cc of 20 and 30 um.

.. table:: Best benefit of attempt 4 (extracted core, tt)

   ====================  ===============  ==========  =========================
   CT1                   On state         Benefit     Note
   ====================  ===============  ==========  =========================
   10 fF, as built       7.03 dBm         3.29 dB     code 100
   7.5 fF                7.65 dBm         3.90 dB     code 110
   removed               not kept         4.78 dB     code 110, K 1.52, mu 1.025
   ====================  ===============  ==========  =========================

The bipolar-off IIP3 was 3.74 to 3.75 dBm in these runs. A smaller Rb
raised the bipolar-off IIP3 by 0.6 dB and lowered the benefit.

2. Analysis with the model
--------------------------

The Verilog-A model was fitted to the extracted core at tt (model bench,
7.14 dBm with every term) and each term was removed in turn from its model
card before the model's two-tone was rerun.

.. table:: Model IIP3 with one term removed (tt)

   ===========================================  ===========
   Term removed                                 IIP3
   ===========================================  ===========
   none                                         7.14 dBm
   M1's cubic                                   8.64 dBm
   T1's second-order term                       8.74 dBm
   M1's dependence on its drain voltage         8.20 dBm
   M1's dependence on its body voltage          7.25 dBm
   T1's cubic                                   2.92 dBm
   ===========================================  ===========

T1's cubic cancels a sum of comparable terms (M1's cubic, the swing of the
cascode node acting on M1, T1's second-order current mixed back through the
tank and Cc), and no single term leaves the residual. With CT1 removed from
the model the best point reached about 8.5 dBm, and over Rb, Cc and T1's
current about 9.2 dBm, under the 9.74 dBm that 6 dB needs.

3. Why it was not kept
----------------------

The smallest CT1 gave 3.90 dB. Only the circuit without the base-collector
capacitor, which the specification asks for, passed 4.5 dB, and it still
missed 6 dB.
