# ------------------------------------------------------------------------------
# passives.tcl  Drawing helpers of the passive leaf cells
# ------------------------------------------------------------------------------

# The leaf script sets top and out_gds before sourcing this file.

set metals {m1 m2 m3 m4 m5 m6}
set cuts   {via1 via2 via3 via4 via5}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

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

proc device {name generator parameters} {
    load $name
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

proc place {name x y} {
    global top
    load $top
    box 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x y} {
    global top
    load $top
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), so a read-only GDS cell that
# holds only that layer is placed over each rppd. rsil comes with its own.
source layout/extblock.tcl
gds readonly true

proc extblock_cell {name half_width half_length} {
    global out_gds
    set path [file dirname $out_gds]/$name.gds
    extblock_gds $path $name -$half_width -$half_length $half_width $half_length
    gds read $path
}

# EXTBlock reaches 0.2 um past the body and 0.18 um past the poly heads
proc rppd {name width length} {
    device $name rppd [list w $width l $length bar 0]
    extblock_cell ${name}_extblock [expr {$width / 2.0 + 0.2}] [expr {$length / 2.0 + 0.61}]
}

proc place_rppd {name x y} {
    place $name $x $y
    place ${name}_extblock $x $y
}

# ------------------------------------------------------------------------------
# Substrate
# ------------------------------------------------------------------------------

proc ptap_strip {x1 y1 x2 y2} {
    global top
    load $top
    rect ptap $x1 $y1 $x2 $y2
    rect m1   $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
