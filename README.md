# Brolix

Brolix is a 2.4 GHz low-noise amplifier IP on IHP SG13G2 for the radio of a
wireless microcontroller. It runs from 1.2 V and drives the mixer input
(200 fF) directly. Its input device is a MOS-BJT derivative-superposition
pair: an npn13G2 (T1) beside the sg13_lv_nmos transconductor (M1) adds a
positive third-order current that cancels the negative one of M1, so a strong
in-band blocker costs far less intermodulation than in a plain cascode at the
same current. A 3-bit static trim sets the bias current of T1.

## Block diagram

```
 rf_in -[Cdc]-[Lg]- g -- M1 gate          M1 source s -[Ls]- vss       vdd -[Lout | Ct-Rct | Rl]- rf_out -- mixer (200 fF)
                    |                                                                  |
                    +-[Cb]- b -[Cd]- s    T1 base b, emitter e -[LE | CE]- s           M2 drain
 CM1: g to x    CT1: b to c1    T1 collector c1 -[Cc]- x,  Rc: vdd to c1    M1 drain x = M2 source, M2A gate at vdd, M2B and M2S gates switched by gain_low
 bias: constant-gm core -> i_gate into replica MR (on s) -[Rg]- g
       base law, PTAT tail steered by a pMOS pair -> trim2..0 DAC, i_base into reference QR (on s) -[Rb]- b
       en: gating of both cores, a timed replica of the PTAT ratio side speeds the wake-up
```

Each block is one hand-written SPICE subcircuit in `circuit/`. The
transconductor and the bias generator are also drawn, each by one Magic Tcl
script in `layout/` from the kit's device generators, and are simulated after
extraction. The coils, the tank, the match and the load stay schematic.

| Block | File | Ports | Drawn |
|---|---|---|---|
| MBDS transconductor and split cascode | brolix_gm.spice | g s e out i_gate i_base gain_low vdd vss | layout/brolix_gm.tcl |
| Bias generator, base current law with its wake-up replica, trim DAC | brolix_bias.spice | i_gate i_base trim2 trim1 trim0 en vdd vss | layout/brolix_bias.tcl |
| Emitter tank | brolix_tank.spice | e s vss | no |
| Input match | brolix_match.spice | rf_in g s vss | no |
| Tuned load and supply decoupling | brolix_load.spice | out vdd vss | no |
| Coil model, Q of 10 at 2.44 GHz | coil.spice | a b | no |
| Top cell | brolix.spice | rf_in rf_out trim2 trim1 trim0 en gain_low vdd vss | no |

The Verilog-A model `model/brolix_mbds.va` holds M1's drain current and T1's
collector current as 7th-order polynomials about the operating point, with
their port capacitances and T1's self-heating. The model bench fits it at
each corner from block simulations of the extracted transconductor and bias
generator, and keeps the match, tank, load and cascode as SPICE around it.
The datasheet is `doc/datasheet.rst`.

The pins of the IP are listed below.

| Pin | Function |
|---|---|
| rf_in | RF input, 50 ohm, DC-blocked inside |
| rf_out | output to the mixer input, DC at vdd through Lout |
| trim2, trim1, trim0 | static 1.2 V CMOS trim of T1's bias; 000 turns T1 off, 100 is the chosen code |
| en | static 1.2 V CMOS enable; low powers every bias current down |
| gain_low | static 1.2 V CMOS gain step; high steers 28 of the 36 cascode fingers' current to vdd, about 12 dB less gain |
| vdd, vss | 1.2 V supply and ground |

## Results

The figures below come from `.ci/run` on a clean clone of commit d5d8048
(2026-12-26), whose `signoff run signoff/brolix.toml` ended SIGNOFF OPEN
with only the IIP3 over the bipolar-off core unmet and the four faults
caught. The transconductor and the bias generator are drawn and extracted
(capacitance only), the coils, tank, match and load are schematics, and
each corner has vdd fed through a 1 nH, 0.2 ohm bond wire. Each cell gives
the figure at tt and at the worst corner, at trim code 100 with en high and
gain_low low.

