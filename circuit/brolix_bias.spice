* ------------------------------------------------------------------------------
* brolix_bias.spice  Constant-gm bias core, gate mirror and base DAC
* ------------------------------------------------------------------------------

.subckt brolix_bias i_gate i_base trim2 trim1 trim0 vdd vss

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
XRCORE  core_source vss         vss               rppd         w=1u    l=16.7u b=0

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
XMST    start_drain start_gate  vss          vss  sg13_lv_nmos w=1u    l=0.5u  ng=1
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
XMS0N   gate0       trim0       bias_p       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMS0P   gate0       trim0_n     bias_p       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMU0    gate0       trim0       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* bit 1
XMS1N   gate1       trim1       bias_p       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMS1P   gate1       trim1_n     bias_p       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMU1    gate1       trim1       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* bit 2
XMS2N   gate2       trim2       bias_p       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMS2P   gate2       trim2_n     bias_p       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMU2    gate2       trim2       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* base leg, on with any bit high
XMSB0N  gate_base   trim0       bias_p       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMSB0P  gate_base   trim0_n     bias_p       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMSB1N  gate_base   trim1       bias_p       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMSB1P  gate_base   trim1_n     bias_p       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMSB2N  gate_base   trim2       bias_p       vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMSB2P  gate_base   trim2_n     bias_p       vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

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

.ends brolix_bias
