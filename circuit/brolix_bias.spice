* ------------------------------------------------------------------------------
* brolix_bias.spice  Bias cores, base current law, gate mirror and DAC
* ------------------------------------------------------------------------------

.subckt brolix_bias i_gate i_base trim2 trim1 trim0 en vdd vss

* ------------------------------------------------------------------------------
* Constant-gm core, 20 uA a branch
* ------------------------------------------------------------------------------

* diode side, weak inversion, so the core current follows n phi_t ln(K)/R
XMN1    bias_n      bias_n      vss          vss  sg13_lv_nmos w=40u   l=1u    ng=4

* K = 8, eight copies of XMN1
XMN2A   bias_p      bias_n      core_source  vss  sg13_lv_nmos w=40u   l=1u    ng=4
XMN2B   bias_p      bias_n      core_source  vss  sg13_lv_nmos w=40u   l=1u    ng=4
XMN2C   bias_p      bias_n      core_source  vss  sg13_lv_nmos w=40u   l=1u    ng=4
XMN2D   bias_p      bias_n      core_source  vss  sg13_lv_nmos w=40u   l=1u    ng=4
XMN2E   bias_p      bias_n      core_source  vss  sg13_lv_nmos w=40u   l=1u    ng=4
XMN2F   bias_p      bias_n      core_source  vss  sg13_lv_nmos w=40u   l=1u    ng=4
XMN2G   bias_p      bias_n      core_source  vss  sg13_lv_nmos w=40u   l=1u    ng=4
XMN2H   bias_p      bias_n      core_source  vss  sg13_lv_nmos w=40u   l=1u    ng=4

* 4.35 kohm at typical, 20 uA a branch
XRCORE  core_source core_return vss               rppd         w=1u    l=16.7u b=0

* bias_n filter, 2 pF
XCN     bias_n      vss         cap_cmim     w=37u   l=37u

* four DAC units each, same current density
XMP1    bias_n      bias_p      vdd          vdd  sg13_lv_pmos w=96u   l=2.5u  ng=12
XMP2    bias_p      bias_p      vdd          vdd  sg13_lv_pmos w=96u   l=2.5u  ng=12

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* zero-state detector

* weak pull-up, under 0.2 uA once the core runs
XMSP    start_gate  bias_n      vdd          vdd  sg13_lv_pmos w=0.15u l=20u   ng=1
* sense device, a quarter of XMN1, so it outweighs the pull-up once the core runs
XMSS    start_gate  bias_n      vss          vss  sg13_lv_nmos w=10u   l=1u    ng=1

* start-up leg, pulls bias_p down while start_gate is high
XMST    start_drain start_gate  start_source vss  sg13_lv_nmos w=1u    l=0.5u  ng=1
* 10.3 kohm at typical, limits the kick and gives the leg current
XRSTART bias_p      start_drain vss               rppd         w=0.5u  l=20u   b=0

* zero-state hold
XMHOLD  bias_n      start_gate  vss          vss  sg13_lv_nmos w=0.15u l=2u    ng=1

* XMHOLD keeps bias_n at ground while the detector reads the core as off, so
* at -40 C start-up depends on XMST. At 85 C the weak-inversion core starts
* from leakage within the 1 us ramp, before the detector acts, and the leg is
* not exercised there.

* ------------------------------------------------------------------------------
* Gate mirror, 143 uA at tt
* ------------------------------------------------------------------------------

* 30 DAC units in 90 fingers
XMG1    i_gate      bias_p      vdd          vdd  sg13_lv_pmos w=144u  l=2.5u  ng=18
XMG2    i_gate      bias_p      vdd          vdd  sg13_lv_pmos w=144u  l=2.5u  ng=18
XMG3    i_gate      bias_p      vdd          vdd  sg13_lv_pmos w=144u  l=2.5u  ng=18
XMG4    i_gate      bias_p      vdd          vdd  sg13_lv_pmos w=144u  l=2.5u  ng=18
XMG5    i_gate      bias_p      vdd          vdd  sg13_lv_pmos w=144u  l=2.5u  ng=18