| Row | Limit | Extracted, tt / worst | Status |
|---|---|---|---|
| Gain, 2.40 to 2.48 GHz | at least 14 dB | 17.49 / 15.08 dB (ss_hot) | met |
| Noise figure | at most 4.5 dB | 3.36 / 4.24 dB (ss_hot) | met |
| S11 | at most -8 dB | -19.3 / -15.7 dB (ss_hot) | met |
| IIP3, -25 dBm tones | at least -4 dBm | 6.68 / 4.58 dBm (ff_hot) | met |
| IIP3 over bipolar off (tt) | at least 6 dB | 2.94 dB | out of reach |
| Rollett K, 0.1 to 10 GHz | above 1 | 2.75 / 2.28 (ff_hot) | met |
| Delta, 0.1 to 10 GHz | below 1 | 0.879 / 0.881 (ff_cold) | met |
| Transient gain after power-up | at least 14 dB | 17.24 / 14.60 dB (ss_hot) | met |
| Start-up time | at most 5 us | 0.21 / 0.65 us (ss_hot) | met |
| Bias core current after start-up | at least 5 uA | 19.1 / 13.4 uA (ss_cold) | met |
| Supply power (tt) | at most 10 mW | 9.05 mW | met |
| Model agreement (tt) | at most 1.5 dB | 0.19 dB | met |
| IIP3 stretch (tt) | at least 5 dBm | 6.68 dBm | met |
| IIP3 spread, 10 mismatch samples (tt) | reported | 0.46 dB sigma | reported |

The modes are judged in the same run, also on the extracted core.

| Row | Limit | Extracted, tt / worst | Status |
|---|---|---|---|
| Supply current with en low | at most 1 uA at tt, 5 uA | 0.093 / 1.12 uA (ff_hot) | met |
| Wake-up, en rising with the supply up | at most 2 us | 1.00 / 1.58 us (ff_cold) | met |
| T1 current after wake-up over the need | 0.8 to 1.25 | 0.94 (tt) to 1.17 (ff_hot) | met |
| Gain step, 2.40 to 2.48 GHz | 10 to 14 dB | 12.03 to 12.40 / 11.01 (ss_hot) to 13.39 dB (ff_cold) | met |
| S11 in low gain | at most -8 dB | -31.3 / -18.4 dB (ss_cold) | met |
| mu to 20 GHz in low gain | above 1 | 1.087 / 1.077 (ff_cold) | met |
| mu over the package range in low gain | above 1 | 1.088 / 1.078 (ff_cold) | met |
| IIP3 in low gain, -25 dBm tones | at least -4 dBm, stretch 10 dBm at tt | 13.24 / 8.85 dBm (ss_hot) | met |
| NF in low gain | reported | 9.21 / 10.53 dB (ss_hot) | reported |

The own rows of the core hold in the same run: mu to 20 GHz at least
1.065 (ff_cold), mu over the package range at least 1.032 (ff_cold), M1's
cubic negative (-19.8 mA/V3 at ff_cold), the tank's gm times impedance at
most 0.052, T1's Vce at most 1.33 V, IIP3 of at least 5.95 dBm and gain of
at least 17.38 dB in every mismatch sample, and T1's current 0.94 to 1.17
of the need at the five corners. The model agrees with the transistors
within 0.40 dB at the five corners. The crossing configuration (`signoff/brolix_crossings.toml`)
holds the gain to 14 dB at ss_cold_bcs and ss_hot_bcs, with 15.88 and
15.58 dB. It, the bias block's own configuration and the transconductor's
end SIGNOFF PASS, the last two with DRC, LVS, every row and their faults,
and the own LU.b and wide-metal spacing check (`layout/rule_check.py`)
passes on both drawn blocks. The run took 44 min 23 s on 8 cores, over
the 30 minutes aimed for (design failures, item 32).

