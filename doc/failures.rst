Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

1. T1 did not cancel M1
-----------------------

With the plan's in-phase divider (Cb 200 fF, Cd 300 fF, k near 0.34) and T1 of
one emitter, the two-tone IIP3 at tt moved by less than 0.3 dB for any T1
current from 0 to 400 uA, with ideal bias currents. Two causes were found. At
one emitter, re of the npn13G2 is 28.5 ohm, and gm*re near 0.5 nulls the cubic
of a degenerated exponential, so T1's third-order current saturated near
2 uA. And the M1 residual at the output was at 180 deg in the frame of vgs
cubed, while T1's contribution arrived about 80 deg away from it. The fix is
T1 with four emitters (QR with two) and a divider of Cb 600 fF, Cd 150 fF and
Rb 286 ohm to the decoupled base bias. A grid of 90 two-tone runs over Cb, Cd,
Rb and I_Q chose the values. In the chosen network T1 sees 0.68 of vgs with a
12 deg lead (a probe of the fundamentals at tt), so the gain in cancellation
came mostly from the larger drive and the lower re, not from the phase. IIP3
at tt then rose from 1.8 dBm (bipolar off) to 9.3 to 11.5 dBm over codes 001
to 111 (make trim-sweep).

2. Noise of the low-value Rb
----------------------------

The 286 ohm Rb, in series with Cb across the gate loop, loads the input. NF at
tt rose from 2.3 dB (Rb of 10 kohm, in-phase divider) to 3.5 dB. This was
accepted for the first cut, as the limit is 4.5 dB at the worst corner. It is
the first place to look if ss_hot misses the nf row.

3. Magnitude functions in .meas
-------------------------------

In this set-up, vdb() and vm() in a .meas line stop the run with "can't parse"
and no analysis. Every bench computes its figures in a .control block or in
its post script instead.

4. Function gain differed between two runs
------------------------------------------

An early function run read 15.34 dB with the tone at 2.5 us, and a later one
15.00 dB with the tone at 2 us. The first was taken while the bias block was
still being changed, so the two runs were not of the same circuit. On the
final circuit the tone at 2 us and at 4 us gives 15.00 and 15.00 dB at tt,
12.12 and 12.19 dB at ss_cold, and 11.32 and 11.32 dB at ss_hot, so the bias
has settled by 2 us. The time step was checked too: 20 ps and 1 ns maximum
steps agreed within 0.01 dB. The bench keeps the tone at 2 us.

5. Gain and noise at the slow corners
-------------------------------------

The first full run (signoff run, schematic) missed the gain row at all four
outer corners (11.7 dB at ss_hot), the function row at ss_cold and ss_hot, and
the nf row at ss_hot (5.10 dB). At ss_hot M1 carries 5.4 mA with a vds of only
0.24 V, because the cascode gate sits at vdd and M2 needs 0.84 V of vgs there,
so M1 is near triode and its gm falls from 31.8 to 23.3 mS. Two attempts were
made and recorded.

- Attempt 1: M2 widened from 60 to 120 um. Gain at ss_hot rose to 12.4 dB and
  NF fell to 4.54 dB, but K at ff_cold fell to -0.56 near 10 GHz, where
  the magnitude of S11 passed 1. Code 000 gave K of 1.34 there, so T1's branch, whose
  emitter tank is capacitive above 3.6 GHz, gives the negative input
  resistance. A 40 ohm base stopper did not restore K, and with both changes
  the IIP3 benefit at tt was 2.1 dB against 9.7 dB. Reverted.
- Attempt 2: with the wider M2, Rl raised from 351 to 702 ohm and to 468 ohm.
  Gain at ss_hot rose to 13.1 dB, but K at ff_cold stayed negative (-0.21 and
  -0.39). Reverted.

- Attempt 3: two grids on the whole amplifier with the real bias block. M1
  and M2 widths of 60, 75 and 90 um (nine pairs) raised the gain at ss_hot by
  at most 1.3 dB (13.1 dB at 90 and 120 um), where K at ff_cold fell to 0.37,
  and the cancellation moved (IIP3 at code 100 fell to 5.8 to 11.0 dBm
  without a new divider). A series resistor of 0.1 to 4 ohm in the emitter
  tank's capacitor, with Rl of 351 to 780 ohm, gave at most 16.5 dB at tt and
  12.6 dB at ss_hot, and lowered K at ff_cold. None was kept.

The grids show that the slow corners lose 2.6 to 3.3 dB against tt mostly
through M1's current, which follows the constant-gm core as 1/(mu R^2): gm of
M1 is 25.3 mS at ss_cold and 23.3 mS at ss_hot against 31.8 mS at tt. The next
step is the bias law of i_gate, together with the delivered over needed I_Q
of case R6. The rows stay in the pending list with their best figures.

6. T1 near saturation at ss_cold
--------------------------------

The ss_cold two-tone run at -25 dBm (first full run) gave a T1 mean collector
current of 188 uA, a lowest Vcb of 15 mV and an M1 branch swing of 47% of its
mean. The swing is within the 60% budget and the Rc drop (0.12 V) within 0.2 V,
but T1 reaches the edge of saturation at the two-tone peaks. The lowest Vcb is
printed by the iip3 bench at every corner.

7. The amplifier relied on an ideal supply
------------------------------------------

With vdd fed through a 1 nH bond wire and 0.2 ohm, the first cut lost 0.9 dB
of gain at tt and 2.2 dB at ff_cold and ff_hot, K fell to 0.82 at ff_cold, and S12
rose to -36 dB at 2.44 GHz (signoff sim, ac and stability, schematic). The
7.3 pF of undamped decoupling resonated with the bond wire near 1.9 GHz, so
the output current returned to the input through the supply. The fix is
about 34 pF of decoupling in series with a 5 ohm rsil resistor, which moves
the resonance to 0.86 GHz and damps it. S12 returned to -44 dB and K at tt
to 2.0. Every RF bench now feeds vdd through the bond wire.

8. Input stability near 8 to 10 GHz
-----------------------------------

The negative input resistance at ff_cold did not come from the emitter tank.
A tank with a 5 ohm series resistor, or with CE cut to 150 fF, left K
within 0.03 of its value, and code 000 gave K of only 1.04. What set it was the coupling from g
to the cascode node x. Without CM1, K fell to -0.84 at ff_cold, a larger CT1
or CM1 raised it, and a lossy CGS raised it at a cost of 0.3 to 1.3 dB of NF.
CM1 of 100 fF gave K of 2.4 on the schematic. On the extracted core, where M1
and M2 are simulated finger by finger, K fell again to 0.62 and mu to 0.97
at ff_cold near 8.5 GHz, even with the extracted wiring capacitance removed.
Series resistance or more decoupling at the cascode gate made it worse.
CM1 was raised to 150 fF, which gives K of at least 1.65 and mu of at least
1.03 from 0.1 to 20 GHz at every corner on the extracted core. The cost is
part of the cancellation (item 10).

9. Gain and noise at the slow corners, closed
---------------------------------------------

