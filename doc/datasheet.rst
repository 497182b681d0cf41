Brolix 2.4 GHz MBDS low-noise amplifier
=======================================

1. Description
--------------

Brolix is a 2.4 GHz low-noise amplifier IP on IHP SG13G2 for the receiver of
a wireless microcontroller. It runs from 1.2 V, takes a 50 ohm input and
drives the 200 fF input of the following mixer directly.

The input stage is an inductively degenerated cascode whose transconductor
is a MOS-BJT derivative-superposition (MBDS) pair. M1, an sg13_lv_nmos biased
in moderate to strong inversion, carries the signal current and has a
negative third-order coefficient. T1, an npn13G2, takes about 0.68 of the
same gate-source voltage through a capacitive divider and adds the positive
third-order current I_Q/(6 phi_t^3) of its exponential law. With I_Q set
right, the two third-order currents cancel at x, so an in-band blocker
produces far less intermodulation than in a plain cascode at the same current.
A parallel LC tank in T1's emitter keeps T1's second-order current from
mixing back into the third order, and the feedback capacitors CM1 (gate to
drain) and CT1 (base to collector) align the phases of the two cubic
currents. A 3-bit static trim sets I_Q.

The block diagram is shown below.

.. code-block:: text

    rf_in -[Cdc]-[Lg]- g ---- M1 ---- x ---- M2 ---- rf_out -[Lout | Ct-Rct | Rl]- vdd
                       |      |       |              |
                       |      s -[Ls]- vss           mixer, 200 fF
                       +-[Cb]- b -[Cd]- s
                               |
                               T1: collector c1 -[Cc]- x, Rc to vdd, emitter e -[LE | CE]- s

    bias: constant-gm core -> i_gate into replica MR -[Rg]- g
                           -> trim2..0 DAC, i_base into reference QR -[Rb]- b

The amplifier has five blocks, each a hand-written SPICE subcircuit. The
transconductor and the bias generator are also drawn by script from the
kit's devices and are simulated after extraction.

.. table:: Blocks

   ================================  ==============  =================================
   Block                             Subcircuit      View
   ================================  ==============  =================================
   MBDS transconductor and cascode   brolix_gm       SPICE, layout, extracted netlist
   Bias generator and trim DAC       brolix_bias     SPICE, layout, extracted netlist
   Emitter tank                      brolix_tank     SPICE
   Input match                       brolix_match    SPICE
   Tuned load and decoupling         brolix_load     SPICE
   Top cell                          brolix          SPICE
   MBDS pair, behavioural            brolix_mbds     Verilog-A, compiled by OpenVAF
   ================================  ==============  =================================

2. Pins and operating conditions
--------------------------------

The pins of the top cell are listed below.

.. table:: Pins

   ===================  =========  ====================================================
   Pin                  Type       Function
   ===================  =========  ====================================================
   rf_in                analog in  RF input, 50 ohm, DC-blocked inside
   rf_out               analog     Output to the mixer input, DC at vdd through Lout
   trim2, trim1, trim0  digital    Static CMOS trim of T1's bias, 000 turns T1 off
   en                   digital    Static CMOS enable, low powers every bias down
   gain_low             digital    Static CMOS gain step, high for low gain
   vdd                  supply     1.2 V
   vss                  ground
   ===================  =========  ====================================================

The operating conditions below are those at which every row of section 3 is
judged. The corners combine them as tt (1.2 V, 27 C, typical models), ss_cold
and ss_hot (1.08 V, slow MOS, worst-case passives and HBT), and ff_cold and
ff_hot (1.32 V, fast MOS, best-case passives and HBT).

.. table:: Operating conditions

   ===========================  ================  ========================================
   Quantity                     Range             Note
   ===========================  ================  ========================================
   Supply vdd                   1.08 to 1.32 V    fed through a 1 nH, 0.2 ohm bond wire
   Ground vss                   0 to 0.3 nH       to the board ground, which the source,
                                                  load and supply share
   Temperature                  -40 to 85 C
   Band                         2.40 to 2.48 GHz
   Source impedance             50 ohm
   Load                         200 fF            mixer input
   Trim code                    100               chosen once at tt and held at every corner
   Trim input levels            0 V and vdd       static, through about 1 kohm
   en and gain_low levels       0 V and vdd       static, through about 1 kohm
   ===========================  ================  ========================================

