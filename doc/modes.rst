Power-down and gain-step modes
==============================

This is the design of the two modes, as drawn up before they were built. It
adds two static inputs to the top cell, en and gain_low, a gating list to the
bias generator and a steered cascode to the transconductor. Figures marked as
estimates come from hand analysis and are replaced by simulated figures in the
datasheet once the modes are built.

1. Pins and modes
-----------------

The top cell becomes
``brolix rf_in rf_out trim2 trim1 trim0 en gain_low vdd vss``. brolix_bias
gets the port en after trim0, and brolix_gm the port gain_low after i_base.
Both pins are static 1.2 V CMOS inputs driven through about 1 kohm, like the
trim pins, and see only gates.

.. table:: Modes

   ========  ==========  ================================================
   en        gain_low    Mode
   ========  ==========  ================================================
   low       either      power-down: every bias current off, every node
                         driven or held by a conducting device
   high      low         active, high gain (the amplifier as before)
   high      high        active, low gain: three quarters of the signal
                         current is steered from rf_out to vdd
   ========  ==========  ================================================

2. Power-down gating in brolix_bias
-----------------------------------

One inverter (XMEIN, XMEIP, minimum length) makes en_n from en. Every switch
below is off in the active mode, except the series devices, which are on.

.. table:: Gating list

   ======  ===========================  ==========  =====================================================
   Name    Device                       Gate        Action with en low
   ======  ===========================  ==========  =====================================================
   XMEC    nMOS in series with XRCORE   en          opens the core's return: XMN2 at bias_n = 0 leaked
           at vss, 20 um by 0.13 um                 4.3 uA at ff_hot through XRCORE (under 1% of R on)
   XMEL    nMOS in series with XMST     en          opens the start-up leg; the detector XMSP, XMSS stays
           at vss, 2 um by 0.13 um                  free, so the leg fires the moment en rises
   XMEP    pMOS, bias_p to vdd          en          holds the constant-gm core's pMOS side, the gate
                                                    mirror, the DAC reference side and XMKS off
   XMEN    nMOS, bias_n to vss          en_n        holds the core's nMOS side off (XMHOLD also does, via
                                                    the detector)
   XMSU    gate moved from vss to en_n  en_n        the long supply-term pMOS (2 to 5.4 uA with its gate
                                                    at vss) is off
   XMET    pMOS, ptat_p to vdd          en          holds the PTAT core, the Vbe reference, the tail and
                                                    the pair input mirrors off
   XMEK    pMOS, law_det to vdd         en          holds the law's kick device XMLG off; without it
                                                    law_det floats once ptat_p and bias_n are both off
   XMEB    pMOS, law_p to vdd           en          holds every DAC unit off
   XMEG    nMOS, i_gate to vss          en_n        pulls M1's gate to vss through XRG
   XMEI    nMOS, i_base to vss          en_n        pulls T1's base to vss through XRB
   XMWC1   nMOS, ramp1 to vss           en_n        resets the wake-up timer, so the window shuts
   XMWS    nMOS in series with XRW      en          opens the return of the wake-up replica's emitters
           at vss, 200 um by 0.13 um
   ======  ===========================  ==========  =====================================================

With en low the remaining nodes are set by the switches: the Vbe reference
nD, the divider tap gB and the pair gate gA fall to vss through their
resistors and diodes, and start_gate sits at vdd through XMSP. nA rests at
0.3 to 0.45 V on the bases of the 256 ratio units. Three nodes between
stacked off devices are held only by leakage: the return of XRCORE above
XMEC, the source of XMST above XMEL (0.86 to 0.90 V) and the tail tl (XMT
off above, the pair below, whose gates are at vss). None of them drives a
gate.

Estimated current with en low at ff_hot: M1 and M2 0.21 uA, the pMOS mirrors
and the DAC 0.12 uA, T1 10 nA, the gated legs under 0.1 uA, so about 0.45 uA
against 5 uA; at tt well under 1 uA.

Wake-up. en rising releases the pull-ups and pull-downs together. The
constant-gm core starts from its zero state through the start-up leg as on
a supply ramp, but with the supply already up, so the leg has full headroom.
The PTAT core then starts through XMLR, XMLD and XMLG as on a supply ramp,
and the decoupling capacitors XCPT and XCLP start discharged across their
plates, as on a ramp. With the ptat_p kick the base law settles 0.24 to 3.76 us
after a supply ramp, and law_p, which carries the DAC gates and XCLP,
leaves vdd only once the pair's output current arrives. A 2 us wake-up
with i_base within 5% therefore needs a faster start of law_p as well.
Candidates, in the order they will be tried: a law_p kick from the same
detector, a stronger kick for the supply-up case, and releasing ptat_p and
law_p from a pre-biased level.

