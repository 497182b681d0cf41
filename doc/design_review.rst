Design review of the plan
=========================

The plan of Brolix was reviewed before any design work by reviewers who read
only the specification and the plan. They worked cases by hand from the kit's
model cards and reported the faults below, each with a failing case. A second
reading of the plan added cases S1 and S2. The table gives the case, its
severity, the fix taken, and the bench or row that covers it now.

.. table:: Faults found in the plan

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Fix                                             Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   R1    -25 dBm tones put 30 to 48 mV on the gate, so   high      T1 is driven through a divider from g to s,     iip3 prints t1_ic_ua and t1_vcb_min_v at
         a base driven at the full gate voltage leaves             with I_Q sized for the reduced drive. Rc        every corner; own rows t1_vce and
         its cubic range and rectifies its bias                    keeps its drop under 0.2 V.                     im3_slope_off; level sweep at tt (make
                                                                                                                   curves)
   R2    Divider and tank returned to vss give T1 a      high      Divider, tank, and both bias decoupling caps    iip3_over_bipolar_off at tt
         drive that leads vgs of M1, capping the                   return to s.
         benefit near 4 dB
   R3    A cubic model cannot meet the 1.5 dB            high      Model of at least 5th order per device          model_agreement (pending, model not built)
         agreement near a null                                     (not built yet)
   R4    Needed I_Q falls below the lowest DAC code      high      M1's cubic taken from a PSP sweep at its drawn  cubic bench (m1_g3_ma_v3), make trim-sweep,
         when sized from a strong-inversion cubic                  size. Codes 001 to 111 span 0.6 to 1.4 times    iip3_over_bipolar_off
                                                                   the transistor two-tone optimum.
   R5    M1's current swing exceeds its bias at          medium    Input Q near 1 through CGS (300 fF). The        own row m1_swing at every corner
         ss_cold                                                   swing is printed at every corner.
   R6    The held trim code drifts with the rppd         medium    The base law sets i_base over temperature,      iip3 and own row law_held at every corner;
         corner                                                    supply and corner (Base current law). The       Trim sweep
                                                                   held code is within 0.90 dB of each corner's
                                                                   best.
   R7    Start-up rows passed without proving            medium    Start from the zero state, 1 us ramp for        startup_time, startup_current, fault
         start-up                                                  settle_us, no figure unless the start-up leg    no_startup
                                                                   is off, 20 us ramp as a second case.
   R8    rf_out had no DC path                           medium    rf_out sits at vdd through Lout, no series      every bench's operating point, function
                                                                   output capacitor.
   R9    An IM3 floor on a linear circuit proves         medium    nfreqs 40, a missing harmonic voids the run,    tests/test_measure.tcl
         nothing                                                   the IM3 reader is tested on a B-source with a
                                                                   known cubic at -70 dBc.
   S1    At IC 4 M1 loses its negative cubic when the    high      M1 is 60 um wide (5 um fingers), so its cubic   own row m1_cubic at every corner, m1_swing
         current falls at ss_cold, and the swing                   stays negative at 3.7 mA and -40 C (a PSP
         exceeds 60% of the bias                                   sweep gave -24 mA/V3), and CGS holds the input
                                                                   Q.
   S2    An emitter tank resonant at 4.88 GHz feeds      high      The tank resonates near 3.6 GHz with 0.13 nH    own row tank_feedback at every corner
         back the second harmonic and removes T1's                 and 15 pF, so gm of T1 times its impedance
         cubic                                                     stays under 0.05 at 80 MHz, 2.44 and 4.88 GHz.
   ====  ==============================================  ========  ==============================================  ==========================================

Review of the phased divider
----------------------------

The divider that drives T1 was changed during the first cut (see the design
failures, item 1), so the change was reviewed in the same way, by hand, from
the specification, the plan and a description of the change. The description
given to the reviewer claimed a divider ratio k of 0.45 with a 40 deg lead, which a later
probe showed to be wrong for the chosen values. The cases are below with their
status.