3. Electrical characteristics
-----------------------------

The table gives every row of the specification with its limit and the
figure at tt and at the worst corner on the extracted core. It is
`signoff run signoff/brolix.toml` in a run of `.ci/run` on a clean clone of
commit d5d8048 (2026-12-26), with the transconductor and the bias generator
extracted for capacitance and the other blocks as schematics, en high and
gain_low low. The supply power on the schematic, which the specification
names, is 9.07 mW at tt (`signoff sim signoff/brolix.toml power
--schematic --corner tt` on the same circuit).

.. table:: Electrical characteristics at trim code 100

   ===================================  ===============  ==========================  ======
   Parameter                            Limit            Extracted, tt / worst       Status
   ===================================  ===============  ==========================  ======
   Voltage gain, 2.40 to 2.48 GHz       at least 14 dB   17.49 / 15.08 dB (ss_hot)   met
   Noise figure, in band                at most 4.5 dB   3.36 / 4.24 dB (ss_hot)     met
   S11, in band                         at most -8 dB    -19.3 / -15.7 dB (ss_hot)   met
   IIP3, -25 dBm tones                  at least -4 dBm  6.68 / 4.58 dBm (ff_hot)    met
   IIP3 over bipolar-off core (tt)      at least 6 dB    2.94 dB                     open
   Rollett K, 0.1 to 10 GHz             above 1          2.75 / 2.28 (ff_hot)        met
   Delta, 0.1 to 10 GHz                 below 1          0.879 / 0.881 (ff_cold)     met
   Transient gain after power-up        at least 14 dB   17.24 / 14.60 dB (ss_hot)   met
   Start-up time                        at most 5 us     0.21 / 0.65 us (ss_hot)     met
   Bias core current after start-up     at least 5 uA    19.1 / 13.4 uA (ss_cold)    met
   Supply power (tt)                    at most 10 mW    9.05 mW                     met
   IIP3 stretch (tt)                    at least 5 dBm   6.68 dBm                    met
   Model agreement on IIP3 (tt)         at most 1.5 dB   0.19 dB                     met
   ===================================  ===============  ==========================  ======

The Verilog-A model was compared with the transistors by the model bench in
the same run. Its coefficients were fitted at each corner from block
simulations of the extracted transconductor and bias generator, and both
two-tone runs used the same deck and the same IIP3 reading.

.. table:: Model against transistors, IIP3 at -25 dBm per tone

   ========  ==============  =================  ==========
   Corner    Model dBm       Transistors dBm    Error dB
   ========  ==============  =================  ==========
   tt        6.88            6.68               0.19
   ss_cold   8.39            8.27               0.12
   ss_hot    5.66            5.47               0.19
   ff_cold   9.17            8.77               0.40
   ff_hot    4.65            4.58               0.07
   ========  ==============  =================  ==========

The IIP3 spread under mismatch was taken from 10 fixed-seed samples at tt on
the extracted core in the same run. Its sigma is 0.46 dB, the lowest IIP3
of the ten is 5.95 dBm and the lowest gain 17.38 dB.

The project holds the design to the further rows below at every corner, on
the extracted core, in the same run. The package range of the mu rows is a
vdd bond of 0.5 to 2 nH and a vss bond of 0 to 0.3 nH, with the ports and
the mixer load returned to the board ground. The stability rows are judged
with vss returned through at most 0.3 nH, and were not run with a longer
vss bond.