* ------------------------------------------------------------------------------
* Base current law, PTAT core
* ------------------------------------------------------------------------------

* The kit draws the npn13G2 area mismatch (10% of Is) once per instance,
* whatever its Nx, and an error in Delta Vbe moves the pair input by about
* 0.26 V times its relative size. The core is therefore built from 32 and 256
* single-emitter units, and XMPA runs the diode side at four times the current
* of the ratio side, so Delta Vbe is phi_t ln 32. The units are kept whole for
* a common-centroid array. XMLG starts the core and XMKS keeps it alive.

* diode side, 32 units, 40 uA at tt
XQA01   nA          nA          vss          vss  npn13G2      Nx=1
XQA02   nA          nA          vss          vss  npn13G2      Nx=1
XQA03   nA          nA          vss          vss  npn13G2      Nx=1
XQA04   nA          nA          vss          vss  npn13G2      Nx=1
XQA05   nA          nA          vss          vss  npn13G2      Nx=1
XQA06   nA          nA          vss          vss  npn13G2      Nx=1
XQA07   nA          nA          vss          vss  npn13G2      Nx=1
XQA08   nA          nA          vss          vss  npn13G2      Nx=1
XQA09   nA          nA          vss          vss  npn13G2      Nx=1
XQA10   nA          nA          vss          vss  npn13G2      Nx=1
XQA11   nA          nA          vss          vss  npn13G2      Nx=1
XQA12   nA          nA          vss          vss  npn13G2      Nx=1
XQA13   nA          nA          vss          vss  npn13G2      Nx=1
XQA14   nA          nA          vss          vss  npn13G2      Nx=1
XQA15   nA          nA          vss          vss  npn13G2      Nx=1
XQA16   nA          nA          vss          vss  npn13G2      Nx=1
XQA17   nA          nA          vss          vss  npn13G2      Nx=1
XQA18   nA          nA          vss          vss  npn13G2      Nx=1
XQA19   nA          nA          vss          vss  npn13G2      Nx=1
XQA20   nA          nA          vss          vss  npn13G2      Nx=1
XQA21   nA          nA          vss          vss  npn13G2      Nx=1
XQA22   nA          nA          vss          vss  npn13G2      Nx=1
XQA23   nA          nA          vss          vss  npn13G2      Nx=1
XQA24   nA          nA          vss          vss  npn13G2      Nx=1
XQA25   nA          nA          vss          vss  npn13G2      Nx=1
XQA26   nA          nA          vss          vss  npn13G2      Nx=1
XQA27   nA          nA          vss          vss  npn13G2      Nx=1
XQA28   nA          nA          vss          vss  npn13G2      Nx=1
XQA29   nA          nA          vss          vss  npn13G2      Nx=1
XQA30   nA          nA          vss          vss  npn13G2      Nx=1
XQA31   nA          nA          vss          vss  npn13G2      Nx=1
XQA32   nA          nA          vss          vss  npn13G2      Nx=1