.. table:: Faults found in the change

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Status                                          Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   C1    Cb, Cd and Rb give k near 0.7 with under        high      Held. A probe gave 0.68 at 12 deg, and the      iip3 prints t1_ic_ua and t1_vcb_min_v
         21 deg of lead, not 0.45 at 40 deg, so T1 is              comment was corrected. I_Q comes from the       at every corner; trim sweep
         driven to 1.0 to 1.3 phi_t and rectifies                  two-tone sweep, not from k. Rectification
                                                                   raises T1's mean current to 250 uA at code
                                                                   100 (0.16 V on Rc at tt). Drive at -40 C
                                                                   stays open.
   C2    A drive lead turns IM3 by the same angle, so    high      Does not hold for the chosen values. The        iip3_over_bipolar_off at tt
         40 deg cannot correct 80 deg and the benefit              transistor runs give 9.7 dB of benefit at tt.
         stays under 2 dB                                          The case rested on the wrong 40 deg figure.
   C3    The lossy divider adds about 19 ohm of series   medium    Held. NF at tt rose from 2.3 to 3.5 dB          nf and gain at every corner (pending at
         loss at the gate, costing noise and gain                  with the 286 ohm Rb. The gain and nf rows       ss_hot)
                                                                   miss at the slow corners and stay pending.
   C4    A tank resonant at 3.6 GHz does not suppress    low       Kept as it is. Case S2 shows that a tank        own row tank_feedback
         the second-order term at 2f0                              resonant at 2f0 removes T1's cubic, so the
                                                                   tank is held below 0.2 of 1/gm at 80 MHz,
                                                                   2.44 GHz and 4.88 GHz.
   ====  ==============================================  ========  ==============================================  ==========================================

Review of the first cut
-----------------------

The first cut was read and run again as it landed, with independent two-tone,
S-parameter and noise decks. Four faults were found. The table gives the
case, its severity, the fix and what covers it now.

.. table:: Faults found in the first cut

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Fix                                             Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   F1    With a 1 nH bond wire, IIP3 fell from 11.5 to   high      Every RF bench feeds vdd through 1 nH and       every RF row; S12 and K in the stability
         9.1 dBm at tt, S12 rose to -26 dB and mu fell             0.2 ohm. About 34 pF of decoupling in series    bench (design failures, item 7)
         to 0.98 at ff_cold                                        with 5 ohm damps the bond-wire resonance.
   F2    S11 magnitude 1.000 and mu 1.004 at 10 GHz at   high      The cause is the coupling from g to the         k_factor, delta and own row mu_20ghz
         ff_cold                                                   cascode node, not the tank. CM1 is 150 fF,      (0.1 to 20 GHz) at every corner on the
                                                                   the value the extracted core needs.             extracted core (item 8)
   F3    Gain, NF and function missed at the slow        high      Weak-inversion constant-gm core, M2 180 um,     gain, nf, function at every corner
         corners (11.7 dB, 5.10 dB)                                M1 80 um, Rl 1.1 kohm, Ct re-centred.           (item 9)
   F4    The held code was not shown to hold the         medium    Trim sweep at five corners (make trim-sweep).   Trim sweep, commit ba4d989; own row
         cancellation across corners                               With the base law refitted, the held code is    law_held
                                                                   within 0.90 dB of each corner's best.
   ====  ==============================================  ========  ==============================================  ==========================================

Review of the changed bias law and supply isolation
---------------------------------------------------

The bias law, the supply decoupling and the new device sizes change the
architecture, so they were reviewed once by a reviewer who read only the
specification, a description of the change and the changed netlists, and who
ran the project's benches and own decks on the schematic. The review was run
after the change had been simulated, not before. Its cases are below.

.. table:: Faults found in the changed design

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Status                                          Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   N1    IIP3 over the bipolar-off core is 5.0 dB at     high      Open. Four attempts are recorded (design        iip3_over_bipolar_off, pending with its
         tt on the schematic (8.68 against 3.66 dBm),              failures, item 10). The extracted core gives    best figure
         under the 6 dB row                                        3.29 dB after the stability fix.
   N2    The held code loses the cancellation away from  medium    Fixed by the base law (Base current law). The   Trim sweep, commit ba4d989; own row
         tt. At ff_cold code 100 gives 4.14 dBm against            refitted law gives 12.34 dBm at ff_cold, and    law_held
         4.61 dBm with the bipolar branch off                      the held code is within 0.90 dB of each
                                                                   corner's best.
   N3    The damping resistor is 5 ohm and Rl 1.1 kohm,  low       Fixed. Comments and the failure notes give the  netlist comments
         not 3 ohm and 1.04 kohm, and six netlist                  drawn values.
         comments were stale
   ====  ==============================================  ========  ==============================================  ==========================================

