# ------------------------------------------------------------------------------
# brolix_bias.tcl  Bias block layout, kit devices and strap wiring
# ------------------------------------------------------------------------------

set top      brolix_bias
set out_dir  build/layout
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Grid and geometry
# ------------------------------------------------------------------------------

set track_pitch  0.6
set track_width  0.3
set strap_width  0.2
set device_gap   1.0
set tap_height   1.0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# EXTBlock cells for the rppd bodies
# ------------------------------------------------------------------------------

source layout/extblock.tcl

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# Each cell records its bounding box and its pin points in the cell's own um.
# Pin points lie on the generator's own Metal2, so the straps start there.

proc label_point {name} {
    findlabel $name
    set values [box values]
    return [list [lindex $values 0] [lindex $values 1]]
}

proc finish_cell {name pins} {
    global cells
    select top cell
    set bbox [box values]
    erase labels
    dict set cells $name [dict create bbox $bbox pins $pins]
}

proc mos_cell {name type w l fingers} {
    load $name
    set params [sg13g2::sg13_lv_${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $fingers
    dict set params conn_gates 1
    dict set params botc 0
    dict set params viagate 0
    sg13g2::sg13_lv_${type}_draw $params

    # At w 0.15 the generator puts the gate pad 0.095 um from the drain and
    # source Metal1, so the pad is lifted and the contacts get more Metal1.
    if {$w < 0.3} {
        lassign [label_point G] gx gy
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        box values ${bx1}um [expr {$gy - 0.12}]um ${bx2}um ${by2}um
        select area
        move n 0.25um
        select clear
        set half [expr {$l / 2.0}]
        rect poly [expr {-$half}] [expr {$gy - 0.12}] $half [expr {$gy + 0.13}]
        foreach pin {D S} {
            lassign [label_point $pin] px py
            rect metal1 [expr {$px - 0.15}] [expr {$py - 0.35}] [expr {$px + 0.15}] [expr {$py + 0.1}]
        }
    }

    if {$fingers == 1} {
        set drains  [list [label_point D]]
        set sources [list [label_point S]]
    } else {
        lassign [label_point D0] x0 y0
        lassign [label_point S1] x1 y1
        set pitch [expr {$x1 - $x0}]
        set drains {}
        set sources {}
        for {set column 0} {$column <= $fingers} {incr column} {
            set point [list [expr {$x0 + $column * $pitch}] $y0]
            if {$column % 2} {lappend sources $point} else {lappend drains $point}
        }
    }
    finish_cell $name [dict create D $drains S $sources G [list [label_point G]]]
}

proc rppd_cell {name w l} {
    load $name
    set params [sg13g2::rppd_defaults]
    dict set params w $w
    dict set params l $l
    dict set params bar 0
    dict set params guard 0
    sg13g2::rppd_draw $params
    finish_cell $name [dict create R1 [list [label_point R1]] R2 [list [label_point R2]]]
}

set cells [dict create]

# core and start-up
mos_cell brolix_bias_n_core   nmos 10   1    4
mos_cell brolix_bias_n_single nmos 10   1    1
mos_cell brolix_bias_n_kick   nmos 1    0.5  1
mos_cell brolix_bias_n_hold   nmos 0.15 2    1
mos_cell brolix_bias_n_logic  nmos 0.5  0.13 1
mos_cell brolix_bias_n_switch nmos 1    0.13 1
mos_cell brolix_bias_n_enable nmos 5    0.13 4
mos_cell brolix_bias_n_enable1 nmos 2   0.13 1
mos_cell brolix_bias_n_replica nmos 10  0.13 20
mos_cell brolix_bias_n_slow   nmos 0.5  1    1
rppd_cell brolix_bias_r_core  1   16.7
rppd_cell brolix_bias_r_start 0.5 20

# mirrors and DAC
mos_cell brolix_bias_p_mirror12 pmos 8    2.5  12
mos_cell brolix_bias_p_mirror18 pmos 8    2.5  18
mos_cell brolix_bias_p_mirror1  pmos 8    2.5  1
mos_cell brolix_bias_p_unit     pmos 6    2.5  4
mos_cell brolix_bias_p_unit1    pmos 6    2.5  1
mos_cell brolix_bias_p_pullup   pmos 0.15 20   1
mos_cell brolix_bias_p_switch   pmos 1    0.13 1
mos_cell brolix_bias_p_logic    pmos 0.5  0.13 1
mos_cell brolix_bias_p_gate     pmos 5    0.13 4
mos_cell brolix_bias_p_ramp     pmos 0.5  2.5  1
mos_cell brolix_bias_p_slow     pmos 0.5  1    1

# base current law
mos_cell brolix_bias_p_ptat32   pmos 6    10   32
mos_cell brolix_bias_p_ptat16   pmos 6    10   16
mos_cell brolix_bias_p_ptat8    pmos 6    10   8
mos_cell brolix_bias_p_ptat1    pmos 6    10   1
mos_cell brolix_bias_p_lift     pmos 7.87 10   2
mos_cell brolix_bias_p_tail     pmos 8.03 10   16
mos_cell brolix_bias_p_pair     pmos 10   2    4
mos_cell brolix_bias_p_pair1    pmos 10   2    1
mos_cell brolix_bias_p_keep     pmos 2.4  5    1
mos_cell brolix_bias_p_supply   pmos 0.62 7.8  1
mos_cell brolix_bias_n_out      nmos 10   8    2
mos_cell brolix_bias_n_out1     nmos 10   8    1
mos_cell brolix_bias_n_cascode  nmos 10   1    2
mos_cell brolix_bias_n_cascode1 nmos 10   1    1
mos_cell brolix_bias_p_detect   pmos 6    2.5  2
mos_cell brolix_bias_p_kick     pmos 2    1    1
mos_cell brolix_bias_p_inverter pmos 0.5  0.5  1
mos_cell brolix_bias_n_inverter nmos 0.5  0.5  1
mos_cell brolix_bias_n_ptatkick nmos 2    1    1
rppd_cell brolix_bias_r_ptat    2   34.3
rppd_cell brolix_bias_r_kick    0.5 20
rppd_cell brolix_bias_r_top     1   39.52
rppd_cell brolix_bias_r_bottom  1   29.18
rppd_cell brolix_bias_r_gate    1   28.22
rppd_cell brolix_bias_r_replica 16  34.05

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# MOS entries are cell, drain, gate, source. Resistor entries are cell, upper
# end, lower end. Dummies have every terminal on their rail and are dropped by
# LVS.

set row_core {
    brolix_bias_n_single  vss         vss         vss
    brolix_bias_n_core    bias_p      bias_n      core_source
    brolix_bias_n_core    bias_p      bias_n      core_source
    brolix_bias_n_core    bias_p      bias_n      core_source
    brolix_bias_n_core    bias_p      bias_n      core_source
    brolix_bias_n_core    bias_n      bias_n      vss
    brolix_bias_n_core    bias_p      bias_n      core_source
    brolix_bias_n_core    bias_p      bias_n      core_source
    brolix_bias_n_core    bias_p      bias_n      core_source
    brolix_bias_n_core    bias_p      bias_n      core_source
    brolix_bias_n_single  vss         vss         vss
    brolix_bias_n_single  start_gate  bias_n      vss
    brolix_bias_n_kick    start_drain start_gate  start_source
    brolix_bias_n_hold    bias_n      start_gate  vss
    brolix_bias_n_logic   trim0_n     trim0       vss
    brolix_bias_n_logic   trim1_n     trim1       vss
    brolix_bias_n_logic   trim2_n     trim2       vss
    brolix_bias_n_switch  gate0       trim0       law_p
    brolix_bias_n_switch  gate1       trim1       law_p
    brolix_bias_n_switch  gate2       trim2       law_p
    brolix_bias_n_switch  gate_base   trim0       law_p
    brolix_bias_n_switch  gate_base   trim1       law_p
    brolix_bias_n_switch  gate_base   trim2       law_p
    brolix_bias_n_single  law_det     bias_n      vss
    brolix_bias_n_inverter kick_on   law_det     vss
    brolix_bias_n_ptatkick ptat_kick kick_on     vss
    brolix_bias_n_ptatkick law_p_kick kick_on    vss
    brolix_bias_n_logic   en_n        en          vss
    brolix_bias_n_enable  core_return en          vss
    brolix_bias_n_enable1 start_source en         vss
    brolix_bias_n_switch  bias_n      en_n        vss
    brolix_bias_n_switch  i_gate      en_n        vss
    brolix_bias_n_switch  i_base      en_n        vss
    brolix_bias_n_enable  replica_p   window      ptat_p
    brolix_bias_n_replica replica_tail en         vss
    brolix_bias_n_logic   ramp1       en_n        vss
    brolix_bias_n_logic   ramp2       ramp1_n     vss
    brolix_bias_n_slow    ramp1_n     ramp1       vss
    brolix_bias_n_slow    ramp2_n     ramp2       vss
    brolix_bias_n_logic   window_n    en          window_mid
    brolix_bias_n_logic   window_mid  ramp2_n     vss
    brolix_bias_n_logic   window      window_n    vss
    brolix_bias_r_core    core_source core_return
    brolix_bias_r_kick    law_kick    nA
    brolix_bias_r_kick    ptat_p      ptat_kick
    brolix_bias_r_kick    law_p       law_p_kick
    brolix_bias_r_start   bias_p      start_drain
}

set row_mirror_a {
    brolix_bias_p_mirror1  vdd     vdd     vdd
    brolix_bias_p_mirror18 i_gate  bias_p  vdd
    brolix_bias_p_mirror12 bias_n  bias_p  vdd
    brolix_bias_p_mirror18 i_gate  bias_p  vdd
    brolix_bias_p_mirror1  vdd     vdd     vdd
}

set row_mirror_b {
    brolix_bias_p_mirror1  vdd     vdd     vdd
    brolix_bias_p_mirror18 i_gate  bias_p  vdd
    brolix_bias_p_mirror12 bias_p  bias_p  vdd
    brolix_bias_p_mirror18 i_gate  bias_p  vdd
    brolix_bias_p_mirror1  vdd     vdd     vdd
}

set row_mirror_c {
    brolix_bias_p_mirror1  vdd        vdd       vdd
    brolix_bias_p_mirror18 i_gate     bias_p    vdd
    brolix_bias_p_mirror1  vdd        vdd       vdd
    brolix_bias_p_pullup   start_gate bias_n    vdd
    brolix_bias_p_switch   trim0_n    trim0     vdd
    brolix_bias_p_switch   trim1_n    trim1     vdd
    brolix_bias_p_switch   trim2_n    trim2     vdd
    brolix_bias_p_switch   gate0      trim0_n   law_p
    brolix_bias_p_switch   gate1      trim1_n   law_p
    brolix_bias_p_switch   gate2      trim2_n   law_p
    brolix_bias_p_switch   gate_base  trim0_n   law_p
    brolix_bias_p_switch   gate_base  trim1_n   law_p
    brolix_bias_p_switch   gate_base  trim2_n   law_p
    brolix_bias_p_logic    gate0      trim0     vdd
    brolix_bias_p_logic    gate1      trim1     vdd
    brolix_bias_p_logic    gate2      trim2     vdd
    brolix_bias_p_logic    pullup_0   trim0     vdd
    brolix_bias_p_logic    pullup_1   trim1     pullup_0
    brolix_bias_p_logic    gate_base  trim2     pullup_1
}

# DAC units interleaved by bit over two rows
proc dac_row {bits} {
    set gates [dict create b gate_base 0 gate0 1 gate1 2 gate2]
    set entries [list brolix_bias_p_unit1 vdd vdd vdd]
    foreach bit $bits {
        lappend entries brolix_bias_p_unit i_base [dict get $gates $bit] vdd
    }
    lappend entries brolix_bias_p_unit1 vdd vdd vdd
    return $entries
}
set row_dac_a [dac_row {2 b 1 2 b 0 b 2 1 b 2}]
set row_dac_b [dac_row {2 b 1 2 b 0 2 1 b 2}]

# Long rppd are drawn as series segments whose lengths add up to the
# schematic's, turned at every joint so that each inner node sits on one
# track. The extra heads add 70 ohm um over w per joint, under 1% of each
# resistor.
proc resistor_chain {cell first last count name} {
    set entries {}
    for {set segment 1} {$segment <= $count} {incr segment} {
        set from [expr {$segment == 1 ? $first : "${name}_[expr {$segment - 1}]"}]
        set to   [expr {$segment == $count ? $last : "${name}_$segment"}]
        if {$segment % 2} {
            lappend entries $cell $from $to
        } else {
            lappend entries $cell $to $from
        }
    }
    return $entries
}

set row_resistors [concat \
    [resistor_chain brolix_bias_r_ptat   nE vss 2 r1] \
    [resistor_chain brolix_bias_r_top    nD gB  5 rt] \
    [resistor_chain brolix_bias_r_bottom gB vss 4 rbt] \
    [resistor_chain brolix_bias_r_gate   gA vss 6 ra] \
    [resistor_chain brolix_bias_r_replica replica_e replica_tail 2 rw]]

# pair halves in ABBA order
set row_pair {
    brolix_bias_p_pair1   vdd     vdd     vdd
    brolix_bias_p_pair    vss     gA      tl
    brolix_bias_p_pair    no      gB      tl
    brolix_bias_p_pair    no      gB      tl
    brolix_bias_p_pair    vss     gA      tl
    brolix_bias_p_pair1   vdd     vdd     vdd
    brolix_bias_p_keep    nA      bias_p  vdd
    brolix_bias_p_supply  gB      en_n    vdd
    brolix_bias_p_detect  law_det  ptat_p  vdd
    brolix_bias_p_kick    law_kick law_det vdd
    brolix_bias_p_inverter kick_on law_det vdd
    brolix_bias_p_switch  en_n     en      vdd
    brolix_bias_p_switch  bias_p   en      vdd
    brolix_bias_p_switch  ptat_p   en      vdd
    brolix_bias_p_inverter law_det en      vdd
    brolix_bias_p_switch  law_p    en      vdd
    brolix_bias_p_gate    replica_p window_n ptat_p
    brolix_bias_p_ramp    ramp1    bias_p  vdd
    brolix_bias_p_ramp    ramp2    bias_p  vdd
    brolix_bias_p_slow    ramp1_n  ramp1   vdd
    brolix_bias_p_slow    ramp2_n  ramp2   vdd
    brolix_bias_p_logic   window_n en      vdd
    brolix_bias_p_logic   window_n ramp2_n vdd
    brolix_bias_p_switch  window   window_n vdd
}

# output mirror and its cascodes, halves in ABBA order
set row_output {
    brolix_bias_n_out1      vss      vss  vss
    brolix_bias_n_out       no_low   no   vss
    brolix_bias_n_out       law_low  no   vss
    brolix_bias_n_out       law_low  no   vss
    brolix_bias_n_out       no_low   no   vss
    brolix_bias_n_out1      vss      vss  vss
    brolix_bias_n_cascode1  vss      vss  vss
    brolix_bias_n_cascode   no       no   no_low
    brolix_bias_n_cascode   law_p    no   law_low
    brolix_bias_n_cascode   law_p    no   law_low
    brolix_bias_n_cascode   no       no   no_low
    brolix_bias_n_cascode1  vss      vss  vss
}

set row_ptat {
    brolix_bias_p_ptat1     vdd     vdd     vdd
    brolix_bias_p_lift      gB      ptat_p  vdd
    brolix_bias_p_ptat8     gA      ptat_p  vdd
    brolix_bias_p_ptat32    nA      ptat_p  vdd
    brolix_bias_p_ptat8     ptat_p  ptat_p  vdd
    brolix_bias_p_ptat16    nD      ptat_p  vdd
    brolix_bias_p_tail      tl      ptat_p  vdd
    brolix_bias_p_ptat8     replica_p replica_p vdd
    brolix_bias_p_ptat8     replica_p replica_p vdd
    brolix_bias_p_ptat8     replica_p replica_p vdd
    brolix_bias_p_ptat1     vdd     vdd     vdd
    brolix_bias_p_mirror1   vdd     vdd     vdd
    brolix_bias_p_mirror12  law_p   law_p   vdd
    brolix_bias_p_mirror1   vdd     vdd     vdd
}

set rows [list \
    [list nmos $row_core] \
    [list pmos $row_mirror_c] \
    [list pmos $row_mirror_a] \
    [list pmos $row_mirror_b] \
    [list pmos $row_dac_a] \
    [list pmos $row_dac_b] \
    [list nmos $row_resistors] \
    [list nmos $row_output] \
    [list pmos $row_pair] \
    [list pmos $row_ptat]]

set ports {i_gate i_base trim2 trim1 trim0 en vdd vss}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load $top
gds readonly true
set row_x0 2.0

# pins: net side x y, side up for gates and upper resistor ends
set row_data {}
set row_base 0.0
foreach row $rows {
    lassign $row kind entries
    set rail [expr {$kind eq "nmos" ? "vss" : "vdd"}]

    # instances along x
    set placed {}
    set x $row_x0
    set height 0.0
    set index 0
    while {$index < [llength $entries]} {
        set cell [lindex $entries $index]
        set pins [dict get $cells $cell pins]
        lassign [dict get $cells $cell bbox] bx1 by1 bx2 by2
        if {[dict exists $pins G]} {
            set nets [lrange $entries [expr {$index + 1}] [expr {$index + 3}]]
            incr index 4
        } else {
            set nets [lrange $entries [expr {$index + 1}] [expr {$index + 2}]]
            incr index 3
        }
        lappend placed [list $cell [expr {$x - $bx1}] $nets]
        set x [expr {$x + ($bx2 - $bx1) + $device_gap}]
        set height [expr {max($height, $by2 - $by1)}]
    }
    set row_x1 [expr {$x - $device_gap}]

    # pins by side
    set pin_list {}
    set up_nets {}
    set down_nets [list $rail]
    foreach item $placed {
        lassign $item cell origin nets
        set pins [dict get $cells $cell pins]
        if {[dict exists $pins G]} {
            lassign $nets drain gate source
            set plan [list D $drain down G $gate up S $source down]
        } else {
            lassign $nets upper lower
            set plan [list R1 $upper up R2 $lower down]
        }
        foreach {pin net side} $plan {
            foreach point [dict get $pins $pin] {
                lassign $point px py
                lappend pin_list [list $net $side [expr {$origin + $px}] $py $cell [expr {$pin eq "G"}]]
            }
            if {$side eq "up"} {
                if {$net ni $up_nets} {lappend up_nets $net}
            } elseif {$net ni $down_nets} {
                lappend down_nets $net
            }
        }
    }

    # vertical plan: drain and source tracks, tap, devices, gate tracks
    set down_y {}
    set y [expr {$row_base + 0.5}]
    foreach net $down_nets {
        dict set down_y $net $y
        set y [expr {$y + $track_pitch}]
    }
    set tap_y0 [expr {$y + 0.3}]
    set device_y0 [expr {$tap_y0 + $tap_height + 1.0}]
    set up_y {}
    set y [expr {$device_y0 + $height + 1.0}]
    foreach net $up_nets {
        dict set up_y $net $y
        set y [expr {$y + $track_pitch}]
    }
    set row_top [expr {$y + 0.5}]

    # instances, bottom-aligned
    set instance 0
    foreach item $placed {
        lassign $item cell origin nets
        set by1 [lindex [dict get $cells $cell bbox] 1]
        set origin_y [expr {$device_y0 - $by1}]
        box values [snap $origin]um [snap $origin_y]um [snap $origin]um [snap $origin_y]um
        getcell $cell child 0 0
        if {[string match brolix_bias_r_* $cell]} {
            lassign [dict get $cells $cell bbox] bx1 by1 bx2 by2
            set block ${cell}_extblock_$instance
            extblock_gds $out_dir/$block.gds $block [expr {$bx1 - 0.18}] [expr {$by1 - 0.18}] [expr {$bx2 + 0.18}] [expr {$by2 + 0.18}]
            gds read $out_dir/$block.gds
            load $top
            box values [snap $origin]um [snap $origin_y]um [snap $origin]um [snap $origin_y]um
            getcell $block child 0 0
        }
        incr instance
    }
    set fixed {}
    foreach pin $pin_list {
        lassign $pin net side px py cell gate
        set by1 [lindex [dict get $cells $cell bbox] 1]
        lappend fixed [list $net $side $px [expr {$py + $device_y0 - $by1}] $gate]
    }

    lappend row_data [dict create kind $kind rail $rail pins $fixed up $up_y down $down_y \
        x0 $row_x0 x1 $row_x1 tap_y0 $tap_y0 device_y0 $device_y0 height $height \
        bottom $row_base top $row_top]
    set row_base $row_top
}

# ------------------------------------------------------------------------------
# PTAT core array
# ------------------------------------------------------------------------------

# Collector, base and emitter of each unit kind. Dummy sites (X) keep the
# array's pitch around its edge.
set unit_nets {
    A  {nA      nA  vss}
    B  {ptat_p  nA  nE}
    D  {nD      nD  vss}
    R  {replica_p nA replica_e}
}
set emitter_offset {vss 0.4 nE -0.4 replica_e -0.4}
set channel_order  {nA ptat_p nD replica_p}

set npn_pitch_x  7.2
set npn_pitch_y  7.7
set npn_columns  18
set npn_rows     16
set ring_width   0.8

# 16 rows of 18 units, two diode units a row at columns c and 17 - c, with c
# stepped by two so that rows and columns alike are mirrored about the centre
set dummy_row [lrepeat [expr {$npn_columns + 2}] X]
set npn_grid [list $dummy_row]
for {set row 0} {$row < $npn_rows} {incr row} {
    set half [expr {$row < $npn_rows / 2 ? $row : $npn_rows - 1 - $row}]
    set column_a [expr {(2 * $half + 1) % ($npn_columns / 2)}]
    set units [lrepeat $npn_columns B]
    lset units $column_a A
    lset units [expr {$npn_columns - 1 - $column_a}] A
    lappend npn_grid [concat X $units X]
}
lappend npn_grid $dummy_row
lappend npn_grid {X D D D D X}

# wake-up replica, 88 units in five rows above the reference
foreach count {18 18 18 18 16} {
    set pad [lrepeat [expr {($npn_columns + 2 - $count) / 2}] X]
    lappend npn_grid [concat $pad [lrepeat $count R] $pad]
}

# channel nets: collectors below, bases above
set channel_nets [dict create]
set row 0
foreach units $npn_grid {
    foreach kind $units {
        if {$kind eq "X"} continue
        lassign [dict get $unit_nets $kind] collector base
        dict lappend channel_nets $row $collector
        dict lappend channel_nets [expr {$row - 1}] $base
    }
    incr row
}

set ring_x0 [expr {$row_x0 - 1.5}]
set ring_y0 [expr {$row_base + 1.5}]
set npn_x0  [expr {$ring_x0 + $ring_width + 1.0 + 3.35}]
set npn_y0  [expr {$ring_y0 + $ring_width + 1.0 + 3.33}]

proc channel_y {row net} {
    global channel_nets channel_order npn_y0 npn_pitch_y
    set nets {}
    foreach name $channel_order {
        if {$name in [dict get $channel_nets $row]} {lappend nets $name}
    }
    set index [lsearch $nets $net]
    return [expr {$npn_y0 + ($row + 0.5) * $npn_pitch_y + ($index - ([llength $nets] - 1) / 2.0)}]
}

# Metal3 tracks of the array, net and y to the rightmost via
set array_tracks [dict create]
proc array_track {net y x} {
    global array_tracks
    set key [list $net $y]
    if {![dict exists $array_tracks $key] || [dict get $array_tracks $key] < $x} {
        dict set array_tracks $key $x
    }
}

# Metal1 stub from a collector or base bar to a channel track
proc npn_stub {net x y_bar y_track} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y_bar, $y_track - 0.15)}] \
        [expr {$x + 0.15}] [expr {max($y_bar, $y_track + 0.15)}]
    via via1 $x $y_track
    rect metal2 [expr {$x - 0.25}] [expr {$y_track - 0.15}] [expr {$x + 0.25}] [expr {$y_track + 0.15}]
    via via2 $x $y_track
    array_track $net $y_track $x
}