Four changes closed item 5. The constant-gm core runs its pair in weak
inversion, so its current follows n phi_t ln(K)/R and no longer 1/(mu R^2),
and M1's current at ss_cold rose from 3.7 to 4.4 mA. M2 was widened from 60 to
180 um, which lowered its vgs and gave M1 0.36 V of vds at ss_hot against
0.24 V. M1 was widened from 60 to 80 um with MR at 1.75 um. A 120 um M1 put
its current density at ff_cold near the 45 uA/um where its cubic changes sign
(m1_cubic -10 mA/V3), so 80 um was kept. Rl went from 351 ohm to 1.1 kohm and
Ct was re-centred between the cap_cmim corners, because the higher load Q made
the tank sensitive to the MIM corner (46 um gave 11.7 dB at ss and 20.1 dB at
ff). Extraction with CM1 at 150 fF first cost 0.9 dB of gain at ss_cold (14.33 dB),
because the extracted capacitance at out detuned the tank further at the wcs
MIM corner, so Ct went from 45 to 44.5 um. On the extracted core the gain is
then at least 15.0 dB and NF at most 4.27 dB (signoff sim, five corners). The NF margin is 0.23 dB, under the 0.5 dB that
was aimed for, and Rb is its largest single contributor after M1.

10. IIP3 over the bipolar-off core, lost
----------------------------------------

The first cut met this row with 9.7 dB. After the changes of items 7 to 9 it
fell to 3.4 dB at code 100 on the schematic. Three attempts were recorded,
each a grid of two-tone runs at tt over codes 000 to 111 (signoff sim iip3).

- Attempt 1, the phase network. CM1 of 0, 30, 70, 100 and 130 fF, CT1 of 0,
  10, 20 and 40 fF, and Rb of 130 to 500 ohm, with M1 at 70 and 80 um. A
  larger CM1 or CT1 lowers the benefit, a smaller one loses stability. The
  best stable point reached 5.4 dB (bipolar off 3.8 dBm, best code 9.2 dBm).
- Attempt 2, the output swing. The on-state IIP3 stops near 9.5 dBm at tt
  while the off state moves little, so a second nonlinearity limits the
  cancelled core. Rl of 700 ohm gave 6.8 dB, but it lowers the gain, which had
  1.2 dB of margin, and its gain was not run. Cc of 1.35 pF with Rl of 1 kohm
  gave 6.3 dB but put NF at ss_hot at 4.67 dB, over the limit.
- Attempt 3, the operating point and the DAC. M1 of 60, 70, 80 and 90 um and
  DAC units of 12 to 32 um, so that the best code sat inside the range. The
  best point that also met gain and NF gave 5.3 dB on the schematic.

The configuration kept (CM1 150 fF for the extracted core, Rl 1.1 kohm, Cc
1.35 pF, CT1 10 fF) gives 3.29 dB on the extracted core at tt (7.03 dBm
against 3.74 dBm, signoff sim iip3_off). The row stays in the pending list
with that figure. The residual that limits the on state has a second-order
signature (the two IM3 products differ by up to 2.3 dB), which no run has
isolated yet.

- Analysis with the model. With the Verilog-A model fitted to the extracted
  core at tt, each term was removed in turn from its model card and the
  model's two-tone rerun (7.14 dBm with every term). Without M1's cubic the
  IIP3 rose only to 8.64 dBm, without T1's second-order term to 8.74 dBm,
  without M1's dependence on its drain and body voltages to 8.20 and
  7.25 dBm, and without T1's cubic it fell to 2.92 dBm. T1's cubic therefore
  cancels a sum of comparable terms, chiefly M1's cubic, the swing of the
  cascode node x acting on M1 (x moves about as much as the gate), and T1's
  second-order current mixed back through the tank and Cc, and no single
  term leaves the residual. With CT1 removed from the model the best point
  reached about 8.5 dBm, and over Rb, Cc and T1's current about 9.2 dBm,
  still under the 9.74 dBm that 6 dB needs.
- Attempt 4, the base-collector capacitor on the extracted core. The
  extracted wiring already couples b and c1 to g and x by about 3 fF each, so
  CT1 was taken to the smallest cap_cmim (2 um, about 7.5 fF) and, for
  reference, removed. The extracted netlist was edited and the iip3_off deck
  rerun at tt over codes 100 to 110, Rb of 143 and 286 ohm and Cc of 20 and
  30 um. The smallest CT1 gave at most 3.90 dB (7.65 against 3.75 dBm, code
  110). Without CT1 the benefit reached 4.78 dB (code 110), with K of 1.52
  and mu of 1.025 at ff_cold, but the specification asks for the capacitor.
  A smaller Rb raised the bipolar-off IIP3 by 0.6 dB and lowered the
  benefit. Nothing was kept.

Each attempt has its own record: the phase network (IIP3 over the
bipolar-off core, attempt 1), the output swing and bias point (attempts 2
and 3), the extracted core with the model analysis (attempt 4), and the
probes at the cascode node reported by the review of the drawn core (case
G1), whose ideal diagnostics place the residual at the swing of the cascode
node.

The row stays unmet with its best figure, 3.29 dB on the extracted core as
built. Under the constraints that the later rows set (CM1 of at least 150 fF
for stability on the extracted core, a base-collector capacitor of at least
7.5 fF, the gain and NF margins), four attempts and the model analysis found
no point above 4.8 dB.

11. Start-up from leakage at 85 C
---------------------------------

With the start-up leg removed (the planted fault), the weak-inversion core
still starts at ss_hot and ff_hot within the 1 us ramp, and at tt on the 20 us
ramp, from leakage alone. At ss_cold and ff_cold it stays at zero, so the
fault is caught there. The hold device cannot keep a core with this much loop
gain at leakage currents off, so at 85 C the leg is not exercised.

On a 1 ms supply ramp, run once outside CI with the startup bench's ramp set
to 1000 us, the core reaches 24.6 uA at ff_hot and 13.4 uA at ss_cold, and
the start-up leg carries under 1% of the core current at the end.

12. The held trim code across corners
-------------------------------------

The law of attempt 2 is now built and drawn, with the core from 32 and 256
unit devices in common centroid (Base current law), and the own row
law_held holds the T1 current at the held code to 0.8 to 1.25 of each
corner's need in CI. The record of how it came to be follows.

The five-corner trim sweep on the extracted core (Trim sweep) puts the
best code at 001 at both cold corners and at 101 to 111 at the hot ones. The
base current follows the weak-inversion core, about PTAT over R, so T1's
current at code 100 moves 1.7 times from ss_cold to ff_hot, while the current
that cancels M1's cubic rises with phi_t cubed and with M1's cubic, about 3.6
times over the temperature range. The held code stays within 2.43 dB of each
corner's best and the iip3 row holds by more than 9 dB everywhere, but the
cancellation itself is not held. A steeper law for i_base (a PTAT term over a
resistor with a negative temperature coefficient, or a term that follows M1's
overdrive) is the next step, and bias_ratio_r6 stays in the pending list.

The current that each corner needs was then measured directly. An ideal
source replaced the DAC output in a copy of the amplifier, and the iip3 bench
was run on the extracted core at 15 base currents at each corner (signoff sim
iip3, --at). The best IIP3 and the T1 current that gives it are shown below.

.. table:: Needed and delivered T1 current (extracted core)

   ========  ==========  ==========  ==============  ========
   Corner    Best dBm    Needed uA   Code 100 uA     Ratio
   ========  ==========  ==========  ==============  ========
   tt        7.93        214         172             0.80
   ss_cold   10.7        60          129             2.15
   ss_hot    7.11        263 to 299  184             0.65
   ff_cold   9.9         48          158             3.3
   ff_hot    5.38        254         218             0.86
   ========  ==========  ==========  ==============  ========