The reviewer found no fault in the headroom at the slow corners (M1 keeps
0.363 V of vds and the base DAC 0.246 V at ss_cold), in T1's collector voltage
(at most 1.43 V on a 1 ns supply ramp at ff_cold), or in start-up on 0.1, 100
and 1000 us ramps at all five corners. The worst crossing for gain was
14.49 dB (ss_cold with passives and HBT at bcs) and for noise 4.34 dB (ss_hot
with rppd at bcs), both on the schematic before CM1 was raised.

Review of the second base current law
-------------------------------------

The steered-tail law for i_base (Base current law) changes the architecture,
so it was reviewed before it was built, by a reviewer who read only the
specification, the description of the law with its device list, the bias
block with the change and the transconductor it feeds. The reviewer ran the
bias block alone in ngspice with an npn13G2 diode of two emitters as its
load, at the eleven points of the needed-current table, at codes 000, 001,
100 and 111, on 200 us supply ramps, over fixed-seed mismatch sets and from
the supply in AC. No IIP3 was simulated in the review, so the IIP3 cost of
each case is not measured. The sizes reviewed are those of the first fit.
Every case is open, because the law is not built yet.

.. table:: Faults found in the second base current law

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Fix                                             Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   L1    At tt, 1.2 V and -40 C, 40 fixed mismatch       high      XQA and XQB built from repeated unit devices    mismatch run of the bias block, 40 seeds
         seeds at code 100 give i_base of 17.4 uA mean             in common centroid (eight of each gave 14% in   at tt -40 C and at ss_cold, with a limit
         with a sigma of 6.3 uA (36%), 5.5 to 35.4 uA.             20 seeds, about 32 of each are needed for 7%),  on the sigma set before the law is built
         The HBT mismatch of the PTAT core gives 32%,              and a limit on the sigma at -40 C
         because the pair input is a small difference
         of two terms near 0.3 V
   L2    The transistor-level pair is only 72% steered   high      Refit on the block with x read as the log of    bias block DC bench at the eleven points,
         at 27 C (x of 0.95, rising 0.035 a K,                     the current ratio of the pair, every point      then the iip3 bench at five corners
         against the 0.055 of the law), so scaled to               within 0.82 to 1.23 of its need at the code
         93 uA at tt the fast corners and tt -40 C sit             chosen at typical
         at 1.34 to 1.37 of their need
   L3    The output mirror XMO1 and XMO2 in weak         high      Cascode XMO2 or lengthen both, gain within 3%   bias block DC bench, XMO2 over XMB current
         inversion sees 0.25 to 0.41 V on its input and            of unity
         0.60 to 0.97 V on law_p, so its gain runs
         from 1.05 (ss_hot) to 1.45 (ff_cold) and
         undoes part of the supply term
   L4    The supply term has no effect at 27 C. From     medium    Let the supply term scale the tail or the DAC   crossing runs of the iip3 bench at tt
         1.08 to 1.32 V at tt, i_base moves from 73.8              reference as well as the tap, or list tt at     1.08 and 1.32 V
         to 74.9 uA while the need falls from 96 to                1.32 V as a miss of the crossings
         67 uA
   L5    At 85 C the level is PTAT over XR1 alone, so    medium    Cancel the rppd corner in the tail current,     bias block DC bench and the iip3 bench at
         ff_hot gets 1.36 times the current of ss_hot              with ff_hot within 1.15 of ss_hot               ss_hot and ff_hot
         where the need rises 1.06 times
   L6    No node of the law is decoupled. A supply       low       Decouple ptat_p and law_p to vdd and give gA    AC run from vdd to i_base, 1 kHz to
         ripple at 100 MHz moves i_base by 8.0 of its              and gB equal capacitors                         100 MHz
         value per volt at tt -40 C, against 2.7 with
         the present law
   ====  ==============================================  ========  ==============================================  ==========================================

