# ------------------------------------------------------------------------------
# brolix_gm.tcl  Layout of the MBDS transconductor
# ------------------------------------------------------------------------------

set kit_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set out_gds build/layout/brolix_gm.gds

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

set metals {m1 m2 m3 m4 m5 m6}
set cuts   {via1 via2 via3 via4 via5}

# vias from metal level "from" up to "to" over one rectangle
proc stack {from to x1 y1 x2 y2} {
    global metals cuts
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.45 : 0.06}]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc ptap_ring {x1 y1 x2 y2 width} {
    foreach {a b c d} [list \
            [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1 \
            [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}] \
            [expr {$x1 - $width}] $y1 $x1 $y2 \
            $x2 $y1 [expr {$x2 + $width}] $y2] {
        rect ptap $a $b $c $d
        rect m1 $a $b $c $d
        rect ptapc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
}

proc device {name generator parameters} {
    load $name
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

# Magic writes rppd without EXTBlock (111/0), so a read-only GDS cell that
# holds only that layer is placed over each resistor.
source layout/extblock.tcl

proc extblock_cell {name half_width half_length} {
    global out_gds
    set path [file dirname $out_gds]/$name.gds
    extblock_gds $path $name -$half_width -$half_length $half_width $half_length
    gds read $path
}

# EXTBlock reaches 0.2 um past the body and 0.18 um past the poly heads
proc resistor {name width length} {
    device $name rppd [list w $width l $length bar 0]
    extblock_cell ${name}_extblock [expr {$width / 2.0 + 0.2}] [expr {$length / 2.0 + 0.61}]
}

proc place {name x y} {
    load brolix_gm
    box 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

file mkdir [file dirname $out_gds]
gds readonly true
gds read $kit_gds

device brolix_gm_m1 sg13_lv_nmos {w 5    l 0.13 nf 8  guard 1 topc 1 botc 1 conn_gates 1}
device brolix_gm_mr sg13_lv_nmos {w 1.75 l 0.13 nf 1  guard 1 topc 1 botc 1}
device brolix_gm_m2u sg13_lv_nmos {w 5    l 0.13 nf 2  guard 0 topc 1 botc 0 conn_gates 1}
device brolix_gm_m2s sg13_lv_nmos {w 5    l 0.13 nf 28 guard 1 topc 1 botc 1 conn_gates 1}
device brolix_gm_invn sg13_lv_nmos {w 1    l 0.13 nf 1  guard 1}
device brolix_gm_invp sg13_lv_pmos {w 1    l 0.13 nf 1  guard 1}

resistor brolix_gm_rcas 0.5 4
resistor brolix_gm_rg   0.5 19
resistor brolix_gm_rb   2   2.2
resistor brolix_gm_rc   2   5

foreach {name side} {ccasa 17 ccasb 32 ccass 32 cvg 36 cgs 14.1 cb 20 cd 10 cc 30 cvb 52 cm1 10 ct1 2.6} {
    device brolix_gm_$name cap_cmim [list w $side l $side]
}

# M1 in two halves of eight fingers with the replica MR between them
place brolix_gm_m1  -6  0
place brolix_gm_m1   6  0
place brolix_gm_mr   0 -1

# M2 in two-finger units, A units spread evenly among B, with M2S in line
# on the same x strip
set unit_pitch 1.56
set unit_x0    -13.26
set a_units    {2 6 11 15}
for {set k 0} {$k < 18} {incr k} {
    place brolix_gm_m2u [expr {$unit_x0 + $unit_pitch * $k}] 12
}
set steer_x 24
place brolix_gm_m2s $steer_x 12

# gain-step inverters, gain_low to gl_n on the right, gl_n to gl_p on the left
set inverter_x {-20.5 -24}
foreach x $inverter_x {
    place brolix_gm_invn $x 19.2
    place brolix_gm_invp $x 22.8
}

# QR (two left) beside T1, all in the same orientation
set npn_x {-18 -10.8 -3.6 3.6 10.8 18}
foreach x $npn_x {
    place npn13G2 $x -16
}

foreach {name x y} {
    rcas  12   21
    rcas -12   21
    rcas  29   21
    rg   -18   3
    rb   -27 -25.5
    rc    27 -14
} {
    place brolix_gm_$name $x $y
    place brolix_gm_${name}_extblock $x $y
}

# caps with the bottom plate on s share one Metal5 sheet, as do those on x
foreach {name x y} {
    cgs  -41.65  -1.25
    cd   -39.6  -15.7
    cvg  -52.6   26.2
    cvb  -60.6  -48.0
    cm1   37.9    2.9
    cc    49.6   24.4
    cb    44.6  -19.4
    ct1   27    -26
    ccasa 10    34
    ccasb -16.7 44
    ccass 17.3  61
} {
    place brolix_gm_$name $x $y
}

load brolix_gm
ptap_ring -22.0 -23.5 22.5 -9.5 0.8

# ------------------------------------------------------------------------------
# MOS branch
# ------------------------------------------------------------------------------

# M1 drains to x, sources to s
foreach cx {-6 6} {
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$cx - 2.04 + 0.51 * $k}]
        if {$k % 2 == 0} {
            rect via2 [expr {$x - 0.1}] 0.8 [expr {$x + 0.1}] 2.2
        } else {
            rect via2 [expr {$x - 0.1}] -2.0 [expr {$x + 0.1}] -0.6
        }
    }
    rect m3 [expr {$cx - 2.3}] 0.6 [expr {$cx + 2.3}] 11.4
    rect m2 [expr {$cx - 2.04}] -4.6 [expr {$cx + 2.04}] -2.575
}