.. table:: Own rows

   ==================================================  ==============  ======================
   Parameter                                           Limit           Worst figure
   ==================================================  ==============  ======================
   Stability factor mu, 0.1 to 20 GHz                  above 1         1.065 (ff_cold)
   mu over the package range, 0.1 to 20 GHz            above 1         1.032 (ff_cold)
   Highest T1 Vce during the -25 dBm two-tone          at most 1.5 V   1.33 V (ff_cold)
   M1 third-order coefficient at its bias              below 0         -19.8 mA/V3 (ff_cold)
   M1 branch swing over its mean, -25 dBm two-tone     at most 60%     40% (ss_cold)
   T1 gm times emitter tank impedance                  at most 0.2     0.052 (ff_hot)
   T1 current over the need                            0.8 to 1.25     0.94 (tt), 1.17 (ff_hot)
   ==================================================  ==============  ======================

4. Typical curves
-----------------

The gain, S11, noise, two-tone and mu curves below were drawn by
scripts/plot_curves.py from the runs of the first line of `make curves`
on commit 1464189 (2026-12-26), on the extracted core (scripts/curves.toml,
transconductor and bias generator extracted, the other blocks as
schematics), at trim code 100 with the bond-wire supply. The trim curve was
not redrawn. It comes from the runs of `make trim-sweep` on commit ba4d989,
before the 1.8 nH load, which lowers IIP3 at tt by about 0.3 dB (design
failures, item 30).

.. figure:: plots/gain.png

   Voltage gain into the 200 fF mixer node and S21 into 50 ohm, at tt, ss_hot
   and ff_cold. S21 is low because the output is a high-impedance tuned node.

.. figure:: plots/s11.png

   Input reflection at tt, ss_hot and ff_cold.

.. figure:: plots/noise_figure.png

   Noise figure from .noise at tt and ss_hot.

.. figure:: plots/two_tone.png

   Output per tone and the worse IM3 product against input power per tone at
   tt, as the mixer-node voltage expressed in dBm into 50 ohm. The lines are
   fitted from -40 to -25 dBm and cross at an IIP3 of 6.96 dBm. Above -22 dBm
   the IM3 product rises faster than 3 dB per dB, because fifth-order terms
   take over from the cancelled third-order term.

.. figure:: plots/iip3_trim.png

   IIP3 against trim code at the five corners. Code 000 turns T1 off. Two
   runs gave no figure and are drawn as gaps: code 111 at ss_cold did not
   finish within its time limit, and code 000 at ss_hot found no operating
   point (Trim sweep).

The model curves below were drawn on 2026-12-25 by `make model-sweeps`,
whose script read the runs listed with their commands in the Model sweeps
document. Each point refits the Verilog-A model at its own corner, code,
temperature and supply from block simulations of the extracted blocks, and
runs the model's two-tone alone.

.. figure:: plots/model_trim.png

   IIP3 of the model against trim code at the five corners, with the
   transistor sweep at tt. The model follows the transistors within 0.26 dB
   at every code at tt. At ff_hot it lies between 3.1 and 5.2 dBm, flat
   within 0.2 dB from code 001 to 110.

.. figure:: plots/model_spacing.png

   IIP3 of the model against tone spacing at tt and ff_hot. The tones lie on a
   grid of the spacing near 2.44 GHz, so their place in the band moves with
   the spacing (2.40 and 2.48 GHz at 80 MHz, 2.40 and 2.44 GHz at 40 MHz).

.. figure:: plots/model_temperature.png

   IIP3 of the model at code 100 against temperature at 1.08, 1.2 and 1.32 V,
   tt process. It peaks near -15 C at 1.2 and 1.32 V and falls to 3.7 and
   5.0 dBm at 85 C at 1.08 and 1.2 V. The point at 85 C and 1.32 V gave no
   figure (Model sweeps). At the hot corners the best code lies above the
   held one (trim curve above, and section 5).

.. figure:: plots/stability_mu.png

   Stability factor mu with a 50 ohm output port from 0.1 to 20 GHz at the
   five corners. The lowest value is 1.065 at ff_cold.

.. figure:: brolix_gm_layout.png

   Layout of the MBDS transconductor (brolix_gm), drawn by layout/brolix_gm.tcl.

.. figure:: brolix_bias_layout.png

   Layout of the bias generator and trim DAC (brolix_bias), drawn by
   layout/brolix_bias.tcl. It measures 401.8 by 245.5 um (98 640 um2).