The reviewer found no fault in start-up on 200 us ramps at ss_cold and
ff_cold, in headroom at 1.08 V and -40 C (at least 0.24 V on every pMOS and
0.27 V on the DAC) or in the code steps.

Review of the landed core
-------------------------

The landed design was run again as a new user would run it, on a clean
clone with an empty home folder, together with checks that do not use the
project's benches (a package supply path of 1.5 nH and 0.3 ohm in vdd and
0.15 nH in ground, on the schematic and on the extracted netlists). Their
figures agreed with the project's within 0.6 dB on IIP3 and 0.05 dB on NF.
Five faults were reported, and the probes of the earlier review of the drawn
core at the cascode node (case G1) were recorded with them.

.. table:: Faults found in the landed core

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Fix                                             Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   P1    `make` on a fresh clone measured nothing and    high      make builds the layouts and the model, runs     .ci/run runs make with the ac and power
         exited 0: every bench stopped on the missing              the benches at tt in one signoff sim call and   benches on the clean checkout before
         GDS and the loop returned grep's status                   fails when a bench gives no figure              make test
   P2    The held code does not hold the cancellation.   high      Base law built, drawn, and refitted to the      own row law_held at every corner; Trim
         Delivered over needed T1 current at code 100              re-measured need (Base current law). T1         sweep, held code within 0.90 dB of each
         is 0.65 to 3.3, and the held code is 2.43 dB              current over need 0.8 to 1.25 in CI.            corner's best
         short of the best at ss_cold
   P3    Thin margins at the crossed corners: gain       medium    Open. The crossings are not re-run with the     make crossings (Crossed corners), not
                                                                   drawn law. The review of the law found it low   re-run
                                                                   at the crossed cold corners (case B4), which
                                                                   keeps T1 from adding to M1's cubic there.
         14.35 dB at ss_cold_bcs, M1's cubic -4.0
         mA/V3 at ff_cold_wcs, close to the sign
         change, where a base law with a MOS-corner
         term moves T1's current
   P4    With a vdd bond up to 2 nH and a vss bond up    high      An rppd across Ls damps the shared source       own row mu_package (stability_package, 3
         to 0.3 nH, ports on the board side, mu fell               return (160 ohm since the bias block was        by 3 bond grid, 0.1 to 20 GHz) at every
         to 0.994 near 8.3 GHz at ff_cold and ff_hot               redrawn, design failures item 28), and the      corner
                                                                   cascode gate capacitors return to vdd with
                                                                   CGS at 300 fF. Worst mu 1.0019 (ff_hot), thin.
   P5    The need falls with the supply at -40 C (28.9   medium    The law's tap takes a supply and MOS-corner     Needed base current record; bias_law bench
         to 14.7 uA from 1.08 to 1.32 V at tt), which              term (XMSU). After the refit it falls from
         a law of temperature and resistor corner                  27.6 to 18.6 uA at -40 C, 0.86 and 1.19 of
         alone does not follow                                     the re-measured need (case B3).
   G1    The benefit over the bipolar-off core           high      None within the nMOS cascode. The row stays     iip3_over_bipolar_off, out of reach, with
         plateaus near 7 to 8 dBm on state: the                    unmet with its best figure, 3.29 dB.            the records of its attempts
         cascode node swings as much as the gate
   ====  ==============================================  ========  ==============================================  ==========================================

Review of the base law as built
-------------------------------

The base law with its mismatch sizing changes the bias block, so it was
reviewed before it was drawn into the product, by a reviewer who read only
the specification and the changed design. The reviewer ran the bias block
schematic at the five corners, at typical process off them and at the
crossed corners, and the need bench at two crossed corners. The start-up
detector that answers case B1 was added after the review.