The needed current rises about 4.4 times from -40 to 85 C, and it is lower at
ff than at ss. The curves are flat within 0.3 dB above about 180 uA at the
hot corners and at tt, and steep below 100 uA at the cold ones.

- Attempt 1, an exponential base mirror. A pair of npn13G2 (eight emitters
  against one) took a fixed 5 uA, and 80 uA of PTAT current through a
  1.5 kohm rsil raised the emitter of the diode side by about 5 phi_t at tt.
  The rsil temperature coefficient makes the offset over phi_t rise with
  temperature, so the mirror gain follows exp(4.8 (1 + 0.0029 dT)). The DAC
  units mirrored the output diode. In a mixed run (transconductor extracted,
  bias schematic, codes 001, 010, 100 and 110), code 100 gave 7.27 dBm at tt
  (the best), 10.05 at ss_cold (best 10.89), 6.85 at ss_hot (best 6.86), 7.64
  at ff_cold (best 9.88 at 001) and 4.29 at ff_hot (best 5.06 at 001), where
  T1 carried 556 uA with a lowest Vcb of 0.10 V. A variant with the DAC
  feeding the diode side gave 6.15 against 9.39 dBm at ff_cold. The ff
  corners got 1.8 times the ss current at -40 C where they need 0.8 times,
  because the PTAT current into the rsil rises 1.46 times from ss to ff while
  the rsil falls only to 0.75 times. Not kept.

A law that holds the ratio needs a term that falls with the MOS corner, such
as M1's overdrive, as well as the steep temperature term. The family of
exponential laws was then scanned on paper. Each corner's factor from
attempt 1 was raised to a power from 0 to 1.2, the tt current was scaled from
120 to 290 uA, and IIP3 was read from the measured current sweeps above. The
best member leaves a worst shortfall of 1.5 dB (ff_cold), and only with tt
itself 0.9 dB short of its own best, so the code would no longer be the one
chosen at typical. The model's temperature sweep at tt process also shows a
strong supply term at -40 C (8.80, 7.02 and 6.69 dBm at 1.08, 1.2 and
1.32 V, Model sweeps), which no law of temperature and resistor corner
alone follows. bias_ratio_r6 stays in the pending list.

The need was then measured at typical process off the corners. It is 17,
93 and 111 uA of i_base at -40, 27 and 85 C (1.2 V), and at a fixed
process it falls with the supply (26 to 14 uA at -40 C from 1.08 to
1.32 V). At the five corners the need depends almost only on temperature,
because the slow process comes with the low supply.

- Attempt 2, a steered tail (Base current law). A bipolar PTAT core over
  rppd feeds the tail of a pMOS pair in weak inversion, whose input is a
  PTAT voltage less a fraction of a diode's Vbe, so the output follows a
  sigmoid that is steep between -40 and 27 C and saturates at 85 C. A long
  pMOS with its gate at vss injects into the divider a current that grows
  with the supply and the fast MOS corner. Five sizes were fitted on a DC
  bench of the bias block. With the transconductor extracted and the bias
  block as a schematic, the T1 current at code 100 is 0.84 to 1.10 times
  the need at the five corners and the held code is within 0.55 dB of each
  corner's best (ss_cold, best code 110). A first sizing before the fit gave
  0.81 to 1.23 and 1.17 dB, and a refit one DAC step higher gave 0.96 to
  1.25 and 0.16 dB, with the best code within one step except at ff_hot,
  which is flat within 0.06 dB. The design review of the law (case L1) then
  found that the mismatch of the two npn13G2 of the PTAT core gives i_base
  a sigma of 36% at -40 C, because the pair input is a small difference of
  two voltages near 0.3 V. The law is not built. It needs the core devices
  as repeated units in common centroid and a refit on the review's other
  cases.

The trim sweep on the drawn law (2026-12-25) then put the held code 1.36 dB
under the best at ss_cold and 1.56 dB at ff_cold, where code 110 was best,
and the need table of 2026-12-24 still passed law_held there (0.91 and
0.90), because it had been measured before the cascode gate capacitors
moved to vdd and CGS fell to 300 fF.

- Attempt 3, a refit on the re-measured need. The need bench was given a
  grid of eight currents in steps of 1.1 times around each corner's old
  need, at the 2 ps step of the iip3 bench (Needed base current, commit
  d7ec1a7). The need rose at -40 C, to 24.4 uA of i_base at ss_cold
  (73.5 uA of T1 current) against 20.4 uA, and to 32.2 uA at typical
  process, 1.08 V and -40 C against 28.9 uA. Against that table the T1
  current of the CI run at code 100 (55.1 uA at ss_cold) is 0.75 of the
  need, under law_held's 0.8. XRA, XRBt, XMT and
  XMSU were refitted to the nine re-measured points (Base current law,
  section 3), which now lie within 0.86 to 1.19 of their need on the DC
  bench. The trim sweep on the refitted, drawn law (Trim sweep, commit
  ba4d989) puts the held code within 0.03 dB of the best at tt, ss_hot,
  ff_cold and ff_hot, and 0.90 dB under it at ss_cold, where IIP3 still
  rises at code 111 (10.39 dBm at 99 uA against 9.49 dBm at 72 uA). There
  the need bench places the peak at 73.5 uA with 11.71 dBm, so the two
  benches disagree by at least three code steps at ss_cold, and at tt the
  need bench reads 0.6 dB above the iip3 bench at the same T1 current. One
  run of the 40 gave no figure (ff_hot, code 101, operating point failed).
  The cause was narrowed with the iip3 bench's own deck at ss_cold and code
  100, run by ngspice alone. With the DAC output parked at 0.85 V and an
  ideal 24.1 uA source into T1's reference in its place, IIP3 is 11.60 dBm
  at 72.6 uA of T1 current, the need bench's figure, against 9.49 dBm at
  72.1 uA with the DAC. With the bias block on an ideal 1.08 V supply
  instead of the bonded one, and the DAC kept, it is 9.44 dBm at 71.4 uA.
  So the DAC's output at i_base, not the supply ripple into the bias block
  or the time step, separates the two benches. Its operating point there
  is 0.82 V at i_base, 0.26 V across the DAC's pMOS.

13. Block bench settling with its diodes off
--------------------------------------------

The gm_row bench of the drawn transconductor read 0.004 mS at ss_cold with
143 uA into i_gate, where 150 uA gave 41 mS. Its ideal bias sources let the
operating point settle with MR and QR off and the nodes pushed far above the
supply. The bench now seeds both diode nodes with .nodeset, and 143 uA gives
40.8 mS at ss_cold.

14. The first model missed agreement by 2 to 3 dB
-------------------------------------------------

The first model, with M1's and T1's currents as polynomials in their own
controlling voltages and linear port capacitances, gave 9.02 dBm against
7.03 dBm for the transistors at tt (model bench, extracted core). Checking
each device alone against the transistors found four causes, each fixed in
the model and its fit:

- T1 heats itself with a time constant of about 5 ns, close to the 80 MHz
  tone spacing. T1 is now swept at a fixed temperature, its coefficients get
  a temperature slope, and the model carries a one-pole thermal node.
- The cascode node x swings about as much as the gate, so M1's coefficients
  now depend on vds (to the cube) and vsb (to the square).
