v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* brolix.sym  Brolix 2.4 GHz low-noise amplifier, top cell
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path brolix.sym]]/../circuit/brolix.spice])"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -60 100 -60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rf_in dir=in sim_pinnumber=1}
B 5 97.5 -62.5 102.5 -57.5 {name=rf_out dir=out sim_pinnumber=2}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim2 dir=in sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim1 dir=in sim_pinnumber=4}
B 5 -102.5 17.5 -97.5 22.5 {name=trim0 dir=in sim_pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in sim_pinnumber=6}
B 5 -102.5 77.5 -97.5 82.5 {name=gain_low dir=in sim_pinnumber=7}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=8}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=9}
T {@symname} -30 -35 0 0 0.3 0.3 {}
T {@name} 85 -122.5 0 0 0.2 0.2 {}
T {2.4 GHz LNA} -30 -5 0 0 0.2 0.2 {layer=13}
T {rf_in} -75 -67.5 0 0 0.2 0.2 {}
T {rf_out} 75 -67.5 0 1 0.2 0.2 {}
T {trim2} -75 -27.5 0 0 0.2 0.2 {}
T {trim1} -75 -7.5 0 0 0.2 0.2 {}
T {trim0} -75 12.5 0 0 0.2 0.2 {}
T {en} -75 52.5 0 0 0.2 0.2 {}
T {gain_low} -75 72.5 0 0 0.2 0.2 {}
T {vdd} 5 -97.5 0 0 0.2 0.2 {}
T {vss} 5 82.5 0 0 0.2 0.2 {}