load $top
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load $top

set row 0
foreach units $npn_grid {
    set y [expr {$npn_y0 + $row * $npn_pitch_y}]
    set column 0
    foreach kind $units {
        set x [expr {$npn_x0 + $column * $npn_pitch_x}]

        # Dummy sites stay empty. A drawn npn13G2 with no current stalls the
        # self-heating model in every transient of the amplifier.
        if {$kind eq "X"} {
            incr column
            continue
        }
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell npn13G2 child 0 0
        lassign [dict get $unit_nets $kind] collector base emitter
        npn_stub $collector [expr {$x + 0.45}] [expr {$y + 1.05}] [channel_y $row $collector]
        npn_stub $base [expr {$x - 0.45}] [expr {$y - 1.05}] [channel_y [expr {$row - 1}] $base]
        set track_y [expr {$y + [dict get $emitter_offset $emitter]}]
        via via2 $x $track_y
        array_track $emitter $track_y $x
        incr column
    }
    incr row
}

# substrate ring, tied to every vss emitter track on its left side
set ring_x1 [expr {$npn_x0 + ($npn_columns + 1) * $npn_pitch_x + 3.35 + 1.0}]
set top_units [lsearch -all -inline -not [lindex $npn_grid end] X]
set top_collector [lindex [dict get $unit_nets [lindex $top_units 0]] 0]
set ring_y1 [expr {[channel_y [expr {[llength $npn_grid] - 1}] $top_collector] + 1.0}]
set ring_inner_x0 [expr {$ring_x0 + $ring_width}]
set ring_inner_y0 [expr {$ring_y0 + $ring_width}]
foreach {x1 y1 x2 y2} [list \
        $ring_x0 $ring_y0 [expr {$ring_x1 + $ring_width}] $ring_inner_y0 \
        $ring_x0 $ring_y1 [expr {$ring_x1 + $ring_width}] [expr {$ring_y1 + $ring_width}] \
        $ring_x0 $ring_inner_y0 $ring_inner_x0 $ring_y1 \
        $ring_x1 $ring_inner_y0 [expr {$ring_x1 + $ring_width}] $ring_y1] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