# MR source to s, drain tied to its gate
rect via2 0.155 -1.6 0.355 -0.4
rect m1 -0.385 -0.3 -0.125 0.2
rect m2 -0.1 -0.05 0.1 5.8
rect m2 -0.3 -2.24 0.3 -1.95
stack 2 4 -0.4 5.0 0.4 5.8

# s and x strips
rect m3 -14  -3.0  8.3  -0.4
rect m3 -14 -17  -12   -0.4
rect m3 3.7  2.5 34.2   5.5

# g bar
rect m2 -31.3 -6.95 41 -4.5

# M2 units and M2S: sources to x, drains to out or vdd
for {set k 0} {$k < 18} {incr k} {
    set x [expr {$unit_x0 + $unit_pitch * $k}]
    rect via2 [expr {$x - 0.1}] 9.9 [expr {$x + 0.1}] 11.3
    foreach side {-0.51 0.51} {
        rect via2 [expr {$x + $side - 0.1}] 12.5 [expr {$x + $side + 0.1}] 13.9
    }
}
for {set k 0} {$k <= 28} {incr k} {
    set x [expr {$steer_x - 7.14 + 0.51 * $k}]
    if {$k % 2 == 0} {
        rect via2 [expr {$x - 0.1}] 12.5 [expr {$x + 0.1}] 13.9
    } else {
        rect via2 [expr {$x - 0.1}] 9.9 [expr {$x + 0.1}] 11.3
    }
}
rect m3 -14    9.8 31.4 11.4
rect m3 -14   12.3 14   14.1
rect m3 16.6  12.3 31.4 14.1
stack 3 4 23 12.4 24.5 14.0

# one substrate ring round the M2 units, tied to the ring of M2S
ptap_ring -14.4 8.6 14.4 16.7 0.8
rect m1 15.0 11.5 16.45 12.5

# gate rails, vcas_b on Metal2 and vcas_a on Metal3 above it
rect m2 -14 15.3 14 15.7
rect m3 -14 16.1 14 16.5
for {set k 0} {$k < 18} {incr k} {
    set x [expr {$unit_x0 + $unit_pitch * $k}]
    if {$k in $a_units} {
        stack 2 3 [expr {$x - 0.25}] 14.48 [expr {$x + 0.25}] 15.0
        rect m3 [expr {$x - 0.25}] 14.48 [expr {$x + 0.25}] 16.5
    } else {
        rect m2 [expr {$x - 0.2}] 14.48 [expr {$x + 0.2}] 15.7
    }
}

# ------------------------------------------------------------------------------
# Cascode gate feeds
# ------------------------------------------------------------------------------

# vcas_a: rail up to RCAS and the top plate of CCASA
rect m3 9.6 16.1 10.4 22.6
rect m2 9.6 18.4 12.18 18.9
stack 2 3 9.6 18.3 10.4 19.0
stack 3 6 9.0 20.6 11.0 22.6
rect m6 9.0 20.6 11.0 26.5

# vcas_b: rail up to RCASB and the top plate of CCASB
rect m2 -10.4 15.3 -9.6 22.6
rect m2 -12.18 18.4 -9.6 18.9
stack 2 6 -11.0 20.6 -9.0 22.6
rect m6 -11.0 20.6 -9.0 29.0