- The bias generator that the model replaces loads i_gate, i_base and vdd.
  Its capacitances at 2.44 GHz are now kept, which moved the gain by 3%.
- The transit delays of M1 and T1 are taken from the asymmetry of the
  measured admittances.

The error at tt is then 0.11 dB, and at most 0.27 dB over the five corners.

15. Intermodulation floor in the first model sweep
--------------------------------------------------

The first level sweep of the model showed the IM3 product fixed near
-62 dBV from -40 to -28 dBm per tone. The window of the sweep's own DFT
dropped its first sample, so it no longer spanned whole periods and the tones
leaked into the product bins. The window now keeps the first sample, the
80 MHz point agrees with the bench's Fourier reading within 0.01 dB, and a
test on a known two-tone file holds the product amplitude to 1e-4.

16. make measured nothing on a fresh clone
------------------------------------------

On a fresh clone `make` built the model, then every bench at tt stopped on
the missing GDS of the drawn blocks, every row printed "not measured", and
make still exited 0, because the typical target did not depend on the
layouts and the bench loop returned the status of grep. The target now
builds the layouts and the model, runs every bench at tt in one signoff sim
call, and fails when a bench gives no figure or signoff cannot run. CI runs
`make` with two short benches (ac and power) on the clean checkout before
`make test`, because every bench at tt would repeat the sign-off's own tt
runs, which the base law made three to four times slower.

17. Stability with a package ground return
------------------------------------------

The stability row returned vss ideally. With a vdd bond of 0.5 to 2 nH and
a vss bond of up to 0.3 nH, and the ports and the mixer load on the board
side, mu on the extracted core fell to 0.994 near 8.3 GHz at ff_cold and
ff_hot. The vss bond is shared by the return of Ls and the return of the
output current, which reaches M1's source and, through the cascode gate's
bypass, the cascode node, and from there the gate through CM1. A 200 ohm
rppd across Ls damps the source return, and the worst mu over the grid was
1.006 (ff_cold, 0.5 nH and 0.3 nH, 5.15 GHz) on the extracted core
(stability_package bench, signoff sim at the five corners), with bond
resistances of 0.2 ohm per nH. With the drawn base law that bench took 25
minutes at ss_hot, close to the 30 minute limit of a run, because each
change of bond resistance moved the operating point and the 2 nH points
re-solved it slowly (worst mu 1.0004 at ff_cold in that run). The bond
resistances are now fixed at 0.2 ohm (vdd) and 0.03 ohm (vss), the bench
takes under a minute a corner, and the worst mu is 1.0003 at ff_cold and
1.001 at ff_hot (0.5 nH and 0.3 nH), 1.015 at tt, a margin too thin to
keep. It costs 0.05 dB of noise figure (4.32 dB at ss_hot). Returning the cascode gate's
bypass to vdd as well gave 1.014, but it needs the drawn transconductor to
change, and was not taken. Resistive supply damping, a snubber at the
output, a larger Ls and extra decoupling each left mu under 1.

18. Slow start-up of the base law's core
----------------------------------------

The bipolar PTAT core of the base law is lifted from its zero state by
XMKS, about 0.25 uA from the constant-gm core into the diode side. That
current charges the base junctions of the 288 core units and the gates of
the 10 um mirrors on ptat_p, so after a 1 us supply ramp the base current
settles within 5% only 7.4 us (tt) to 13.4 us (ss_cold) after the supply
passes 90% (startup_law bench, bias block schematic). The bias row bench,
which read the base current 3 us after the ramp, read zero there, so the
base_current row now reads the law bench at 19 us.

- Attempt 1, a larger keep-alive. XMKS four times wider gave 8.4 us at
  ss_cold, and sixteen times stronger 6.4 us, but the 4 uA it then injects
  raised the base current by 12% at ss_cold and 5% at tt. Not kept.
- Attempt 2, smaller decoupling. XCPT and XCLP at 0.5 pF in place of 2 pF
  gave 12.5 us at ss_cold. The capacitors are not the cause. Not kept.
- Attempt 3, a start-up leg with a detector on nA (a weak pull-up, a sense
  nMOS on nA and a leg through 5 kohm rppd from ptat_p). With a 2 um by
  1 um sense device the detector released the leg at nA of 0.56 V, long
  before the core ran, and nothing changed. A 0.15 um by 8 um sense device
  gave 2.4 us at ss_cold, 2.2 us at ss_hot and 1.6 us at ff_hot, but 7.2 us
  at tt, and at ff_hot the leg stayed partly on and raised the base current
  by 6%. Not kept.

- Kept, a current-mode detector. XMLD copies the core current, XMLR sinks
  a fiftieth of the constant-gm core's current, and while the copy is the
  smaller XMLG drives tens of uA into nA through 10 kohm of rppd. The law is
  unchanged within 0.2%, and the extracted block settles in 4.37 us at tt,
  4.61 at ss_hot, 4.62 at ff_cold, 3.18 at ff_hot and 6.36 us at ss_cold.
  A kick four times stronger, a higher detector threshold and 0.5 pF in
  place of the two 2 pF decoupling capacitors each moved ss_cold by under
  0.3 us, because there the pair input still recovers from the kick after
  the core has settled, and i_base moves by 5% for 1.3 mV of it.

- Attempt 4, kept, a kick on ptat_p. Node waveforms at ss_cold showed the
  slow part was ptat_p itself: the 10 um mirrors put about 45 pF of gate
  on it, and the ratio side alone took 2.5 us to pull it from 0.86 V to its
  0.495 V. The detector's output now also drives an inverter (XMLIN,
  XMLIP) and an nMOS (XMLK) that pulls ptat_p down through 10 kohm of rppd
  (XRLK) while the core is off. The settled law is unchanged within 0.01%
  on the schematic. On the extracted block (`signoff run
  signoff/brolix_bias.toml`, 2026-12-25) the base current settles in 2.20
  us at tt, 3.76 at ss_cold, 3.37 at ss_hot, 2.88 at ff_cold and 0.24 us at
  ff_hot, so law_settle holds and left the pending list. A detector twice
  as sensitive (XMLR 1.6 um wide) gave 2.4 us at ss_cold but left law_det
  near mid-rail at the other corners, with XMLG partly on, and was not
  kept. The fault no_law_startup now also removes XMLK.

19. Empty current in the array dummies stalled the transients
-------------------------------------------------------------

The first drawing of the base law ringed the core array with 74 dummy
npn13G2, every terminal on vss. LVS drops them, but the extracted netlist
keeps them, and a self-heating HBT with no current gives the kit's thermal
limiter a NaN. The iip3 run took 10 minutes at tt and had not finished
after 30 minutes at ff_cold. The dummy sites are now left empty, which
keeps the array's pitch and its substrate ring, and the same two runs take
about 7 minutes together with unchanged figures (7.317 against 7.318 dBm
at tt).

20. Slow wake-up of the bias block on en
----------------------------------------

With the gating list in place (en low holds ptat_p, law_p, bias_p and
law_det at vdd and bias_n at vss), en rising restarts both cores with the
supply up. The wake bench (benches/bias_wake.sp) raises en at 8 us through
1 kohm and times i_base to within 5% of its value 14 us later. Schematic
figures come from a copy of the wake bench that also writes the node
waveforms, run with `signoff sim --schematic`.