Open rows and parts not built yet are listed in `signoff/pending`, which
`make test` prints. The documents under `doc/` hold the base current law,
the needed base current, the trim sweep at five corners, the crossed
corners, the model sweeps, the design of the power-down and gain-step modes,
the design reviews, the design failures, the records of the IIP3 over the
bipolar-off core and a picture of each drawn block.

## Use

Two commands cover the work.

- `make` builds the layouts and the model, runs every bench at tt in one
  `signoff sim` call, without mismatch, and prints its figures. It fails when a
  bench gives no figure. A missed row is printed and does not stop it.
- `make test` runs what CI runs: the tests of the measurement code and of the
  rule check, the layouts (`make layout`, GDS into `build/layout/`), then the
  own rule check on them (`make rules`) beside `signoff run` on every
  configuration in `signoff/`, side by side on `JOBS` cores (8 by default)
  with a log each in `build/logs/`, then prints the pending list.

Longer records are make targets outside CI. `make curves` runs the curve
decks in `benches/curves/` on the extracted core and draws the datasheet's
curves into `doc/plots/`, and `make model-sweeps` runs the model over trim
code, temperature and supply, tone spacing and input level and rewrites
doc/model_sweeps.rst and its plots. `make modes-curves` draws the gain in
both modes and the wake-up into `doc/plots/`. `make trim-sweep` reruns the
two-tone sweep over the eight trim codes at the five corners and rewrites
doc/trim_sweep.rst, `make need-current` sweeps an ideal base current on the
extracted core at the five corners and at typical process at both supply
ends and rewrites doc/needed_current.rst with the table that the law_held
row reads, `make crossings` runs the shortest benches at the crossed
corners of doc/crossings.rst, and `make plots` redraws the layout pictures in
doc/ with KLayout (scripts/layout_png.py).

### xschem

`xschem/brolix.sym` is the top cell's symbol for schematics drawn with the
kit's xschem libraries. Its netlist line calls the subcircuit `brolix` and
includes `circuit/brolix.spice`, so a schematic that places it needs only the
kit's model lines. `xschem/brolix_tb.sch` places it with the bond-wire supply,
a 50 ohm source of two -25 dBm tones at 2.40 and 2.48 GHz, the 200 fF mixer
load and the static pins at trim code 100 through 1 kohm, and runs the AC
sweep and the two-tone at tt with the kit's corner files. With every block
from its schematic, as xschem runs it, it gives 16.92 dB and 8.30 dBm.

    cd xschem && xschem brolix_tb.sch

`xschem/xschemrc` adds the kit's libraries and the symbol. Netlist and
Simulate run the schematic blocks in `xschem/simulations/`, which needs the
kit's OSDI models as its own tests do (its `.spiceinit` in that folder or in
the home folder). The bench `xschem_tb` netlists the testbench with xschem in
batch and simulates it on the extracted blocks at the run's corner:

    signoff sim signoff/brolix.toml xschem_tb --corner tt --samples 0 -j 1 --out build/xschem

It prints the lowest gain from 2.40 to 2.48 GHz and the two-tone IIP3, in
about 2.5 minutes on one core, and the row gain_xschem holds that gain to
14 dB at tt, so that a broken symbol fails CI. At tt it gives 17.48 dB and
6.68 dBm in the CI run of commit d5d8048, the figures of the ac and iip3
benches within 0.01 dB.

## Tools

The project needs ngspice (45, with the OSDI models of the kit), tclsh 8.6,
GNU make, patch, xschem, Magic, KLayout with its Python module (`PYTHON_EXE`), OpenVAF,
Python 3 with NumPy for the model fit, matplotlib for the curves
(`python3 -m pip install matplotlib`), the
IHP SG13G2 kit under `PDK_ROOT`, and the sign-off tool `signoff`. `.ci/run` installs the Debian packages. `signoff` judges the
design. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending`.
