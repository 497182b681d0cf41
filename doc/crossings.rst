Crossed corners
===============

The five corners of the specification tie the passives and the HBT to the
MOS corner. The crossings that its ranges also allow were run once, outside
CI, by `make crossings` on 2026-12-24, which runs
`signoff sim scripts/crossings.toml` with the drawn blocks extracted and
without mismatch. The gm_row figures come from a second run of that bench
alone, after its operating point was seeded (see below).

.. table:: Crossed corners

   ============  =======  ======  ======  ===================
   Name          MOS      Supply  Temp    Passives and HBT
   ============  =======  ======  ======  ===================
   ss_cold_bcs   ss       1.08 V  -40 C   bcs
   ss_hot_bcs    ss       1.08 V  85 C    bcs
   ff_cold_wcs   ff       1.32 V  -40 C   wcs
   ff_hot_wcs    ff       1.32 V  85 C    wcs
   ff_hot_low    ff       1.08 V  85 C    bcs
   ss_cold_high  ss       1.32 V  -40 C   wcs
   ============  =======  ======  ======  ===================

The figures of the amplifier benches at the crossings are given below, with
the specification's limit in the heading where there is one.

.. table:: Amplifier at the crossed corners (extracted core)

   ============  ========  ========  =====  =====  ========  ========  ========
   Corner        Gain dB   S11 dB    NF dB  K      mu        IIP3 dBm  T1 Vce V
                 (>= 14)   (<= -8)   (4.5)  (> 1)  (> 1)     (>= -4)   (1.5)
   ============  ========  ========  =====  =====  ========  ========  ========
   ss_cold_bcs   14.35     -19.5     2.93   2.04   1.042     10.03     1.02
   ss_hot_bcs    14.56     -18.8     4.11   2.13   1.063     3.81      0.98
   ff_cold_wcs   15.90     -13.0     2.82   2.43   1.061     7.94      1.25
   ff_hot_wcs    16.10     -13.4     3.78   2.09   1.075     5.85      1.21
   ff_hot_low    15.30     -20.6     3.79   2.09   1.061     2.97      0.98
   ss_cold_high  15.63     -12.8     2.95   2.34   1.059     7.02      1.26
   ============  ========  ========  =====  =====  ========  ========  ========

The block benches at the same crossings are given below.

.. table:: Blocks at the crossed corners (extracted core)

   ============  ==========  ========  =============  ========  ========  ========
   Corner        Start-up    Core      M1 cubic       gm_row    i_gate    i_base
                 us (5)      uA (5)    mA/V3 (< 0)    mS        uA        uA
   ============  ==========  ========  =============  ========  ========  ========
   ss_cold_bcs   0.35        13.7      -54.1          41.0      113.1     56.5
   ss_hot_bcs    0.91        22.0      -51.4          33.5      179.1     89.5
   ff_cold_wcs   0.11        15.4      -4.0           49.8      107.2     54.2
   ff_hot_wcs    0.06        24.1      -40.6          41.7      164.0     82.8
   ff_hot_low    0.09        23.3      -58.4          38.0      190.6     95.6
   ss_cold_high  0.30        14.5      -33.5          45.9      100.3     50.5
   ============  ==========  ========  =============  ========  ========  ========

Every block works and every row of the specification holds at the crossings.
Two figures are close to their edge and are kept in view rather than made
rows. The gain at ss_cold_bcs is 14.35 dB against the 14 dB limit, because the
bcs cap_cmim moves the output tank up while the ss devices give the least gm.
M1's cubic at ff_cold_wcs is -4.0 mA/V3, near its sign change, because the
wcs rppd lowers the core current while the ff devices have the lowest
threshold. A positive cubic there would make T1 add to M1's third-order
current instead of cancelling it. The IIP3 row would still hold by a wide
margin, since IIP3 is 7.9 dBm there.

In the first run, gm_row read 0.004 mS at ss_cold_bcs. Its ideal bias
sources had let the operating point settle with the MR and QR diodes off.
The bench now seeds both diode nodes, and the second run gave 41.0 mS.