# vcas_s: top gate bar of M2S up to RCASS and the top plate of CCASS
rect m2 26.195 14.575 27.415 21.0
rect m2 26.5 18.4 29.18 19.0
stack 2 6 25.9 19.0 27.9 21.0
rect m6 25.9 19.0 27.9 46.0

# bottom plates up from the vdd bus on Metal4; CCASS shares the sheet of CCASA
rect m4 14 23.2 16 25.5
stack 4 5 14 24.6 16 25.5
rect m4 -4 23.2 -2 28.0
stack 4 5 -4 26.8 -2 28.0
rect m5 5 43.0 8 44.5

# ------------------------------------------------------------------------------
# Gain-step inverters
# ------------------------------------------------------------------------------

# Each inverter: gates joined on Metal2, drains on Metal3, sources bridged on
# Metal1 to their own guard ring. The spare gate pads are lengthened to the
# Metal2 area rule.
foreach x $inverter_x {
    rect m2 [expr {$x - 0.1}] 19.775 [expr {$x + 0.1}] 22.225
    rect m2 [expr {$x - 0.1}] 17.7   [expr {$x + 0.1}] 18.625
    rect via2 [expr {$x - 0.355}] 19.1 [expr {$x - 0.155}] 19.3
    rect via2 [expr {$x - 0.355}] 22.7 [expr {$x - 0.155}] 22.9
    rect m3 [expr {$x - 0.355}] 18.835 [expr {$x - 0.155}] 23.165
    rect m1 [expr {$x + 0.38}] 19.1 [expr {$x + 0.75}] 19.3
    rect m1 [expr {$x + 0.38}] 22.7 [expr {$x + 0.75}] 22.9
    rect m1 [expr {$x - 0.3}] 17.0 [expr {$x + 0.3}] 18.1
    rect m1 [expr {$x + 0.45}] 23.8 [expr {$x + 0.95}] 24.4
    stack 1 4 [expr {$x + 0.45}] 23.8 [expr {$x + 0.95}] 24.4
}
rect m1 -24.9 17.0 -15.0 17.6

# gl_n from the right inverter to the left one's gate and to RCASB, on Metal4
lassign $inverter_x gl_n_x gl_p_x
rect m2 [expr {$gl_n_x - 0.1}] 23.375 [expr {$gl_n_x + 0.1}] 24.2
rect m3 [expr {$gl_n_x - 0.455}] 22.8 [expr {$gl_n_x - 0.055}] 25.2
stack 3 4 [expr {$gl_n_x - 0.455}] 24.8 [expr {$gl_n_x - 0.055}] 25.2
rect m2 [expr {$gl_p_x - 0.1}] 23.375 [expr {$gl_p_x + 0.1}] 25.3
stack 2 4 [expr {$gl_p_x - 0.2}] 24.8 [expr {$gl_p_x + 0.2}] 25.3
rect m4 [expr {$gl_p_x - 0.2}] 24.8 -11.7 25.2
rect m2 -12.18 23.24 -11.82 25.3
stack 2 4 -12.3 24.7 -11.7 25.3

# gl_p from the left inverter to RCASS, on Metal3
rect m3 [expr {$gl_p_x - 1.7}] 22.865 [expr {$gl_p_x - 0.155}] 23.165
rect m3 [expr {$gl_p_x - 1.7}] 22.865 [expr {$gl_p_x - 1.3}] 26.4
rect m3 [expr {$gl_p_x - 1.7}] 26.0 29.4 26.4
rect m2 28.82 23.24 29.18 26.5
stack 2 3 28.7 25.9 29.3 26.5

# ------------------------------------------------------------------------------
# Bipolar branch
# ------------------------------------------------------------------------------

foreach x $npn_x {
    rect via2 [expr {$x - 0.6}] -16.6 [expr {$x + 0.6}] -15.4
    rect m1 [expr {$x - 0.9}] -14.99 [expr {$x + 0.9}] -10.5
    rect m1 [expr {$x - 0.9}] -21.5 [expr {$x + 0.9}] -17.02
}

# QR emitters to s, collector and base to i_base
rect m3 -34 -17 -10.1 -15
rect m1 -21.6 -11.5 -9.9 -10.5
rect m1 -21.6 -21.5 -9.9 -20.5
rect m1 -21.6 -21.5 -20.8 -10.5
stack 1 2 -21.6 -21.5 -20.8 -20.5
rect m2 -21.6 -29.5 -20.8 -20.5
rect m2 -31.3 -29.5 -20.8 -28.5