set ring_tie_x [expr {$ring_x0 + $ring_width / 2.0}]
dict for {key x} $array_tracks {
    lassign $key net y
    if {$net ne "vss"} continue
    via via1 $ring_tie_x $y
    rect metal2 [expr {$ring_tie_x - 0.15}] [expr {$y - 0.25}] [expr {$ring_tie_x + 0.15}] [expr {$y + 0.25}]
    via via2 $ring_tie_x $y
}

# ------------------------------------------------------------------------------
# Channel of Metal4 risers
# ------------------------------------------------------------------------------

# nets on more than one track, and ports
set track_count [dict create]
foreach data $row_data {
    foreach net [concat [dict keys [dict get $data up]] [dict keys [dict get $data down]]] {
        dict incr track_count $net
    }
}
dict for {key x} $array_tracks {
    dict incr track_count [lindex $key 0] 2
}
set risers {}
foreach net [dict keys $track_count] {
    if {[dict get $track_count $net] > 1 || $net in $ports} {
        lappend risers $net
    }
}
set riser_x [dict create]
set x -0.5
foreach net $risers {
    dict set riser_x $net $x
    set x [expr {$x - $track_pitch}]
}
set riser_span [dict create]

proc riser_reach {net y} {
    global riser_span
    if {[dict exists $riser_span $net]} {
        lassign [dict get $riser_span $net] low high
        dict set riser_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set riser_span $net [list $y $y]
    }
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# Each capacitor stands right of its row, clear of every row it overlaps. Both
# plates drop below its bottom edge to the row's own tracks, which run on under
# it.

set cap_cells [dict create]
proc cap_cell {name size} {
    global cap_cells
    load $name
    set params [sg13g2::cap_cmim_defaults]
    dict set params w $size
    dict set params l $size
    sg13g2::cap_cmim_draw $params
    select top cell
    dict set cap_cells $name [box values]
    erase labels
}
cap_cell brolix_bias_c_mim   37
cap_cell brolix_bias_c_ramp  10
load $top

proc stack {x y top_layer} {
    via via3 $x $y
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via4 $x $y
    if {$top_layer eq "metal6"} {
        rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    }
}

set cap_pins [dict create]
set cap_boxes {}

proc place_cap {cell row_index top_net bottom_net} {
    global row_data cap_pins cap_boxes cap_cells
    lassign [dict get $cap_cells $cell] cx1 cy1 cx2 cy2
    set data [lindex $row_data $row_index]
    set cap_bottom [dict get $data device_y0]
    set cap_top [expr {$cap_bottom + $cy2 - $cy1}]
    set cap_left 0.0
    foreach other $row_data {
        if {[dict get $other top] > $cap_bottom && [dict get $other bottom] < $cap_top} {
            set cap_left [expr {max($cap_left, [dict get $other x1] + 3.0)}]
        }
    }
    foreach other $cap_boxes {
        lassign $other x1 y1 x2 y2
        if {$y2 > $cap_bottom && $y1 < $cap_top} {
            set cap_left [expr {max($cap_left, $x2 + 3.0)}]
        }
    }
    set cap_x [expr {$cap_left - $cx1}]
    set cap_y [expr {$cap_bottom - $cy1}]
    box values [snap $cap_x]um [snap $cap_y]um [snap $cap_x]um [snap $cap_y]um
    getcell $cell child 0 0
    lappend cap_boxes [list $cap_left $cap_bottom [expr {$cap_left + $cx2 - $cx1}] $cap_top]

    # bottom plate
    set bottom_x [expr {$cap_left + 2.0}]
    set bottom_y [dict get $data down $bottom_net]
    rect metal5 [expr {$bottom_x - 1.0}] [expr {$bottom_y - 0.5}] [expr {$bottom_x + 1.0}] [expr {$cap_bottom + 0.5}]
    stack $bottom_x $bottom_y metal5

    # top plate
    set top_x [expr {$cap_left + 7.0}]
    set top_y [dict get $data down $top_net]
    rect metal6 [expr {$top_x - 1.0}] [expr {$top_y - 1.0}] [expr {$top_x + 1.0}] [expr {$cap_bottom + 4.0}]
    stack $top_x $top_y metal6

    dict lappend cap_pins $row_index [list $bottom_net down $bottom_x] [list $top_net down $top_x]
}

# bias_n filter and the timer ramps, then ptat_p and law_p to vdd
set ptat_row [expr {[llength $row_data] - 1}]
place_cap brolix_bias_c_mim  0         bias_n  vss
place_cap brolix_bias_c_ramp 0         ramp1   vss
place_cap brolix_bias_c_ramp 0         ramp2   vss
place_cap brolix_bias_c_mim  $ptat_row ptat_p  vdd
place_cap brolix_bias_c_mim  $ptat_row law_p   vdd

# ------------------------------------------------------------------------------
# Straps, tracks and taps
# ------------------------------------------------------------------------------

set half_track [expr {$track_width / 2.0}]
set half_strap [expr {$strap_width / 2.0}]

set row_index 0
foreach data $row_data {
    set kind [dict get $data kind]
    set rail [dict get $data rail]
    set x0 [dict get $data x0]
    set x1 [dict get $data x1]
    set tap_y0 [dict get $data tap_y0]
    set tap_y1 [expr {$tap_y0 + $tap_height}]
    set tap_yc [expr {($tap_y0 + $tap_y1) / 2.0}]

    # tap strip under the devices, fed at its left end
    set tap_x0 [expr {$x0 - 1.6}]
    if {$kind eq "nmos"} {
        rect psubdiff $tap_x0 $tap_y0 $x1 $tap_y1
        rect psubdiffcont [expr {$tap_x0 + 0.2}] [expr {$tap_yc - 0.08}] [expr {$x1 - 0.2}] [expr {$tap_yc + 0.08}]
    } else {
        rect nsubdiff $tap_x0 $tap_y0 $x1 $tap_y1
        rect nsubdiffcont [expr {$tap_x0 + 0.2}] [expr {$tap_yc - 0.08}] [expr {$x1 - 0.2}] [expr {$tap_yc + 0.08}]
        set top_y [expr {[dict get $data device_y0] + [dict get $data height] + 0.3}]
        rect nwell [expr {$tap_x0 - 0.5}] [expr {$tap_y0 - 0.5}] [expr {$x1 + 0.5}] $top_y
    }
    rect metal1 [expr {$tap_x0 + 0.1}] [expr {$tap_yc - 0.15}] [expr {$x1 - 0.1}] [expr {$tap_yc + 0.15}]
    set tap_x [expr {$x0 - 1.0}]
    via via1 $tap_x $tap_yc
    set pins [concat [dict get $data pins] [list [list $rail down $tap_x [expr {$tap_yc + 0.15}] 0]]]

    # straps from pins to tracks
    set extent [dict create]
    foreach pin $pins {
        lassign $pin net side px py gate

        # gate pads carry no via, so a Metal1 stub lifts the via clear of the
        # drain and source Metal2
        if {$gate} {
            rect metal1 [expr {$px - $half_track}] $py [expr {$px + $half_track}] [expr {$py + 0.65}]
            via via1 $px [expr {$py + 0.5}]
            set py [expr {$py + 0.35}]
        }
        if {$side eq "up"} {
            set ty [dict get $data up $net]
            rect metal2 [expr {$px - $half_strap}] $py [expr {$px + $half_strap}] [expr {$ty + $half_track}]
        } else {
            set ty [dict get $data down $net]
            rect metal2 [expr {$px - $half_strap}] [expr {$ty - $half_track}] [expr {$px + $half_strap}] $py
        }
        via via2 $px $ty
        set key [list $side $net]
        if {[dict exists $extent $key]} {
            lassign [dict get $extent $key] low high
            dict set extent $key [list [expr {min($low, $px)}] [expr {max($high, $px)}]]
        } else {
            dict set extent $key [list $px $px]
        }
    }

    # capacitor drops join the row's tracks
    if {[dict exists $cap_pins $row_index]} {
        foreach pin [dict get $cap_pins $row_index] {
            lassign $pin net side px
            lassign [dict get $extent [list $side $net]] low high
            dict set extent [list $side $net] [list [expr {min($low, $px)}] [expr {max($high, $px)}]]
        }
    }

    # Metal3 tracks, carried to the riser where there is one
    dict for {key span} $extent {
        lassign $key side net
        lassign $span low high
        set ty [dict get $data $side $net]
        if {[dict exists $riser_x $net]} {
            set rx [dict get $riser_x $net]
            set low [expr {min($low, $rx)}]
            via via3 $rx $ty
            riser_reach $net $ty
        }
        rect metal3 [expr {$low - $half_track}] [expr {$ty - $half_track}] [expr {$high + $half_track}] [expr {$ty + $half_track}]
    }
    incr row_index
}

# array tracks to their risers
dict for {key x} $array_tracks {
    lassign $key net y
    set rx [dict get $riser_x $net]
    via via3 $rx $y
    riser_reach $net $y
    rect metal3 [expr {$rx - $half_track}] [expr {$y - 0.18}] [expr {$x + 0.25}] [expr {$y + 0.18}]
}

# ------------------------------------------------------------------------------
# Risers and port labels
# ------------------------------------------------------------------------------

dict for {net span} $riser_span {
    lassign $span low high
    set rx [dict get $riser_x $net]
    rect metal4 [expr {$rx - $half_track}] [expr {$low - $half_track}] [expr {$rx + $half_track}] [expr {$high + $half_track}]
}

set port_index 0
foreach net $ports {
    lassign [dict get $riser_span $net] low high
    set rx [dict get $riser_x $net]
    box values [snap [expr {$rx - $half_track}]]um [snap [expr {$high - $half_track}]]um \
        [snap [expr {$rx + $half_track}]]um [snap [expr {$high + $half_track}]]um
    label $net center metal4
    port make [incr port_index]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "brolix_bias: bounding box [box values] um"
gds write $out_dir/$top.gds
quit -noprompt