* ratio side, 256 units, 10 uA at tt
XQB001  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB002  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB003  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB004  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB005  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB006  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB007  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB008  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB009  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB010  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB011  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB012  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB013  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB014  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB015  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB016  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB017  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB018  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB019  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB020  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB021  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB022  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB023  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB024  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB025  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB026  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB027  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB028  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB029  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB030  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB031  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB032  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB033  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB034  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB035  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB036  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB037  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB038  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB039  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB040  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB041  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB042  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB043  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB044  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB045  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB046  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB047  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB048  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB049  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB050  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB051  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB052  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB053  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB054  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB055  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB056  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB057  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB058  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB059  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB060  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB061  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB062  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB063  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB064  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB065  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB066  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB067  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB068  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB069  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB070  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB071  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB072  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB073  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB074  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB075  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB076  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB077  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB078  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB079  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB080  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB081  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB082  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB083  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB084  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB085  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB086  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB087  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB088  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB089  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB090  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB091  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB092  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB093  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB094  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB095  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB096  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB097  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB098  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB099  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB100  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB101  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB102  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB103  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB104  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB105  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB106  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB107  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB108  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB109  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB110  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB111  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB112  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB113  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB114  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB115  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB116  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB117  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB118  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB119  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB120  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB121  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB122  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB123  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB124  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB125  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB126  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB127  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB128  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB129  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB130  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB131  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB132  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB133  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB134  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB135  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB136  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB137  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB138  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB139  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB140  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB141  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB142  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB143  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB144  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB145  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB146  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB147  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB148  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB149  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB150  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB151  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB152  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB153  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB154  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB155  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB156  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB157  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB158  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB159  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB160  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB161  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB162  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB163  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB164  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB165  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB166  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB167  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB168  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB169  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB170  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB171  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB172  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB173  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB174  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB175  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB176  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB177  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB178  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB179  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB180  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB181  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB182  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB183  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB184  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB185  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB186  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB187  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB188  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB189  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB190  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB191  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB192  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB193  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB194  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB195  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB196  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB197  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB198  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB199  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB200  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB201  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB202  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB203  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB204  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB205  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB206  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB207  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB208  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB209  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB210  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB211  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB212  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB213  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB214  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB215  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB216  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB217  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB218  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB219  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB220  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB221  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB222  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB223  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB224  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB225  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB226  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB227  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB228  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB229  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB230  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB231  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB232  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB233  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB234  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB235  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB236  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB237  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB238  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB239  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB240  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB241  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB242  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB243  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB244  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB245  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB246  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB247  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB248  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB249  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB250  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB251  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB252  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB253  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB254  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB255  ptat_p      nA          nE           vss  npn13G2      Nx=1
XQB256  ptat_p      nA          nE           vss  npn13G2      Nx=1

* phi_t ln 32 over R1, 10 uA at tt, 2 um wide for its mismatch
XR1     nE          vss         vss               rppd         w=2u    l=68.6u   b=0

* every ptat_p mirror 10 um long, for matching and headroom at 0.3 to 0.8 V
XMPA    nA          ptat_p      vdd          vdd  sg13_lv_pmos w=192u  l=10u   ng=32
XMPB    ptat_p      ptat_p      vdd          vdd  sg13_lv_pmos w=48u   l=10u   ng=8

* ptat_p decoupled to vdd, 2 pF
XCPT    ptat_p      vdd         cap_cmim     w=37u   l=37u

* Law start-up. XMLD copies the ratio side's current and XMLR a quarter of
* the MOS core's, so law_det stays low and XMLG drives tens of uA into nA
* through 10 kohm until the bipolar core carries about 60% of its current.
* XMKS alone took up to 13 us at ss_cold to charge the core's 288 base
* junctions. Both devices carry 4 to 10 uA, so the 0.2 pF of drawn wiring on
* law_det slews within tens of ns.
XMLD    law_det     ptat_p      vdd          vdd  sg13_lv_pmos w=12u   l=2.5u  ng=2
XMLR    law_det     bias_n      vss          vss  sg13_lv_nmos w=10u   l=1u    ng=1
XMLG    law_kick    law_det     vdd          vdd  sg13_lv_pmos w=2u    l=1u    ng=1
XRLG    law_kick    nA          vss               rppd         w=0.5u  l=20u   b=0

* The same detector pulls ptat_p down through 10 kohm while the core is off.
* The 10 um mirrors put about 45 pF of gate on ptat_p, which the ratio side
* alone took 2.5 us to discharge at ss_cold.
XMLIN   kick_on     law_det     vss          vss  sg13_lv_nmos w=0.5u  l=0.5u  ng=1
XMLIP   kick_on     law_det     vdd          vdd  sg13_lv_pmos w=0.5u  l=0.5u  ng=1
XMLK    ptat_kick   kick_on     vss          vss  sg13_lv_nmos w=2u    l=1u    ng=1
XRLK    ptat_p      ptat_kick   vss               rppd         w=0.5u  l=20u   b=0