# T1 emitters to e, collectors to c1, bases to b
rect m3 -4.3 -17 18.7 -15
rect m1 -4.5 -11.5 19.5 -10.5
rect m1 -5.5 -21.5 19.5 -20.5
rect m3 -31.3 -22 34.2 -20
foreach x {-5.0 2.0 9.0 18.9} {
    stack 1 3 [expr {$x - 0.5}] -21.5 [expr {$x + 0.5}] -20.5
}
stack 1 2 18.6 -11.5 19.5 -10.5
rect m2 18.6 -11.6 30.6 -10.4

# RB between b and i_base
rect m2 -27.93 -24.16 -26.07 -20.2
stack 2 3 -27.6 -21.8 -26.4 -20.2
rect m2 -27.93 -28.5 -26.07 -26.84

# RC from c1 to vdd
rect m2 26.07 -19.5 27.93 -16.74
stack 2 4 26.4 -19.5 27.6 -18.5

# ------------------------------------------------------------------------------
# Capacitor plates
# ------------------------------------------------------------------------------

# s sheet to the QR emitter strip, with the plates kept 0.1 um apart for TM1.b
rect m5 -34.6 -74.6 -34.0 44.8
rect m5 -51.5   7.4 -34.0   7.7
rect m5 -45.2 -10.2 -34.0  -9.9
rect m5 -45.2 -21.5 -34.0 -21.2
rect m5 -34.5 -17 -31.5 -15
stack 3 5 -33.6 -16.8 -31.8 -15.2

# CGS top to g
rect m6 -36 -6.8 -28.5 -3.8
stack 2 6 -31.5 -6.6 -28.8 -4.0

# CD top to b
rect m6 -38 -20.4 -28.5 -18.4
stack 3 6 -31.5 -20.3 -29.0 -18.5

# CVB top to i_base
rect m6 -36 -30.0 -28.5 -27.5
stack 2 6 -31.3 -29.9 -29.0 -27.6

# CVG top to i_gate, RG and MR
rect m6 -36 13.5 -27.5 17.0
stack 4 6 -31.0 13.8 -28.0 16.7
rect m4 -31.0 14.3 -17.5 16.2
rect m2 -18.18 12.74 -17.82 15.6
stack 2 4 -18.4 14.6 -17.6 15.6
rect m4 -19.0 5.0 -17.5 16.2
rect m4 -19.0 5.0 0.4 5.8

# RG bottom pad on the g bar
rect m2 -18.18 -6.95 -17.82 -6.5

# x sheet from the x strip
rect m5 33.4 8.2 43.4 8.9
rect m5 31.5 2.5 34.2 5.5
stack 3 5 31.8 2.7 33.8 5.3

# CM1 and CB tops to g
rect m6 37 -9.7 40.5 1
stack 2 6 37.2 -5.6 40.3 -3.3
rect m2 37.2 -5.6 40.3 -3.3

# CC top to c1, down to RC and CT1
rect m6 44.5 -7.6 48.0 10
stack 4 6 44.7 -7.6 47.8 -5.0
rect m4 29.0 -8.0 47.8 -6.6
rect m4 29.0 -25.8 30.6 -6.6
stack 2 4 29.0 -11.6 30.6 -10.4

# CT1 bottom on c1, top on the b tab of CB
rect m5 28.5 -25.8 30.8 -24.2
stack 4 5 29.0 -25.8 30.6 -24.2
rect m6 27 -26.9 33.1 -25.1
rect m5 31.8 -27.5 34.2 -19.5
rect via5 31.9 -26.4 32.7 -25.6
stack 3 5 32.2 -21.9 33.8 -20.1

# vdd from RC up past M2S to RCAS and the inverters
rect m4 23 -19.5 24.5 24
rect m4 23 -19.5 27.6 -18.5
rect m4 -25 23.2 24.5 24.0
stack 2 4 11.6 23.2 12.4 24.0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label_port g      m2  -20    -5.7
label_port s      m3  -20   -16
label_port e      m3   10   -16
label_port out    m3    0    13.3
label_port i_gate m4  -10     5.4
label_port i_base m2  -24   -29
label_port vdd    m4   23.75  10
label_port gain_low m2 -20.5 21.0
label_port vss    m1    0    17.3

gds write $out_gds
quit -noprompt