As built, the first two were not enough (design failures, item 20). A
replica of the ratio side at three times its current, 88 npn13G2 units on
R1/8, runs while en is high and is tied to ptat_p through a transmission
gate for a window that a two-ramp timer opens when en rises. It balances where the core does and
halves the time constant of ptat_p, and a faster law detector (XMLD, XMLR)
releases the kicks nearer the final current.

3. Gain step in brolix_gm
-------------------------

M2 (180 um in 36 fingers of 5 um) is split into two groups interleaved
finger by finger in one row, so that both see the same x. Group A keeps 8
fingers so that the step keeps margin over the 10 dB floor at ss_hot
(review case M3):

.. table:: Cascode groups

   =======  =========================  ===========  ===============  =========================
   Group    Device                     Drain        Gate feed        Decoupling at its fingers
   =======  =========================  ===========  ===============  =========================
   A        XM2A, 8 fingers, 40 um     rf_out       vcas_a: vdd      0.43 pF (17 um square)
                                                    through XRCAS
   B        XM2B, 28 fingers, 140 um   rf_out       vcas_b: gl_n     1.51 pF (32 um square)
                                                    through XRCASB
   B steer  XM2S, 28 fingers, 140 um   vdd          vcas_s: gl_p     1.51 pF (32 um square)
                                                    through XRCASS
   =======  =========================  ===========  ===============  =========================

gl_n is gain_low inverted and gl_p is gl_n inverted again (two minimum
inverters in brolix_gm). Each switched cascode gate is fed only through its
DC resistor from an inverter output, and its RF return is its own capacitor,
so no switch sits in a gate's RF path. The capacitors were first returned to
vss and are now returned to vdd, because the vss bond carries the input
current and gates bypassed to it left the package stability row under 1
(design failures, item 21). XCCASA and XCCASB sum to the 1.94 pF of today's
XCCAS. In high gain A and B take vdd and drive rf_out,
and XM2S is off. In low gain B is off and XM2S takes B's share to vdd, so
x sees the same cascode gm and the bias of M1 and T1 is unchanged. XM2S
drains into vdd, an AC ground, where B drained into the 158 ohm load, so
the admittance at x rises in low gain. On the schematic the phase of x
against g moved by up to 15 degrees (ff_hot) and S11 from -34 to -21 dB
there (review case M2). The cancellation in low gain is therefore measured
by its own two-tone row and not assumed. The output current falls to 8/36:
a step of 20 log 4.5 = 13.1 dB nominally.

Cost in high gain: XM2S adds its source junction (about 0.1 pF, estimate)
at x. Its drain is at vdd, so the supply carries the steered current in low
gain; the DC supply current is the same in both modes, because Lout holds
rf_out at vdd.

4. Rows and benches
-------------------

The new rows are listed below. Every existing row is re-run with en high
and gain_low low.

.. table:: New rows, on the extracted core

   ============  ===============================================  ==========================  =================
   Row           Figure                                           Limit                       Bench
   ============  ===============================================  ==========================  =================
   pd_current    supply current with en low                       at most 1 uA at tt, at      power_down (tran)
                                                                  most 5 uA at every corner
   wake_up       en rising to gain within 1 dB and i_base within  at most 2 us                wake_up (tran)
                 5% of their final values
   wake_law      T1 current under -25 dBm tones 10 us after en,   0.8 to 1.25                 wake_up (tran)
                 over the need at the corner
   gain_step     high-gain minus low-gain gain, 2.40 to 2.48 GHz  10 to 14 dB                 ac
   s11_low       S11 in low gain                                  at most -8 dB               ac
   mu_low        mu from 0.1 to 20 GHz in low gain                above 1                     stability
   mu_pkg_low    mu over the package grid in low gain             above 1                     stability_package
   iip3_low      IIP3 in low gain, -25 dBm tones                  at least -4 dBm; stretch    iip3_low (tran)
                                                                  at least +10 dBm at tt
   nf_low        NF in low gain                                   reported                    noise
   ============  ===============================================  ==========================  =================

The wake-up bench runs the supply up with en low, raises en at a fixed
time, and gates a small 2.44 GHz tone on in short windows, so that the gain
is read in each window without an RF time step over the whole transient.
The base law's start-up fault no_law_startup is also run on the wake-up
bench. With the core left off, i_base still settles in time at a wrong
current, so the fault is aimed at wake_law.

Planted fault: the DAC's pull-up XMEB turned into a pull-down to vss, so
that the 15 DAC units on gate_base and gate2 stay on with en low at code
100. It must fail pd_current.