5. What changed in SG13G2
-------------------------

The published MBDS amplifier ran at 1.2 V in a 0.13 um SiGe BiCMOS. Four
things had to change for SG13G2 and for this receiver.

**Bipolar breakdown.** npn13G2 breaks down near 1.6 V collector to emitter,
and the fast corner runs at 1.32 V. T1's collector is therefore fed through
Rc (650 ohm, rppd) from vdd and coupled to the cascode node through Cc
(1.35 pF), not tied to the cascode node, where the collector would saturate
at ss_cold. The highest Vce during the -25 dBm two-tone is 1.34 V at ff_cold,
and the Rc drop stays under 0.2 V at the rectified mean current.

**Tank and feedback values.** The emitter tank (0.13 nH with 15 pF) resonates
near 3.6 GHz, between the carrier and its second harmonic, so its impedance
stays far below 1/gm of T1 at the tone spacing, the carrier and the second
harmonic (gm times impedance at most 0.052). CM1 is 150 fF, because below that
the extracted core, where M1 and M2 are simulated finger by finger, lost
input stability near 8.5 GHz at ff_cold. CT1 is 10 fF. T1 is driven through
Cb (600 fF) and Cd (150 fF) from g to s, which gives about 0.68 of vgs with a
12 degree lead, because a base at the full gate swing leaves T1's cubic range
at -25 dBm. The load tank is Lout (1.8 nH), Ct (1.82 pF with 2 ohm of rsil
in series) and Rl (856 ohm), about 158 ohm in parallel at 2.44 GHz with a
loaded Q near 5.7. cap_cmim is under 80% of the tank capacitance, so its
+-10% corner moves the peak by about 4%, and the gain at the band edge away
from the peak holds with slow transistors and either capacitor corner
(design failures, item 30). The series resistance damps the output near
8 GHz, which keeps mu over the package range above 1.

**Bias over temperature.** M1's current comes from a constant-gm core whose
pair runs in weak inversion, so the current follows n phi_t ln(K)/R and M1's
gm holds at the slow corners. T1's current needs a steeper law. The current
that gives the best two-tone, measured on the extracted core with an ideal
base source (Needed base current), rises from 49 uA of T1 current at
ff_cold to 258 uA at ss_hot, about four times from -40 to 27 C and only 1.2
times from 27 to 85 C, and at a fixed process it falls with the supply.
The base law (Base current law) is a PTAT tail from a bipolar Delta-Vbe
core, steered by a pMOS pair whose input crosses zero between -40 and
27 C, with a supply and MOS-corner term at the pair's tap. The core is
built from 32 and 256 unit npn13G2 in common centroid, because the pair
input is a small difference of two voltages near 0.3 V and a first version
with two devices had a 36% spread at -40 C. The table gives the needed and
delivered T1 current at code 100.

.. table:: Needed and delivered T1 current at code 100

   ========  ===========  ============  =========  =========
   Corner    Needed uA    Delivered uA  Ratio      IIP3 dBm
   ========  ===========  ============  =========  =========
   tt        219.6        205.0         0.93       7.04
   ss_cold   73.5         72.1          0.98       9.49
   ss_hot    257.9        262.6         1.02       6.43
   ff_cold   48.9         55.5          1.13       12.34
   ff_hot    249.0        287.4         1.15       5.89
   ========  ===========  ============  =========  =========

