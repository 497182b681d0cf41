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
 rf_in -[Cdc]-[Lg]- g -- M1 gate          M1 source s -[Ls]- vss       vdd -[Lout | Ct | Rl]- rf_out -- mixer (200 fF)
                    |                                                                  |
                    +-[Cb]- b -[Cd]- s    T1 base b, emitter e -[LE | CE]- s           M2 drain
 CM1: g to x    CT1: b to c1    T1 collector c1 -[Cc]- x,  Rc: vdd to c1    M1 drain x = M2 source, M2 gate at vdd
 bias: constant-gm core -> i_gate into replica MR (on s) -[Rg]- g
                        -> trim2..0 DAC, i_base into reference QR (on s) -[Rb]- b
```

Each block is one hand-written SPICE subcircuit in `circuit/`. The
transconductor and the bias generator are also drawn, each by one Magic Tcl
script in `layout/` from the kit's device generators, and are simulated after
extraction. The coils, the tank, the match and the load stay schematic.

| Block | File | Ports | Drawn |
|---|---|---|---|
| MBDS transconductor and cascode | brolix_gm.spice | g s e out i_gate i_base vdd vss | layout/brolix_gm.tcl |
| Bias generator and trim DAC | brolix_bias.spice | i_gate i_base trim2 trim1 trim0 vdd vss | layout/brolix_bias.tcl |
| Emitter tank | brolix_tank.spice | e s vss | no |
| Input match | brolix_match.spice | rf_in g s vss | no |
| Tuned load and supply decoupling | brolix_load.spice | out vdd vss | no |
| Coil model, Q of 10 at 2.44 GHz | coil.spice | a b | no |
| Top cell | brolix.spice | rf_in rf_out trim2 trim1 trim0 vdd vss | no |

The pins of the IP are listed below.

| Pin | Function |
|---|---|
| rf_in | RF input, 50 ohm, DC-blocked inside |
| rf_out | output to the mixer input, DC at vdd through Lout |
| trim2, trim1, trim0 | static 1.2 V CMOS trim of T1's bias; 000 turns T1 off, 100 is the chosen code |
| vdd, vss | 1.2 V supply and ground |

## Results

The figures below come from `signoff run signoff/brolix.toml` on the
schematic netlists (no block is drawn yet), at the five corners of the
specification, 2026-12-24. The worst corner is named where a row misses.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Gain, 2.40 to 2.48 GHz | at least 14 dB | 15.0 dB | 11.7 dB (ss_hot) | open |
| Noise figure | at most 4.5 dB | 3.68 dB | 5.10 dB (ss_hot) | open |
| S11 | at most -8 dB | -27.3 dB | -16.5 dB (ff_cold) | met |
| IIP3, -25 dBm tones | at least -4 dBm | 11.5 dBm | 2.8 dBm (ff_cold) | met |
| IIP3 over bipolar off | at least 6 dB | 9.7 dB | | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 9.8 | 1.18 (ff_cold) | met |
| Delta, 0.1 to 10 GHz | below 1 | 0.990 | 0.994 (ff_cold) | met |
| Transient gain after power-up | at least 14 dB | 15.0 dB | 11.3 dB (ss_hot) | met at tt, open at the slow corners |
| Start-up time | at most 5 us | 0.07 us | 0.53 us (ss_cold) | met |
| Bias core current after start-up | at least 5 uA | 20.1 uA | 13.4 uA (ss_cold) | met |
| Supply power | at most 10 mW | 7.90 mW | | met |
| Model agreement | at most 1.5 dB | | | open, no model yet |
| IIP3 stretch (tt) | at least 5 dBm | 11.5 dBm | | met on the schematic |
| IIP3 spread, 10 mismatch samples | reported | 1.30 dB sigma | | reported |

Open rows and parts not built yet are listed in `signoff/pending`, which
`make test` prints. The documents under `doc/` hold the trim sweep at tt, the
design review of the plan and the design failures.

## Use

Two commands cover the work.

- `make` runs every bench at tt, without mismatch, and prints its figures.
- `make test` runs what CI runs: the tests of the measurement code, then
  `signoff run` on every configuration in `signoff/`, then prints the pending
  list.

`make trim-sweep` reruns the two-tone sweep over the eight trim codes and
rewrites its record.

## Tools

The project needs ngspice (45, with the OSDI models of the kit), tclsh 8.6,
GNU make, patch, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off tool
`signoff`. `.ci/run` installs the Debian packages. `signoff` judges the
design. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending`.
