Crossed corners
===============

The five corners of the specification tie the passives and the HBT to the
MOS corner. The crossings that its ranges also allow were run once, outside
CI, by `make crossings JOBS=3` on 2026-12-25, which runs
`signoff sim scripts/crossings.toml` with the drawn blocks extracted and
without mismatch. That run used the bias block before the ptat_p kick was
added (design failures, item 18). The base law's two benches, law and
startup_law, were then run again on the drawn block with the kick by
`signoff sim scripts/crossings.toml law startup_law --samples 0 -j 3`, and
their figures below come from that second run.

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
   ss_cold_bcs   14.19     -19.5     2.97   2.95   1.050     1.008     7.21      1.07
   ss_hot_bcs    14.56     -19.1     4.18   2.58   1.047     1.016     4.09      0.93
   ff_cold_wcs   15.80     -13.4     2.85   3.14   1.053     1.021     8.40      1.34
   ff_hot_wcs    16.21     -13.8     3.83   2.46   1.046     1.019     5.97      1.17
   ff_hot_low    15.30     -20.9     3.87   2.55   1.047     1.013     3.13      0.93
   ss_cold_high  15.53     -13.1     2.99   3.08   1.052     1.023     11.10     1.33
   ============  ========  ========  =====  =====  ========  ========  ========  ========

The block benches at the same crossings are given below.

.. table:: Blocks at the crossed corners (extracted core)

   ============  ==========  ========  =============  ========  ========  ========  ========
   Corner        Start-up    Core      M1 cubic       gm_row    i_gate    i_base    Law
                 us (5)      uA (5)    mA/V3 (< 0)    mS        uA        uA        settle us
                                                                          (12-160)  (5)
   ============  ==========  ========  =============  ========  ========  ========  ========
   ss_cold_bcs   0.38        13.7      -54.1          41.0      113.1     28.3      3.30
   ss_hot_bcs    0.64        22.0      -51.4          33.5      179.1     127.2     2.95
   ff_cold_wcs   0.10        15.4      -4.0           49.8      107.2     7.7       3.55
   ff_hot_wcs    0.00        24.1      -40.6          41.7      164.1     113.3     0.29
   ff_hot_low    0.00        23.3      -58.4          38.0      190.7     137.1     0.87
   ss_cold_high  0.25        14.5      -33.5          45.9      100.3     10.7      2.81
   ============  ==========  ========  =============  ========  ========  ========  ========

The i_base column is the law bench's current into a two-emitter diode at
code 100, 19 us after the supply ramp, and the law settle column is the
time from 90% supply until i_base stays within 5% of its final value.

Every block works and every row of the specification holds at the
crossings. The base current misses the bias block's own window (12 to
160 uA) at two crossings: 7.7 uA at ff_cold_wcs and 10.7 uA at
ss_cold_high. Both are cold with a 1.32 V supply and wcs resistors, where
the law's supply term lifts the divider tap by a current into an absolute
resistance (review case B4). The IIP3 there is 8.40 and 11.10 dBm, so the
cancellation still holds. The case is listed in the pending list as
bias_law_crossings and is not made a row, because the crossings are not
corners of the sign-off.

After the law was refitted to the re-measured need (Base current law,
section 3), the law and iip3 benches alone were run again at the six
crossings by `signoff sim scripts/crossings.toml law iip3 --samples 0 -j 3`
on commit ba4d989. The other benches were not run again. The table below
gives that run.

.. table:: Law and two-tone at the crossed corners after the refit (extracted core)

   ============  ========  ========  ========
   Corner        i_base    T1        IIP3
                 uA        uA        dBm
   ============  ========  ========  ========
   ss_cold_bcs   34.8      87.8      6.88
   ss_hot_bcs    124.6     265.2     3.43
   ff_cold_wcs   11.7      34.0      9.52
   ff_hot_wcs    112.3     277.0     6.70
   ff_hot_low    133.9     280.8     3.08
   ss_cold_high  15.2      45.0      11.96
   ============  ========  ========  ========

The refit lifts the cold crossings, and i_base now misses the window only
at ff_cold_wcs (11.7 against 12 uA). IIP3 holds the -4 dBm limit at every
crossing, and is lowest at ff_hot_low and ss_hot_bcs, which were 3.13 and
4.09 dBm before.

Two other figures are close to their edge and are kept in view rather than
made rows. The gain at ss_cold_bcs is 14.19 dB against the 14 dB limit,
because the bcs cap_cmim moves the output tank up while the ss devices give
the least gm. M1's cubic at ff_cold_wcs is -4.0 mA/V3, near its sign
change, because the wcs rppd lowers the core current while the ff devices
have the lowest threshold. A positive cubic there would make T1 add to M1's
third-order current instead of cancelling it.

The gm_row bench seeds both diode nodes, because with its ideal bias
sources the operating point once settled with the MR and QR diodes off and
read 0.004 mS at ss_cold_bcs.
