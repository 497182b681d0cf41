IIP3 over the bipolar-off core, attempts 2 and 3: output swing and bias point
=============================================================================

1. What was varied
------------------

With the phase network at its best stable point the on-state IIP3 stopped
near 9.5 dBm at tt while the off state moved little, so a second
nonlinearity limited the cancelled core. Attempt 2 lowered the swing at the
output. Attempt 3 moved M1's operating point and the DAC so that the best
code sat inside the trim range.

.. table:: Values tried

   =========  ===============================================================
   Attempt    Elements and values
   =========  ===============================================================
   2          Rl 700 ohm to 1.1 kohm, Cc 1.35 pF with Rl 1 kohm
   3          M1 of 60, 70, 80 and 90 um, DAC units of 12 to 32 um
   =========  ===============================================================

2. How it was run
-----------------

Each point was a grid of two-tone runs at tt on the schematic over the
trim codes 000 to 111 (signoff sim signoff/brolix.toml iip3 and iip3_off,
--schematic --samples 0), with the sizes edited in a copy of the project.
Gain and noise were run where the point looked useful.

3. Results
----------

The figures kept from the grids are given below. The rest of the grids was
not kept.

.. table:: Points of attempts 2 and 3 (schematic, tt)

   =========  ==========================  ========  ==========================================
   Attempt    Point                       Benefit   Other rows
   =========  ==========================  ========  ==========================================
   2          Rl 700 ohm                  6.8 dB    gain not run, it had 1.2 dB of margin
   2          Cc 1.35 pF, Rl 1 kohm       6.3 dB    NF at ss_hot 4.67 dB, over 4.5 dB
   3          best meeting gain and NF    5.3 dB    gain and NF met
   =========  ==========================  ========  ==========================================

4. Why they were not kept
-------------------------

The points over 6 dB broke the gain or the noise row at the slow corners.
The best point that held both gave 5.3 dB on the schematic. The
configuration kept (Rl 1.1 kohm, Cc 1.35 pF, CT1 10 fF, CM1 150 fF) gives
3.29 dB on the extracted core at tt (7.03 against 3.74 dBm).