* start-up and keep-alive from the MOS core, about 0.25 uA
XMKS    nA          bias_p      vdd          vdd  sg13_lv_pmos w=2.4u  l=5u    ng=1

* ------------------------------------------------------------------------------
* Base current law, wake-up replica
* ------------------------------------------------------------------------------

* A copy of the ratio side at three times its current is tied to ptat_p for
* the wake-up window. With 88 units and R1/8 it balances at the core's own
* ptat_p (density ratio 32^0.375), and it halves the 0.7 us time constant of
* ptat_p's 50 pF. It is cut off from ptat_p after the window, because held
* on it moves the law by up to 2%, but keeps its own current while en is
* high. With its emitters open the 88 units idled at zero current, and
* operating points failed, went wrong or fell back to a transient.

* diodes, three copies of XMPB
XMWB1   replica_p   replica_p   vdd          vdd  sg13_lv_pmos w=48u   l=10u   ng=8
XMWB2   replica_p   replica_p   vdd          vdd  sg13_lv_pmos w=48u   l=10u   ng=8
XMWB3   replica_p   replica_p   vdd          vdd  sg13_lv_pmos w=48u   l=10u   ng=8

* ratio units, 88 single emitters
XQW01   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW02   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW03   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW04   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW05   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW06   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW07   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW08   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW09   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW10   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW11   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW12   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW13   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW14   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW15   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW16   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW17   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW18   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW19   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW20   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW21   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW22   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW23   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW24   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW25   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW26   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW27   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW28   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW29   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW30   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW31   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW32   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW33   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW34   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW35   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW36   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW37   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW38   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW39   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW40   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW41   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW42   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW43   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW44   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW45   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW46   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW47   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW48   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW49   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW50   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW51   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW52   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW53   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW54   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW55   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW56   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW57   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW58   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW59   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW60   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW61   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW62   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW63   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW64   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW65   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW66   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW67   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW68   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW69   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW70   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW71   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW72   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW73   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW74   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW75   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW76   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW77   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW78   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW79   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW80   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW81   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW82   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW83   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW84   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW85   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW86   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW87   replica_p   nA          replica_e    vss  npn13G2      Nx=1
XQW88   replica_p   nA          replica_e    vss  npn13G2      Nx=1

* R1/8, drawn as R1's two segments eight times wider. It is 0.5% short of
* R1/8, which centres the replica's balance error between ss_cold and
* ff_cold.
XRW     replica_e   replica_tail vss              rppd         w=16u   l=68.1u   b=0

* Emitter switch, on with en. Its resistance adds to XRW, so it is 200 um
* wide.
XMWS    replica_tail en         vss          vss  sg13_lv_nmos w=200u  l=0.13u ng=20

* Transmission gate to ptat_p. Off, replica_p is left on its diodes near
* ptat_p, because a pull-up to vdd let the gate's leakage move the law by
* 0.4% at ff_hot.
XMWTN   replica_p   window      ptat_p       vss  sg13_lv_nmos w=20u   l=0.13u ng=4
XMWTP   replica_p   window_n    ptat_p       vdd  sg13_lv_pmos w=20u   l=0.13u ng=4

* ------------------------------------------------------------------------------
* Wake-up timer
* ------------------------------------------------------------------------------

* Two ramps of the MOS core's current, each about 0.1 uA into 0.15 pF, hold
* the window open for 0.8 us (ff_hot) to 2.0 us (ss_cold) after en rises.
* The drawn ramps carry about 0.26 pF of wiring each, which stretches the
* window to 2.5 to 6 us. That only delays the replica's release, because
* the replica balances where the core does. Long inverters limit the
* crossing current on the slow ramps.

* ramp 1
XMWR1   ramp1       bias_p      vdd          vdd  sg13_lv_pmos w=0.5u  l=2.5u  ng=1
XCW1    ramp1       vss         cap_cmim     w=10u   l=10u
XMWI1N  ramp1_n     ramp1       vss          vss  sg13_lv_nmos w=0.5u  l=1u    ng=1
XMWI1P  ramp1_n     ramp1       vdd          vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1

