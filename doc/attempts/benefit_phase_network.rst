IIP3 over the bipolar-off core, attempt 1: the phase network
============================================================

1. What was varied
------------------

The gate-drain capacitor CM1, the base-collector capacitor CT1 and the base
feed resistor Rb set the phase of T1's third-order current against M1's.
They were varied on the schematic of the whole amplifier at tt, with M1 at
70 and 80 um, after the bond-wire supply and the input stability fix had
lowered the benefit from 9.7 dB (first cut) to 3.4 dB at code 100.

.. table:: Values tried

   ==========  ===================================
   Element     Values
   ==========  ===================================
   CM1         0, 30, 70, 100 and 130 fF
   CT1         0, 10, 20 and 40 fF
   Rb          130 to 500 ohm
   M1 width    70 and 80 um
   ==========  ===================================

2. How it was run
-----------------

Each point was a pair of two-tone runs at tt on the schematic, the iip3
bench over the trim codes 000 to 111 and the iip3_off bench (signoff sim
signoff/brolix.toml iip3 and iip3_off, --schematic --samples 0), with the
sizes edited in a copy of the project. The benefit is the best code's IIP3
less the bipolar-off IIP3.

3. Results
----------

The whole grid was not kept, only the trend and the best stable point
below. A larger CM1 or CT1 lowered the benefit, and a smaller CM1 lost the
input stability near 8.5 GHz that the mu row holds.

.. table:: Best stable point of attempt 1 (schematic, tt)

   ===================  ===========
   Figure               Value
   ===================  ===========
   Bipolar-off IIP3     3.8 dBm
   Best code IIP3       9.2 dBm
   Benefit              5.4 dB
   ===================  ===========

4. Why it was not kept
----------------------

The best stable point stays 0.6 dB under the 6 dB of the specification,
and only on the schematic. On the extracted core CM1 had to rise to 150 fF
for stability, which lowers the benefit further.