.. table:: Faults found in the base law as built

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Fix or status                                   Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   B1    i_base settles 4.7 to 13.5 us after 90% supply  high      A current-mode detector gates a large kick      own rows law_start, law_start_slow and
         on a 1 us ramp, so benches that read at 2 to 4            into the core and a pull-down on ptat_p until   law_settle, fault no_law_startup
         us see no base current                                    the core runs. Settling is now 0.24 to 3.76 us
                                                                   (extracted). base_current reads the law bench
                                                                   at 19 us.
   B2    The settled law (16.6 to 138.4 uA) lies         high      The window is set for the new law, 12 to        base_current in the bias block sign-off
         outside the old base_current window of 38                 160 uA, as a check that the law runs. The
         to 119 uA                                                 per-corner check is law_held.
   B3    tt, 1.08 V, -40 C gets 0.745 of its need        medium    XRA, XRBt, XMT and XMSU refitted to the nine    Base current law, section 3; law_held;
                                                                   re-measured needs: 0.86 to 1.19 of the need     Trim sweep
                                                                   on the DC bench.
   B4    At ff_cold_wcs the law gives 0.49 of its need   medium    Open. A supply term referred to a resistor      crossings, not re-run
         and at ss_cold_bcs 0.79, because XMSU's lift              ratio is the proposed fix.
         is a current into an absolute resistance
   B5    The output mirror gain runs from 1.025 to       medium    Open                                            bias_law bench prints mirror_gain with its
         1.205 and rises with the supply                                                                           design probes
   B6    The tail XMT leaves saturation at ss_hot        low       Open                                            none yet
         (vds 0.207 against vdsat 0.251 V)
   B7    The mismatch row runs only at tt, 1.2 V, and    low       The row now runs at 1.2 and 1.32 V, both at     base_current_spread
         not at the worst point                                    -40 C: 3.83% at 1.32 V on the extracted block
                                                                   (signoff sim of the law bench, 10 samples, on
                                                                   2026-12-25). Mismatch runs at typical process
                                                                   only; ff_cold_wcs gave 7.8% on the schematic.
   ====  ==============================================  ========  ==============================================  ==========================================

The reviewer found no second stable state, no fault in the headroom at
1.08 V and -40 C on the slow corner, and a spread of i_base under 10% at
every -40 C point run.

Review of the power-down and gain-step modes
--------------------------------------------

The two modes change the architecture, so their design (Power-down and
gain-step modes, as drawn up) was reviewed twice before it was built. The
first review of the plan found the four faults below.

.. table:: Faults found in the plan of the modes

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Fix or status                                   Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   D1    With bias_p held at vdd the start-up leg        high      XMEL in series with the leg, gated by en; the   pd_current, wake_up
         conducts whenever its detector sees the core              detector stays free
         off: 98.5 uA at tt, 127 uA at ff_cold
   D2    XMSU with its gate at vss draws 2 to 3 uA at    high      XMSU's gate from en_n; XMEC in series with      pd_current at every corner
         tt and 5.4 uA at ff_cold; XMN2 leaks 4.3 uA               XRCORE, gated by en
         at ff_hot through XRCORE with bias_n at 0
   D3    T1 moves the gain by only 0.23 dB (code 000     medium    The wake-up row also holds i_base within 5%,    wake_up, wake_law, fault
         against 100 at tt), so a gain-only wake-up                and wake_law holds the woken T1 current to the  no_law_startup_wake on wake_law
         test passes with the PTAT core dead                       need, because a dead core settles in time at
                                                                   a wrong current
   D4    A switch in series with a cascode gate puts     high      Only each gate's DC feed is switched, and each  mu_low, mu_pkg_low
         135 to 250 ohm in front of about 180 fF, a                group has its own decoupling at its fingers
         corner near 4 GHz, where mu is 1.031
   ====  ==============================================  ========  ==============================================  ==========================================

A second, fresh reviewer then read only the specification and the design
as drawn up, built the gating and the split cascode as a schematic
prototype, and worked the cases of the plan at the worst corners. The
reviewer found no fault in the start of both cores from the zero state
(ss_cold, ff_hot), in the current with en low (0.80 uA at ff_hot, 0.095 uA
at tt), in mu in either gain mode (lowest 1.072 at ff_cold, schematic), or
in switching gain_low with a -25 dBm tone present at ff_hot (supply within
its tone ripple, neither start-up circuit fired). The faults found are
below.

