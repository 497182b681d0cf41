v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* brolix_tb.sch  Gain and two-tone of the Brolix symbol at tt
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {supply through a bond wire} -420 -640 0 0 0.3 0.3 {}
T {two tones, 50 ohm source} -420 -460 0 0 0.3 0.3 {}
T {static pins through 1 kohm, trim code 100} -420 -220 0 0 0.3 0.3 {}
T {mixer load} 580 -460 0 0 0.3 0.3 {}
N -400 -560 -400 -530 {lab=vsup}
N -400 -560 -370 -560 {lab=vsup}
N -310 -560 -280 -560 {lab=vbond}
N -220 -560 -180 -560 {lab=vdd}
N -400 -470 -400 -440 {lab=GND}
N -400 -400 -400 -370 {lab=src}
N -400 -400 -370 -400 {lab=src}
N -310 -400 -270 -400 {lab=rf_in}
N -400 -310 -400 -290 {lab=mid}
N -400 -230 -400 -200 {lab=GND}
N -400 -120 -400 -90 {lab=logic_high}
N -400 -30 -400 0 {lab=GND}
N 260 -360 300 -360 {lab=rf_in}
N 260 -320 300 -320 {lab=trim2}
N 260 -300 300 -300 {lab=trim1}
N 260 -280 300 -280 {lab=trim0}
N 260 -240 300 -240 {lab=en}
N 260 -220 300 -220 {lab=gain_low}
N 400 -460 400 -420 {lab=vdd}
N 400 -180 400 -140 {lab=GND}
N 500 -360 640 -360 {lab=rf_out}
N 640 -300 640 -270 {lab=GND}
C {brolix.sym} 400 -300 0 0 {name=xdut}
C {devices/vsource.sym} -400 -500 0 0 {name=Vdd value="\{vdd\}"}
C {devices/ind.sym} -340 -560 1 0 {name=Lbond value=1n m=1}
C {devices/res.sym} -250 -560 1 0 {name=Rbond value=0.2 m=1}
C {devices/gnd.sym} -400 -440 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -180 -560 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -560 0 0 {name=p2 sig_type=std_logic lab=vsup}
C {devices/vsource.sym} -400 -340 0 0 {name=Vlow value="dc 0 ac 1 sin(0 \{emf\} 2.40e9)"}
C {devices/vsource.sym} -400 -260 0 0 {name=Vhigh value="dc 0 sin(0 \{emf\} 2.48e9)"}
C {devices/res.sym} -340 -400 1 0 {name=Rsrc value=50 m=1}
C {devices/gnd.sym} -400 -200 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -400 -400 0 0 {name=p3 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -270 -400 0 1 {name=p4 sig_type=std_logic lab=rf_in}
C {devices/bsource.sym} -400 -60 0 0 {name=Bhigh VAR=V FUNC="v(vdd)" m=1}
C {devices/gnd.sym} -400 0 0 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} -400 -120 0 0 {name=p5 sig_type=std_logic lab=logic_high}
C {devices/res.sym} -200 -160 1 0 {name=Rtrim2 value=1k m=1}
C {devices/res.sym} -200 -120 1 0 {name=Rtrim1 value=1k m=1}
C {devices/res.sym} -200 -80 1 0 {name=Rtrim0 value=1k m=1}
C {devices/res.sym} -200 -40 1 0 {name=Ren value=1k m=1}
C {devices/res.sym} -200 0 1 0 {name=Rgain_low value=1k m=1}
C {devices/lab_pin.sym} -230 -160 0 0 {name=p6 sig_type=std_logic lab=logic_high}
C {devices/lab_pin.sym} -230 -120 0 0 {name=p7 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -230 -80 0 0 {name=p8 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -230 -40 0 0 {name=p9 sig_type=std_logic lab=logic_high}
C {devices/lab_pin.sym} -230 0 0 0 {name=p10 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -170 -160 0 1 {name=p11 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} -170 -120 0 1 {name=p12 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} -170 -80 0 1 {name=p13 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -170 -40 0 1 {name=p14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -170 0 0 1 {name=p15 sig_type=std_logic lab=gain_low}
C {devices/lab_pin.sym} 260 -360 0 0 {name=p16 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 260 -320 0 0 {name=p17 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 260 -300 0 0 {name=p18 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 260 -280 0 0 {name=p19 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 260 -240 0 0 {name=p20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 -220 0 0 {name=p21 sig_type=std_logic lab=gain_low}
C {devices/lab_pin.sym} 400 -460 0 0 {name=p22 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 -140 0 0 {name=l4 lab=GND}
C {devices/capa.sym} 640 -330 0 0 {name=Cmix value=200f m=1}
C {devices/lab_pin.sym} 640 -360 0 1 {name=p23 sig_type=std_logic lab=rf_out}
C {devices/gnd.sym} 640 -270 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} 800 -620 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
"}
C {devices/code_shown.sym} 800 -380 0 0 {name=NGSPICE only_toplevel=true
value="
.param pin = -25
.param emf = \{2*sqrt(2*50*1e-3*pwr(10, pin/10))\}
.save v(rf_in) v(rf_out) v(src)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 17 2.40e9 2.48e9
wrdata ac.txt v(rf_in) v(rf_out) v(src)

option klu
set nfreqs=40
set fourgridsize=1024
tran 2p 25n 12n
fourier 80e6 v(rf_out) > fourier.txt
.endc
"}