The needed current comes from `make need-current` on commit d7ec1a7, and
the delivered current and IIP3 from the held code's runs of `make
trim-sweep` on commit ba4d989, both on the extracted core. The law's sizes
were refitted to that need (Base current law, section 3). The held code is
within 0.03 dB of the best code at four corners and 0.90 dB under code 111
at ss_cold, where IIP3 still rises at the top of the trim range (Trim
sweep). The law's supply term at -40 C is weaker than the need's, and it
runs low at the crossed corners with slow transistors and fast resistors or
the reverse (review case B4). After a 1 us supply ramp the base current
settles within 5% in 0.44 us (tt) to 1.75 us (ss_hot) on the extracted,
compact bias block (CI run of commit 2d75de6).

**IIP3 over the bipolar-off core.** T1 cancels M1's cubic, but the nMOS
cascode node x swings about as much as the gate (about 25 mV a tone at
-25 dBm), because the 0.13 um cascode under the 160 ohm load presents about
23 ohm at x. That swing adds third-order current through M1's drain and
through CM1, and one T1 current cannot cancel it on both IM3 products at
once, so the on state plateaus near 7 dBm at tt instead of nulling.
The figure on the extracted core as built is 2.94 dB against the 6 dB of
the specification (6.68 against 3.74 dBm, CI run of commit d5d8048), and
it was 3.56 dB before the cascode was split. Four attempts and the probes
at the cascode node are recorded, and none that keeps the nMOS cascode
passed 5.75 dB. With ideal elements holding x the
on state reached 11.09 dBm, and with an ideal cascode 16.1 dBm. The row is
printed as unmet.

**Trim code.** Code 100 was chosen at tt as the two-tone optimum of the first
cut and is held at every corner. With the refitted law it is the best code
at tt on the extracted core (7.04 dBm), and codes 010 to 111 lie within
0.22 dB of it (Trim sweep, commit ba4d989).

6. Power-down and gain step
---------------------------

Two static inputs set the mode, as shown below. Both are 1.2 V CMOS levels
driven through about 1 kohm, like the trim pins, and the trim code keeps its
meaning in both gain modes.

.. table:: Modes

   ====  ========  ==============================================================
   en    gain_low  Mode
   ====  ========  ==============================================================
   low   either    power-down: every bias current off, M1's gate and T1's base
                   pulled to vss through their bias feeds
   high  low       active, high gain
   high  high      active, low gain: 28 of the 36 cascode fingers' current goes
                   to vdd through the steering cascode M2S
   ====  ========  ==============================================================

With en low the bias generator holds bias_p, ptat_p, law_det and law_p at
vdd and bias_n, i_gate and i_base at vss, and opens the return of the
constant-gm core, its start-up leg and the wake-up replica, and resets the
wake-up timer. When en rises with the supply up,
both cores start from the zero state through their start-up circuits, the
same as on a supply ramp. In low gain the input stage, the match and T1's
bias are unchanged, so the input match and the cancellation hold, and the
output swings 13 dB less. The design and its review are in the design note
Power-down and gain-step modes and in the design review.

The figures below come from `signoff run signoff/brolix.toml` in a run of
`.ci/run` on a clean clone of commit d5d8048 (2026-12-26), with both drawn
blocks extracted. Each gives typical and the worst corner.

.. table:: Modes, extracted core

   ====================================================  ==================  ===========================
   Row                                                   Limit               tt / worst
   ====================================================  ==================  ===========================
   Supply current with en low                            at most 1 uA (tt),  0.093 / 1.12 uA (ff_hot)
                                                         5 uA
   Wake-up, gain within 1 dB and T1 current within 5%    at most 2 us        1.00 / 1.58 us (ff_cold)
   T1 current 10 us after en over the need               0.8 to 1.25         0.94 / 1.17 (ff_hot)
   Gain step, 2.40 to 2.48 GHz                           10 to 14 dB         12.03 to 12.40 / 11.01 dB
                                                                             (ss_hot), 13.39 dB (ff_cold)
   S11 in low gain                                       at most -8 dB       -31.3 / -18.4 dB (ss_cold)
   mu to 20 GHz in low gain                              above 1             1.087 / 1.077 (ff_cold)
   mu over the package range in low gain                 above 1             1.088 / 1.078 (ff_cold)
   IIP3 in low gain, -25 dBm tones                       at least -4 dBm,    13.24 / 8.85 dBm (ss_hot)
                                                         stretch 10 dBm
   NF in low gain                                        reported            9.21 / 10.53 dB (ss_hot)
   ====================================================  ==================  ===========================

In high gain the package stability row is 1.068 at tt and 1.032 at ff_cold
in the same run, with the cascode gate capacitors returned to vdd, CGS at
about 300 fF and part of the load's loss in series with Ct (design
failures, items 21 and 30).

The wake-up is set by the base law's PTAT core, whose ptat_p node carries
about 50 pF of mirror gate. When en rises, a two-ramp timer opens a window
during which a replica of the core's ratio side (three copies of XMPB, 88
npn13G2 units and R1/8) is tied to ptat_p through a transmission gate. The
replica balances where the core does and halves the settling time constant
of ptat_p, and a faster law detector releases the start-up kicks at 55 to
73% of the core's final current. The replica runs while en is high and
draws about 30 uA at tt. When the window closes (2.5 to 6 us after en on
the drawn block) it is cut off from ptat_p, and the settled law moves by
under 0.04%. The gain is within 1 dB at the first window, 1 us after en,
at every corner, because T1 moves the gain by only a fraction of a dB, so
T1's current sets the wake-up. The wake_law row holds T1's current under
-25 dBm tones 10 us after en to 0.8 to 1.25 of the need at each corner, so
that a law core which never starts, and settles in time at a wrong
current, fails (design failures, items 20 and 25).

.. figure:: plots/gain_modes.png

   Voltage gain into the 200 fF mixer node in high and low gain at tt,
   ss_hot and ff_cold (`make modes-curves` on commit e44a6dd, 2026-12-26,
   extracted core).

.. figure:: plots/wake_up.png

   T1 current, which mirrors i_base, over its value 10 us after en rises
   with the supply up, at tt and ss_cold (`make modes-curves` on commit
   e44a6dd). The spikes are the en edge and the short tone windows that read
   the gain. The current stays within 5% of its final value from 0.84 us
   at tt and from 1.49 us at ss_cold, and the release of the replica when
   the window closes moves it by under 1%.

7. Verification
---------------

`make` runs every bench at tt and prints its figures. `make test` runs what CI
runs: the tests of the measurement code and of the own rule check, the
layouts, the own LU.b and wide-metal spacing check on the built GDS beside
`signoff run` on every configuration in signoff/, and then prints the pending
list. signoff simulates every bench at the five corners, on the extracted
netlists of the drawn blocks, with 10 fixed-seed mismatch samples where a row
asks for them, and holds each figure to its row. For the two drawn blocks it
also requires zero DRC errors in the kit's deck and an LVS match. Only its last
line SIGNOFF PASS is a sign-off, and SIGNOFF OPEN means that every failing
item stands in the pending list.

Five faults are planted as patches that a test applies to a copy. The first
removes the start-up leg of the constant-gm core, from the schematic and the
drawn block, and must fail the start-up current row. The second returns the
capacitor of the emitter tank to vss instead of s, which moves the model's
IIP3 at tt from 6.88 to 3.40 dBm in the CI run of commit d5d8048 and must
fail the model_iip3 row (at least 5 dBm). The third drops a via in the drawn transconductor and must fail
LVS. The fourth removes the start-up of the base law's bipolar core, its
kicks and keep-alive, from the schematic and the drawn block, and must fail
the law_start row of the bias block and the amplifier's wake_law row. With
the core left off, i_base still settles within 2 us, but T1 then runs at
about twice the need, which wake_law catches and wake_up cannot. The fifth pulls law_p to
vss instead of vdd in power-down, so that the 15 DAC units on at code 100
stay on with en low, and must fail the power-down current rows of the bias
block and the amplifier.

The pending list held the items below at the time of writing.

.. table:: Open items

   ==============================  ===========================================================
   Item                            State
   ==============================  ===========================================================
   IIP3 over bipolar-off core      2.94 dB against 6 dB at tt, out of reach after four
                                   attempts and the probes at the cascode node
   Base law at one crossing        11.8 uA at ff_cold_wcs against the bias block's own
                                   12 uA floor
   Model sweep point               the model's two-tone at 85 C and 1.32 V stopped with
                                   'timestep too small'
   Row wording (tool)              signoff calls every row of the amplifier "schematic"
                                   although the drawn blocks run extracted
   ==============================  ===========================================================