* ramp 2, held at ground until ramp 1 crosses
XMWR2   ramp2       bias_p      vdd          vdd  sg13_lv_pmos w=0.5u  l=2.5u  ng=1
XMWC2   ramp2       ramp1_n     vss          vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XCW2    ramp2       vss         cap_cmim     w=10u   l=10u
XMWI2N  ramp2_n     ramp2       vss          vss  sg13_lv_nmos w=0.5u  l=1u    ng=1
XMWI2P  ramp2_n     ramp2       vdd          vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1

* window, en and not ramp 2
XMWNA   window_n    en          window_mid   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMWNB   window_mid  ramp2_n     vss          vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMWPA   window_n    en          vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMWPB   window_n    ramp2_n     vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMWI3N  window      window_n    vss          vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMWI3P  window      window_n    vdd          vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Base current law, pair input
* ------------------------------------------------------------------------------

* Vbe reference, four units fed with 20 uA, about half into the divider
XMPD    nD          ptat_p      vdd          vdd  sg13_lv_pmos w=96u   l=10u   ng=16
XQD1    nD          nD          vss          vss  npn13G2      Nx=1
XQD2    nD          nD          vss          vss  npn13G2      Nx=1
XQD3    nD          nD          vss          vss  npn13G2      Nx=1
XQD4    nD          nD          vss          vss  npn13G2      Nx=1

* divider, r about 0.37, 1 um wide for its mismatch
XRT     nD          gB          vss               rppd         w=1u    l=197.6u  b=0
XRBt    gB          vss         vss               rppd         w=1u    l=116.72u b=0

* supply and MOS-corner term into the tap, about 0.6 um wide because the 0.15 um
* device alone gave i_base a 2.4% mismatch sigma at -40 C
XMSU    gB          en_n        vdd          vdd  sg13_lv_pmos w=0.62u l=7.8u    ng=1

* PTAT lift of the tap
XMPI    gB          ptat_p      vdd          vdd  sg13_lv_pmos w=15.74u l=10u  ng=2

* PTAT gate voltage
XMPA2   gA          ptat_p      vdd          vdd  sg13_lv_pmos w=48u   l=10u   ng=8
XRA     gA          vss         vss               rppd         w=1u    l=169.32u b=0

* ------------------------------------------------------------------------------
* Base current law, steered tail
* ------------------------------------------------------------------------------

* tail I_T, about 26 uA at tt; its width, XRA, XRBt and XMSU are fitted to the
* needed base current at nine points (Base current law, section 3)
XMT     tl          ptat_p      vdd          vdd  sg13_lv_pmos w=128.48u l=10u ng=16

* pair in weak inversion, 160 um2 each for its offset
XMA     vss         gA          tl           vdd  sg13_lv_pmos w=80u   l=2u    ng=8
XMB     no          gB          tl           vdd  sg13_lv_pmos w=80u   l=2u    ng=8

* output mirror in weak inversion, long for its mismatch
XMO1    no_low      no          vss          vss  sg13_lv_nmos w=40u   l=8u    ng=4
XMO2    law_low     no          vss          vss  sg13_lv_nmos w=40u   l=8u    ng=4

* Self-cascodes, the upper device eight times stronger, hold both lower drains
* near 2 phi_t. Weak-inversion DIBL between the 0.25 V diode and law_p gave a
* gain of 1.04 to 1.30 without them and still leaves 1.03 to 1.18.
XMO1C   no          no          no_low       vss  sg13_lv_nmos w=40u   l=1u    ng=4
XMO2C   law_p       no          law_low      vss  sg13_lv_nmos w=40u   l=1u    ng=4

* DAC reference, four DAC units
XMLP    law_p       law_p       vdd          vdd  sg13_lv_pmos w=96u   l=2.5u  ng=12

* law_p decoupled to vdd, 2 pF
XCLP    law_p       vdd         cap_cmim     w=37u   l=37u