- Gating and the ptat_p kick only: 2.23 us at tt and 3.17 us at ss_cold.
  ptat_p left vdd within 0.3 us, but law_p stayed at vdd until the pair's
  output arrived, 0.5 us after en at tt and 1.6 us at ss_cold.
- Attempt 1, kept, a law_p kick from the same detector. XMLB and XRLB
  (2 um nMOS, 10 kohm of rppd, as XMLK and XRLK) pull law_p down while
  kick_on is high. law_p now leaves vdd with ptat_p, but the wake-up moved
  only to 2.20 us at tt, 3.11 at ss_cold, 2.70 at ss_hot, 2.74 at ff_cold
  and 1.62 at ff_hot. The waveforms show the rest is ptat_p's own tail:
  after the kick releases, ptat_p sits 20 to 27 mV above its final level at
  tt and at the slow corners, and 22 mV below it at ff_cold, and settles
  with a time constant of about 0.7 us (about 50 pF of mirror gate against
  the diode's gm). i_base moves by 5% for about 2 mV of ptat_p at tt, so
  the tail alone costs 1.5 to 2 us. The settled law moved by under 0.02%
  at every corner, schematic and extracted.
- Attempt 1b, a higher detector threshold. XMLR 1.2, 1.6 and 2.0 um wide in
  place of 0.8 um gave 1.78, 0.78 and 1.26 us at tt but 2.77, 2.27 and
  0.84 us at ss_cold and 2.92, 3.07 and 3.21 us at ff_cold. The landing
  error changes sign between corners, so no width serves all five, and at
  2.0 um law_det ends 88 mV under vdd at ss_hot. Not kept.
- Attempt 2, stronger kicks. XMLK and XMLB 4 um wide and XRLK and XRLB
  halved to 10 um: 1.99 us at tt, 3.13 at ss_cold, 1.80 at ss_hot, 3.45 at
  ff_cold and 1.46 at ff_hot, and the off-state XMLB raised i_base at
  ff_hot by 0.49%. Not kept.
- Not yet tried, release from a pre-biased level. A replica diode of XMPB,
  switched onto ptat_p with a sink of half a constant-gm branch while
  law_det is low, would both set the landing level from the MOS core and
  halve the time constant during the kick. Its accuracy rests on the ratio
  of the two cores' currents over the corners.

On the extracted block (`signoff sim signoff/brolix_bias.toml wake`) the
wake-up is 1.45 us at tt, 4.71 at ss_cold, 2.60 at ss_hot, 3.71 at ff_cold
and 1.94 us at ff_hot, and the bias_wake row stayed on the pending list. The
first extracted run stopped at ss_cold with 'timestep too small' after
5 us with en low, where the core's npn13G2 idle at zero current in the
cold; the wake bench therefore runs at reltol 1e-3.

- Attempt 4, kept, a replica of the ratio side for a window after en. Two
  causes remained. The first is ptat_p's slow mode, about 50 pF of mirror
  gate against the diode's gm with a time constant of about 0.7 us. The
  second is law_det, whose 0.2 pF of drawn wiring was slewed by under 1 uA,
  about 1.4 us at ss_cold. The detector now runs at about 8 uA (XMLD 12 um
  by 2.5 um, XMLR 10 um by 1 um, a quarter of XMN1). It releases the kicks
  at 55 to 73% of the core's final current, and law_det ends 74 to 153 mV
  under vdd once the core runs (schematic). Three copies of XMPB (XMWB1 to
  XMWB3), 88 single-emitter npn13G2 with their bases on nA (XQW01 to XQW88)
  and R1/8 of rppd (XRW) form a copy of the ratio side at three times its
  current. With a density ratio of 32^0.375 it balances at the core's own
  ptat_p, and while it is tied on, ptat_p settles with a time constant of
  about 0.35 us at tt and ss_cold in place of 0.7 us. A transmission gate
  (XMWTN, XMWTP) ties it to ptat_p while the window is high, and a 200 um
  emitter switch (XMWS) turns it on with en (item 25). The window opens with
  en and closes after
  two ramps of about 0.1 uA from bias_p into 10 um by 10 um cap_cmim,
  0.8 us (ff_hot) to 2.0 us (ss_cold) after en on the schematic and 2.5 to
  6.0 us on the extracted block. With en low both ramps are held at ground,
  the window is shut, and XMWS leaves the replica without current.

The extracted figures of attempt 4 are given below. The wake-up comes from
`signoff sim signoff/brolix_bias.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5`,
the power-down current from the same run, and the base current at code 100
from `signoff sim signoff/brolix_bias.toml law` before and after the change.

.. table:: Bias block wake-up with the replica (extracted)

   ========  ============  ================  ==================  ========
   Corner    Wake-up us    Power-down uA     i_base before, uA   Change
   ========  ============  ================  ==================  ========
   tt        0.70          0.121             81.954              -0.006%
   ss_cold   1.20          0.004             18.749              -0.037%
   ss_hot    1.13          0.208             107.38              0.000%
   ff_cold   1.64          0.076             16.805              -0.018%
   ff_hot    0.38          0.940             139.52              +0.014%
   ========  ============  ================  ==================  ========

At codes 1 to 7 the base current moved by at most 0.037% at tt, ss_cold and
ff_cold. On the schematic the wake-up is 1.12, 1.89, 1.33, 0.46 and 0.88 us
in the same corner order. The window also opens on a supply ramp with en
held high, and the law_settle row gives 0.52 (tt), 1.31 (ss_cold), 1.73
(ss_hot), 1.44 (ff_cold) and 0.71 us (ff_hot). `signoff run
signoff/brolix_bias.toml -j 4` then passed DRC, LVS, every row and both
faults, and the bias_wake row has left the pending list.

When the window closes, ptat_p moves from the replica's balance to the
core's own. On the extracted block, 0.4 us after the window closes, i_base
is 3.9% under its final value at ss_cold, 2.4% under at ff_cold and within
1.1% at the other corners. This is inside the 5% band, but close to it at
ss_cold, and mismatch between the replica and the core is not simulated in
the bias_wake row.

In the amplifier, `signoff sim signoff/brolix.toml wake_up power_down
--corner C` at each corner gives the figures below, with both drawn blocks
extracted. The last column is the wake_law row, T1's current under -25 dBm
tones 10 us after en over the need at that corner. It is read under the
same tones as the need, because the tones raise T1's mean current by 10 to
13% over its quiet value.

.. table:: Amplifier wake-up with the replica

   ========  ============  ================  ==================
   Corner    Wake-up us    Power-down uA     T1 over the need
   ========  ============  ================  ==================
   tt        1.00          0.098             0.871
   ss_cold   1.22          0.004             0.923
   ss_hot    1.12          0.181             1.000
   ff_cold   1.64          0.062             0.891
   ff_hot    1.00          1.127             1.180
   ========  ============  ================  ==================

The gain is within 1 dB at the first window at every corner, so the T1
current sets the wake-up. With the base law's start-up fault planted, the
core stays off, i_base settles within 1.92 us at a wrong current and
wake_up holds, so that fault can no longer fail wake_up. T1 then runs far
above the need (2.15 times at tt under the tones), which the wake_law row
catches, so the fault is aimed at that row.

The failures met while building attempt 4 were these. Schematic figures
come from a copy of the wake bench that writes the node waveforms.

- The replica's emitter switch adds its resistance to R1/8. At 40 um wide
  the replica balanced 1.1 mV above the core's ptat_p at ss_cold, where
  i_base moves by about 10% per mV, and the wake-up was 2.83 us there. The
  switch is now 200 um wide and XRW 0.5% short of R1/8. Held on for good,
  the replica then moves ptat_p by +0.18 mV (ss_cold), +0.33 mV (ss_hot),
  -0.11 mV (tt), -0.30 mV (ff_cold) and -0.38 mV (ff_hot), and i_base by
  -1.2% to +2.2%, which is what the window leaves behind when it closes.
- A pull-up of replica_p to vdd outside the window let the transmission
  gate's leakage move the settled law by 0.4% at ff_hot. replica_p is now
  left on its own diodes, which keep it near ptat_p.
- XMLR at a fiftieth of the MOS core's current (10 um by 12.5 um) with the
  new XMLD released the kicks at about 4% of the core's current, and the
  wake-up grew to 2.65 us at tt and 3.47 us at ss_cold (schematic, 40 um
  switch). XMLR 10 um by 2 um and by 3 um were slower than by 1 um at four
  corners and equal at ss_cold.
- A second XMLR switched in for the window, to release the kicks nearer the
  final current, gave 0.81 us at tt and 0.40 us at ff_hot but 2.17 us at
  ff_cold, where the raised threshold passed the core's final current. It
  was not kept.
- The drawn ramps carry about 0.26 pF of wiring each, 0.13 pF of it between
  ramp1 and ramp2, so the extracted window is about three times the
  schematic one. Moving the timer's pMOS into the row next to the core row
  cut this to 0.20 pF and changed the wake-up by under 0.03 us, so it was
  not kept.
- A replica at six times the ratio side's current (176 units) settled 1.4
  times faster at ss_cold but, always on, moved i_base by 3.6% there. It
  was not kept.

Earlier builds of the same idea, which were not kept, showed that a replica
diode fed from the MOS core moved i_base by 55% at tt, an always-on copy
moved the law by 1.6 to 4.5%, and a replica switched at its source made the
wake-up slower (2.0 to 3.0 us).

21. Package stability lost with the split cascode
-------------------------------------------------

With the cascode split into groups A and B and the steering group S, each
gate bypassed to vss at its fingers, the package stability row fell to
0.9998 at ff_cold (5.15 GHz) and 0.9982 at ff_hot (7.85 GHz) in high gain,
at 0.5 nH on vdd and 0.3 nH on vss (`signoff run signoff/brolix.toml`,
extracted core). Low gain kept 1.034 or more. The vss bond carries both the
return of Ls and the output current, and the gate bypasses coupled it into
the cascode node.

- Attempt 1, more damping across Ls. XRLS at 150 ohm gave 0.9992 and
  0.9997 (ff_cold and ff_hot). Not kept.
- Attempt 2, XRLS at 100 ohm: 0.9981 and 1.0012. Not kept.
- Attempt 3, the three gate bypasses returned to vdd, which was the fix
  found before the split and not taken then. mu over the grid rose to 1.010
  at ff_cold, 1.0115 at ff_hot and 1.023 at tt in high gain (`signoff sim
  signoff/brolix.toml stability_package --samples 0`, extracted core), but
  the gain fell by 0.9 dB at tt (16.78 dB) and to 14.09 dB at ss_cold in
  the ac bench, and in the clean-clone run of `.ci/run` the transient gain
  after power-up (the function row of the specification) fell to 13.75 dB
  at ss_hot, under its 14 dB. Not kept, because it trades a row of the
  specification for an own row.
- Probes on copies of the extracted decks (Package stability: the cascode
  gate return) located the loop. At 7.85 GHz the vss node moves at 0.14 of
  the gate voltage, nearly in antiphase, because the vss bond carries the
  return of the input current. The gate capacitors pass it to the cascode
  gates, the cascode to x, and CM1 and M1's drain back to g. Series
  resistance in the vss bypasses, a share of the bypass on vdd, the gates
  bypassed to s and a separate bond for the bypasses each left ff_cold
  under 1 or cost more gain.
- Attempt 4, kept. All three gate capacitors on vdd, the only node on the
  die that moves less than vss, and CGS reduced from 400 to about 300 fF
  (14.1 um), which returns the gain that the move costs at the slow
  corners. On the extracted core (`signoff sim` at the five corners) mu
  over the grid is 1.0050 at ff_hot, 1.0067 at ff_cold and 1.0178 at tt,
  the lowest gain is 14.72 dB (ff_cold) and the transient gain 14.40 dB
  (ss_hot), S11 at most -16.2 dB and NF at most 4.16 dB. mu_package left
  the pending list. The margin is thin. The probes suggest 0.1 pF from g to
  vcas_b would lift ff_hot to 1.013, but it puts input signal on the
  cascode gate, and its effect on the cancellation was not run.

22. Two-tone runs timed out at ss_hot after a reset
---------------------------------------------------

ngspice's reset drops the klu option, so the second transient of the
two-tone decks ran on Sparse 1.3. With the gating and the split cascode
drawn, that run did not finish within 30 minutes at ss_hot, in the iip3
bench and in the model bench's transistor two-tone, where the first,
KLU, transient took 5.5 minutes. The decks now set the option again after
every reset.

23. Sign-off took longer than 30 minutes
----------------------------------------

With the modes built, `.ci/run` on a clean clone took 46 minutes. The
amplifier's spec group alone took 36 minutes for 15 960 s of simulation,
13 650 s of it in two-tone transients (iip3 at five corners and ten
mismatch samples, the model bench at five corners, iip3_off and iip3_low),
and the three configurations ran one after another. Three changes were
made.

- The two-tone decks of CI run at a 2 ps step in place of 1 ps. At tt the
  -25 dBm IIP3 moved by 0.001 dB and the -31 dBm one by 0.006 dB, in 190 s
  against 361 s (`signoff sim signoff/brolix.toml iip3 --corner tt`). A
  3 ps step moved the -31 dBm figure by 0.075 dB and was not taken. The
  trim sweep runs the iip3 bench, so it takes the new step from its next
  run. The decks of the needed current and of the curves keep 1 ps.
- Runs start in row order, so the own rows with the longest runs (the model
  at every corner, the modes) come first, and short rows fill the end.
- `make signoff` starts the configurations side by side, each on `JOBS`
  cores, and prints their logs when all have ended.

The spec group then needed 6 880 s of simulation (`signoff run
signoff/brolix.toml --only spec -j 4`, 29 minutes on four cores), with
the same figures as before to within 0.02 dB.

`.ci/run` on a clean clone of commit cd87f13 (2026-12-25), with the
machine's 8 cores to itself, took 39 min 26 s and 240 CPU-minutes, so the
30 minutes aimed for is still not met. The amplifier's spec group took
1596 s and its faults 482 s, one after the other. Of the spec group's
12 600 s of runs, the iip3 bench at five corners and ten mismatch samples
took 6 100 s, the model bench 1 700 s, the wake-up bench 800 s, iip3_low
700 s, the function bench 690 s and iip3_off 670 s. The stability bench at
ss_hot took 508 s of it, because its operating point needed slow dynamic
gmin stepping there, and higher iteration counts made that operating point
fall back to a transient, so they were not taken for every deck. The spec
group alone is over 26 minutes, so CI under 30 minutes needs less
two-tone work (the iip3 bench also runs the -31 dBm level, which no row of
that bench reads) or a faster operating point, neither of which is done.
The next run, on commit df233e7, took 34 min 23 s and 209 CPU-minutes,
with the spec group at 1394 s, the faults at 382 s and the stability bench
at ss_hot at 440 s.

Three more changes were then made, each checked against the CI run of
commit f885f97 (36 min 34 s), whose spec group took 1485 s and its faults
416 s.

- The iip3 bench, the model bench's two-tone and the chosen state of
  iip3_off run at -25 dBm only, the level that every row reads. The
  -31 dBm level of the chosen state gated nothing. Its last figures, from
  that run, were 7.50, 8.52, 6.60, 10.03 and 6.31 dBm at tt, ss_cold,
  ss_hot, ff_cold and ff_hot against 7.02, 8.50, 6.42, 9.89 and 5.89 dBm at
  -25 dBm, with IM3 slopes of 3.01 to 3.16. The bipolar-off state keeps both
  levels for the row im3_slope_off, and the chosen state's slope at tt is in
  the level sweep of the datasheet's curves. At tt the iip3, iip3_off and
  model figures are unchanged to the last digit printed (iip3 7.0243 dBm,
  benefit 3.0285 dB, model error 0.1777 dB; `signoff sim
  signoff/brolix.toml iip3 iip3_off model --corner tt`), and the iip3 run
  took 138 s against 190 s.
- The stability and package stability decks use KLU. At ss_hot the low-gain
  operating point that took over 7 minutes of gmin stepping with Sparse 1.3
  converged in seconds, both benches took 58 s together, and every figure
  (k, delta, mu in both modes, over the package range too) equals the CI
  run's at ss_hot and ff_cold. KLU on the wake-up bench moved t_ic in the
  third digit (0.7648 against 0.7633 us at tt) and took 128 s alone against
  149 s for the CI run's Sparse run on a full machine, so no saving was shown
  and it was not taken there.
- The own rule check, about 4 minutes on one core for the bias block, runs
  beside the sign-off instead of before it (`make checks`).

`.ci/run` on a clean clone of commit 897eba2, with the 8 cores to itself,
then took 23 min 33 s: the amplifier's spec group 1000 s, its faults 372 s,
the bias block's spec group 369 s. Every figure in the amplifier's
values.csv equals that of the run of commit f885f97, and the three
configurations ended as before (SIGNOFF OPEN on iip3_over_bipolar_off
alone, and SIGNOFF PASS twice).

The compact bias block brought the time back over 30 minutes. The
clean-clone run of commit ad85442 took 31 min 44 s, with the amplifier's
spec group at 1519 s against 1000 s. The cubic bench at ss_cold took 505 s
against 57 s, because Sparse 1.3 needed gmin stepping at every point of
its sweep with the new extraction (singular matrices at the output
mirror's inner nodes no_low and law_low), and the package stability bench at
ss_cold took 334 s, falling back to a transient operating point. With KLU
the cubic bench at ss_cold took 15 s with the same figures to five digits,
so it now selects KLU.
The clean-clone run of commit 2d75de6 with that change took 27 min 45 s,
with the spec group at 1257 s and the faults at 366 s, and ended as the run
of commit ad85442 did.

24. The model sweeps stopped at ff_hot and at 10 C
--------------------------------------------------

The model sweep gave 22.87 and 23.73 dBm at ff_hot for codes 000 and 010,
against 3.38 and 5.69 dBm from the transistors, and no figure at 10 C and
1.08 V. Those runs were made on the circuit before the modes. Since the
modes, `make model-sweeps` did not run at all, because the model bench
copied the iip3 deck's relative include of benches/modes.spice into a run
folder where it does not resolve. The model bench now resolves every
remaining include from the project. On the current circuit at the 2 ps
step the three points give 3.08 dBm (ff_hot, 000), 5.16 dBm (ff_hot, 010)
and 5.77 dBm (tt, 10 C, 1.08 V), from `signoff sim
scripts/model_sweeps.toml model_trim` at those points. The cause of the
earlier outliers was not found. The whole sweep was then re-run on the
current circuit (Model sweeps, 2026-12-25). ff_hot now lies between 3.08
and 5.19 dBm, but the point at 85 C and 1.32 V gave no figure, because the
model's two-tone stopped after 57 ps with 'timestep too small' at node
gain_low. That point stays open.

25. Operating points failed with the replica's emitters open
------------------------------------------------------------

The wake-up replica was first switched at its emitters by the window, so
once the window had closed, and in every DC operating point, its 88
npn13G2 units idled at zero current, as the array dummies of item 19 did.
In `signoff run signoff/brolix.toml` on commit 74ff1f9 the model bench's
transistor run at tt stopped because its operating point fell back to a
transient, the cubic bench at ss_cold found a wrong operating point
(M1's cubic +377 mA/V3 against -36 mA/V3), the iip3 and iip3_off benches
at tt converged only through the transient fallback, and the package
stability bench took 615 s at ff_hot against 72 s before the replica.

XMWS now follows en, so the replica keeps its own current (about 30 uA at
tt) while the amplifier is on and is tied to ptat_p only for the window.
With that change `signoff sim` gives M1's cubic as -36.1 mA/V3 at ss_cold,
the package stability bench at ff_hot finishes in under 2 minutes with mu
1.0022, the model bench at tt agrees within 0.18 dB, the iip3 operating
point at tt converges by gmin stepping, and the wake-up, the power-down
current and the settled law at code 100 are within 0.1% of the figures
of item 20.

26. The model's block sweep stopped at ss_hot
---------------------------------------------

In the CI run of commit cd87f13 the model bench gave no figure at ss_hot.
Its block simulation holds every net of the transconductor at the
amplifier's operating point and sweeps M1's gate with the drain and body
offset, and the first point of each offset sweep failed at T1's internal
collector (gmin and source stepping and the transient fallback all
failed), so all 17 sweeps were dropped. The operating point there differed
from the previous run by microvolts, so the failure is numerical. The block
deck now runs with itl1 and itl6 at 1000 and 100 gmin and source steps.
Re-run on the saved ss_hot deck, all 17 sweeps finish, and `signoff sim
signoff/brolix.toml model --corner ss_hot,tt` gives 0.20 dB at ss_hot and
an unchanged 0.18 dB at tt. The CI run of commit df233e7 gives the same at
all five corners.

27. A one-pin track in the redrawn bias block
---------------------------------------------

The bias block was redrawn into 401.8 by 245.5 um (98 640 um2, against
607 430 um2 before). The patched copy of the planted fault no_law_startup
then failed DRC rule M3.d (minimum area), because the fault leaves law_kick
with one pin and its Metal3 track shrank to a 0.3 by 0.3 um square under
its single via. Every track now runs 0.3 um past its outer vias, so a track
with one pin still meets the area rule, and both fault copies pass DRC and
LVS. The redraw moved i_base at code 100 by 0.8 to 2.0% (137.6 to
140.4 uA at ff_hot), the spread of i_base at -40 C and 1.32 V from 5.1 to
3.9%, and bias_wake at ff_cold from 1.55 to 1.57 us, and IIP3 at tt fell
from 7.04 to 6.94 dBm (`signoff sim signoff/brolix.toml iip3 --corner tt`).

28. Package stability and an ss_hot operating point after the redraw
--------------------------------------------------------------------

The first clean-clone CI run with the compact bias block (commit 2fb4b3d)
failed on two rows and one fault. mu over the package range fell from
1.0023 to 0.9997 at ff_hot (0.5 nH supply bond, 0.3 nH ground bond,
8.05 GHz). Putting back the old layout's port capacitances of the bias block
in the extracted netlist (i_gate and i_base to vss and vdd) gave 0.9986,
and 60 fF more from vdd to vss gave 0.9995, so neither is the cause, and
the parasitic that moved it was not found. The damping resistor across Ls
was lowered from 200 to 160 ohm (XRLS 3.25 um wide). With it mu is 1.0019
at ff_hot and 1.0039 at ff_cold, gain at ff_cold 14.68 dB against 14.70 dB,
and NF at ss_hot 4.18 dB against 4.17 dB (`signoff sim signoff/brolix.toml
ac noise stability_package --corner tt,ss_hot,ff_cold,ff_hot`). The margin
stays thin.

The iip3 bench gave no figure at ss_hot, because KLU's operating point
failed with a singular matrix at law_low, and gmin and source stepping and
the transient fallback failed too. Higher iteration counts did not help.
The same deck with Sparse 1.3 converged and gave 6.37 dBm in 194 s, so the
iip3 bench no longer selects KLU. The planted fault no_startup also stopped
applying, because its layout hunk named a row of the old bias layout, and
it was moved to the new row list, where it still makes startup_current fail
(0.30 uA at tt).

29. A mismatch sample stalled with the passive leaves drawn
-----------------------------------------------------------

The tank, match and load were split into their coils and drawn leaves of
kit devices (brolix_tank_caps, brolix_match_caps, brolix_load_caps), each
with its own configuration that ended SIGNOFF PASS with DRC, LVS, its row
and, for the match, a planted layout fault. At tt with the leaves extracted
the gain was 16.93 dB, S11 -19.6 dB and IIP3 6.87 dBm, against 17.08 dB,
-19.2 dB and 6.95 dBm with their schematics. In the first clean-clone CI
run with the leaves (commit 79d6a23) the iip3 bench of mismatch sample 1 at
tt was still running after 15 minutes on Sparse 1.3, against about 4
minutes for every sample before, so the run could not end inside the
30 minutes that a run may take. The run was stopped and the leaves were
taken back out of main (commit 58f9056) until the stall is found. Their
work is in the history at commit e3e26c5.


30. Gain under 14 dB with slow transistors and fast capacitors
--------------------------------------------------------------

At the crossings ss_cold_bcs and ss_hot_bcs the ac bench gave 13.74 and
13.91 dB at 2.40 GHz on the extracted core (`signoff run
signoff/brolix_crossings.toml` on commit 02adbb5). The load tank was
1.2 nH with a 2.97 pF cap_cmim, so cap_cmim was 85% of the tank
capacitance and its +-10% corner moved the peak from about 2.36 to
2.59 GHz. The loaded Q near 8.6 then put the far band edge 3.5 dB under the
peak at the corner where the ss devices give the least gm. Re-centring Ct
alone would have traded this against ss_cold at 2.48 GHz (14.73 dB) and
left about 14.2 dB at both.

The fix is a larger coil at the same parallel resistance, so that the loaded
Q falls and cap_cmim is a smaller share of the tank. The attempts were run
with `signoff sim` on a working copy of the circuit whose load sizes were
deck parameters, at the five corners and the six crossings.

- Lout 1.5, 1.8, 2.1 and 2.4 nH with Ct re-centred and Rl set for 158 ohm.
  The lowest gain over the eleven cases rose from 13.74 dB to 14.68, 15.24,
  15.55 and 15.85 dB. IIP3 at tt fell from 6.95 to 6.54, 6.49 and 6.38 dBm
  (1.8 to 2.4 nH) and the IIP3 over the bipolar-off core from 2.95 to 2.88,
  2.89 and 2.83 dB, so 2.4 nH was left out. mu over the package range fell
  from 1.004 to 0.990 at ff_cold with 1.8 nH and to 0.986 with 2.1 nH, near
  8 GHz with the 0.3 nH ground bond, because the smaller Ct leaves a higher
  output impedance there. The damping across Ls at 118 ohm gave only 0.994.
- Part of the tank loss moved in series with Ct (1, 2 and 3 ohm, with Rl
  raised to keep 158 ohm). mu over the package range at ff_cold rose to
  1.020, 1.050 and 1.080 with 1.8 nH, and the lowest gain over the eleven
  cases was 15.36 to 15.53 dB.

The load kept is 1.8 nH, Ct 34.8 um with a 2 ohm rsil in series, and Rl
856 ohm. Its single-corner runs give 15.88 and 15.58 dB at ss_cold_bcs and
ss_hot_bcs, IIP3 6.68 dBm at tt with 2.94 dB over the bipolar-off core, NF
4.24 dB at ss_hot against 4.18 dB, and mu over the package range 1.032 at
ff_cold and 1.056 at ff_hot. The crossing configuration now holds the gain
row at both crossings in CI.

The package-stability bench then stopped at ff_hot and ss_hot, because
KLU's operating point met a singular matrix at T1's internal base in high
gain. With 1 Tohm shunts on every node (option rshunt) it converged there,
and at ss_hot gave mu 1.0969 and 1.0975 in both modes, as Sparse 1.3 does.
In the CI run of commit 1e92ff4 signoff noted that the high-gain operating
point at tt still came from ngspice's transient fallback. With 10 Gohm
shunts it converges directly at tt, ff_hot and ss_hot, and mu is 1.0679 at
tt against 1.0680 with Sparse 1.3 and 1.0558 at ff_hot against 1.0559 with
the 1 Tohm shunts.

31. A solver note inside a printed figure
-----------------------------------------

In the CI run of commit 1e92ff4 the model bench gave no figure at ff_hot,
with "op: bias_base was not printed". Its runner sent ngspice's stdout and
stderr into one log, and a "Starting dynamic gmin stepping" note on stderr
was written between the first letter of the printed line and the rest. The
runner now keeps stderr in its own file, searches both for errors and reads
figures from stdout alone. Two tests cover it, a deck whose printed
figures are read back and a deck whose only error goes to stderr with exit
code 0. `signoff sim signoff/brolix.toml model --corner ff_hot` then gives
4.65 dBm for the model against 4.58 dBm for the transistors.

32. CI over its 30 minutes with the 1.8 nH load
-----------------------------------------------

The clean-clone CI run of commit bce106c took 38 min 42 s. Besides the
model bench, which now finishes at ff_hot, the ac and noise benches took
about 7.5 minutes each at ff_hot, almost all of it in gmin stepping for the
low-gain operating point with Sparse 1.3 (140 s of 146 s in a lone run).
With 10 Gohm node shunts (option rshunt) that operating point converges in
3 s, the gain and NF at ff_hot and tt stay within 0.002 dB, and the
low-gain gain and NF within 0.005 dB.

The clean-clone CI run of commit d5d8048, with the shunts, still took
44 min 23 s, 1978 s of it in the amplifier's rows and 634 s in its planted
faults. No ac or noise run took over a minute there. The longest runs were
the bipolar-off two-tone at tt (730 s), the model bench at ss_hot (617 s),
and the two-tone at ss_hot (601 s), against 194 s for that deck alone on
the circuit before the 1.8 nH load (item 28). CI stays over the 30 minutes
aimed for, and this is not mended.
