Crossed corners
===============

The five corners of the specification tie the passives and the HBT to the
MOS corner. The crossings that its ranges also allow were run outside CI by
`make crossings JOBS=4` on commit 1464189 (2026-12-26), which runs
`signoff sim scripts/crossings.toml` with the drawn blocks extracted and
without mismatch. Every figure below comes from that run.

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

   ============  ========  ========  =====  =====  ========  ========  ========  ========
   Corner        Gain dB   S11 dB    NF dB  K      mu        mu pkg    IIP3 dBm  T1 Vce V
                 (>= 14)   (<= -8)   (4.5)  (> 1)  (> 1)     (> 1)     (>= -4)   (1.5)
   ============  ========  ========  =====  =====  ========  ========  ========  ========
   ss_cold_bcs   15.88     -24.7     2.93   2.98   1.075     1.046     6.01      1.06
   ss_hot_bcs    15.58     -24.3     4.14   2.92   1.087     1.077     3.28      0.94
   ff_cold_wcs   16.53     -16.3     2.78   3.18   1.084     1.070     8.06      1.33
   ff_hot_wcs    15.97     -16.0     3.78   2.77   1.097     1.098     6.18      1.17
   ff_hot_low    16.29     -26.7     3.85   2.72   1.087     1.072     2.57      0.93
   ss_cold_high  16.28     -16.4     2.91   3.21   1.083     1.070     10.84     1.32
   ============  ========  ========  =====  =====  ========  ========  ========  ========

The block benches at the same crossings are given below.

.. table:: Blocks at the crossed corners (extracted core)

   ============  ==========  ========  =============  ========  ========  ========  ========
   Corner        Start-up    Core      M1 cubic       gm_row    i_gate    i_base    Law
                 us (5)      uA (5)    mA/V3 (< 0)    mS        uA        uA        settle us
                                                                          (12-160)  (5)
   ============  ==========  ========  =============  ========  ========  ========  ========
   ss_cold_bcs   0.34        13.7      -53.4          40.8      111.9     35.1      0.65
   ss_hot_bcs    0.58        22.0      -51.5          33.3      177.0     126.1     1.60
   ff_cold_wcs   0.10        15.4      -3.6           49.6      106.4     11.8      1.70
   ff_hot_wcs    0.00        24.1      -40.3          41.5      162.9     114.6     0.77
   ff_hot_low    0.03        23.3      -58.1          37.9      188.6     136.6     0.75
   ss_cold_high  0.23        14.5      -33.1          45.8      99.6      15.3      1.66
   ============  ==========  ========  =============  ========  ========  ========  ========

The i_base column is the law bench's current into a two-emitter diode at
code 100, 19 us after the supply ramp, and the law settle column is the
time from 90% supply until i_base stays within 5% of its final value.

Every block works and every row of the specification holds at the
crossings. The gain is lowest at ss_hot_bcs (15.58 dB) and ss_cold_bcs
(15.88 dB), where the bcs cap_cmim moves the load tank up while the ss
devices give the least gm. These two crossings failed the gain row with the
former 1.2 nH tank (design failures, item 30), so the configuration
brolix_crossings holds the ac bench to 14 dB there in CI. IIP3 is lowest at
ff_hot_low (2.57 dBm) and ss_hot_bcs (3.28 dBm).

The base current misses the bias block's own window (12 to 160 uA) at
ff_cold_wcs, with 11.8 uA. There the supply is 1.32 V, the resistors are
wcs and the law's supply term lifts the divider tap by a current into an
absolute resistance (review case B4). The IIP3 there is 8.06 dBm, so the
cancellation still holds. The case is listed in the pending list as
bias_law_crossings and is not made a row, because the crossings are not
corners of the sign-off.

M1's cubic at ff_cold_wcs is -3.6 mA/V3, near its sign change, because the
wcs rppd lowers the core current while the ff devices have the lowest
threshold. A positive cubic there would make T1 add to M1's third-order
current instead of cancelling it.

The gm_row bench seeds both diode nodes, because with its ideal bias
sources the operating point once settled with the MR and QR diodes off and
read 0.004 mS at ss_cold_bcs.