.. table:: Faults found in the modes as drawn up

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Fix or status                                   Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   M1    After en rises with the supply up, i_base       high      ptat_p kick (built with the base law), a law_p  wake_up, bias_wake
         reaches 5% of final at 6.04 us (ss_cold),                 kick, a faster law detector and a timed
         4.50 us (tt) and 3.66 us (ff_hot) against 2               replica of the ratio side on ptat_p
         us; ptat_p carries about 5400 um2 of gate
   M2    XM2S drains into vdd, so the admittance at x    medium    The design text is corrected, and the low-gain  iip3_low, s11_low
         rises in low gain: the phase at x moves by                cancellation has its own two-tone row
         14.7 degrees at ff_hot and S11 there from -34
         to -21 dB
   M3    The step is 10.03 dB at ss_hot, 2.48 GHz, on    medium    Group A at 8 fingers and B at 28 (13.1 dB       gain_step
         the schematic with a 9 to 27 split                        nominal)
   M4    The package stability grid runs only in high    low       Own row mu_pkg_low; pd_current read from a      mu_pkg_low, pd_current
         gain; pd_current was planned as an operating              transient; the fault's wording names the 15
         point; the fault's text says every DAC unit               units at code 100
         stays on
   M5    The node list with en low is wrong: nA rests    low       Design text corrected; none of these nodes      pd_current
         at 0.32 to 0.44 V, the source of XMST floats              drives a gate, and the total is 0.80 uA at
         at 0.86 to 0.90 V                                         ff_hot
   ====  ==============================================  ========  ==============================================  ==========================================

Review of the landed base law and modes
---------------------------------------

The landed base law and modes were run again as a new user would run them,
on a clean clone with an empty home folder and with checks that do not use
the project's benches. The findings below concern the bias block's size and
wake-up, the records and CI time.

.. table:: Findings on the landed base law and modes

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Failing case                                    Severity  Fix or status                                   Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   W1    brolix_bias was 1036 by 411 um (0.426 mm2),     high      Redrawn: the PTAT array left of a riser         area goal in the bias block's sign-off
         18 times brolix_gm, with one 880 um row of                channel, ten rows of about 220 um right of it,  (at most 120 000 um2)
         ptat_p mirrors and the MIM capacitors past                the capacitors over the rows whose node they
         its end                                                   decouple. 401.8 by 245.5 um, 98 640 um2. The
                                                                   script is 752 lines, over the 400 aimed for.
   W2    wake_up 4.70 us at ss_cold, 3.69 at ff_cold     high      Fixed before this review was taken up: faster   wake_up and bias_wake at every corner
         and 2.62 at ss_hot against 2 us                           detector, timed replica of the ratio side and
                                                                   law_p kick (design failures, items 20 and
                                                                   25). The mirrors on ptat_p were not resized.
   W3    Design failures item 20 described an attempt    medium    The attempt is built on main and item 20        design failures item 20; pending list
         on a branch that never landed, and the                    gives its changes and figures. wake_up is met
         pending line of wake_up disagreed                         and has no pending line.
   W5    signoff calls every row of the amplifier        low       Open in the tool. The README and datasheet      pending list, row_wording
         "schematic" although the drawn blocks run                 take each figure's source from the run's
         extracted                                                 netlists.
   W7    CI took 39 min 21 s on a clean clone            low       Two-tone benches at the one level the rows      clean-clone .ci/run, 23 min 33 s on commit
                                                                   read, stability decks on KLU, rule check        897eba2 (design failures, item 23)
                                                                   beside the sign-off.
   ====  ==============================================  ========  ==============================================  ==========================================

Review of the broadened load
----------------------------

The 1.8 nH load with part of its loss in series with Ct was reviewed from
the specification and the changed block alone, with schematic runs at 32
corner combinations. No fault was shown. The one note is in the table
below.

.. table:: Note on the broadened load

   ====  ==============================================  ========  ==============================================  ==========================================
   Id    Case                                            Severity  Fix or status                                   Covered by
   ====  ==============================================  ========  ==============================================  ==========================================
   L1    Wiring in the Ct branch adds to its 2 ohm. Each low       None. The 1 dB of gain margin at ss_hot covers  gain row
         0.5 ohm costs about 0.5 dB of gain.                       about 1 ohm.
   ====  ==============================================  ========  ==============================================  ==========================================