* law_p kick from the law detector
XMLB    law_p_kick  kick_on     vss          vss  sg13_lv_nmos w=2u    l=1u    ng=1
XRLB    law_p       law_p_kick  vss               rppd         w=0.5u  l=20u   b=0

* ------------------------------------------------------------------------------
* Trim inverters
* ------------------------------------------------------------------------------

* static inputs, small devices
XMI0N   trim0_n     trim0       vss          vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMI0P   trim0_n     trim0       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMI1N   trim1_n     trim1       vss          vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMI1P   trim1_n     trim1       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMI2N   trim2_n     trim2       vss          vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMI2P   trim2_n     trim2       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Leg gate switches
* ------------------------------------------------------------------------------

* minimum length, no DC current

* bit 0
XMS0N   gate0       trim0       law_p        vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMS0P   gate0       trim0_n     law_p        vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMU0    gate0       trim0       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* bit 1
XMS1N   gate1       trim1       law_p        vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMS1P   gate1       trim1_n     law_p        vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMU1    gate1       trim1       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* bit 2
XMS2N   gate2       trim2       law_p        vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMS2P   gate2       trim2_n     law_p        vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMU2    gate2       trim2       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* base leg, on with any bit high
XMSB0N  gate_base   trim0       law_p        vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMSB0P  gate_base   trim0_n     law_p        vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMSB1N  gate_base   trim1       law_p        vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMSB1P  gate_base   trim1_n     law_p        vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMSB2N  gate_base   trim2       law_p        vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMSB2P  gate_base   trim2_n     law_p        vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* base leg pull-up, on with all bits low
XMUB0   pullup_0    trim0       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMUB1   pullup_1    trim1       pullup_0     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMUB2   gate_base   trim2       pullup_1     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Base DAC, 5 uA units
* ------------------------------------------------------------------------------

* long units for output resistance, about 0.25 V of headroom at ss_cold

* base leg, 7 units
XMD01   i_base      gate_base   vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD02   i_base      gate_base   vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD03   i_base      gate_base   vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD04   i_base      gate_base   vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD05   i_base      gate_base   vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD06   i_base      gate_base   vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD07   i_base      gate_base   vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4

* bit 0, 2 units
XMD08   i_base      gate0       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD09   i_base      gate0       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4

* bit 1, 4 units
XMD10   i_base      gate1       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD11   i_base      gate1       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD12   i_base      gate1       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD13   i_base      gate1       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4

* bit 2, 8 units
XMD14   i_base      gate2       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD15   i_base      gate2       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD16   i_base      gate2       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD17   i_base      gate2       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD18   i_base      gate2       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD19   i_base      gate2       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD20   i_base      gate2       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4
XMD21   i_base      gate2       vdd          vdd  sg13_lv_pmos w=24u   l=2.5u  ng=4

* ------------------------------------------------------------------------------
* Power-down gating
* ------------------------------------------------------------------------------

* en inverter
XMEIN   en_n        en          vss          vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMEIP   en_n        en          vdd          vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* series switches, on in the active mode
* XMEC is wide so that its 30 ohm stays under 1% of XRCORE.
XMEC    core_return en          vss          vss  sg13_lv_nmos w=20u   l=0.13u ng=4
XMEL    start_source en         vss          vss  sg13_lv_nmos w=2u    l=0.13u ng=1

* core and law holds
XMEP    bias_p      en          vdd          vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMEN    bias_n      en_n        vss          vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMET    ptat_p      en          vdd          vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
* XMEK is long to keep its off leakage on law_det small.
XMEK    law_det     en          vdd          vdd  sg13_lv_pmos w=0.5u  l=0.5u  ng=1
XMEB    law_p       en          vdd          vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* output pull-downs
XMEG    i_gate      en_n        vss          vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMEI    i_base      en_n        vss          vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* Timer reset. With en low the ramps sit at ground, the window is shut and
* bias_p at vdd holds both ramp sources off.
XMWC1   ramp1       en_n        vss          vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

.ends brolix_bias
