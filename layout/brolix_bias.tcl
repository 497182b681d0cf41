# ------------------------------------------------------------------------------
# brolix_bias.tcl  Bias block layout, folded rows beside the PTAT array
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
set riser_slots  46
set right_x0     2.0

# Metal4 risers stand in a channel left of x = 0. Rows right of it reach their
# risers on Metal3; the array and rows left of it cross on Metal5 from a stack
# at edge_x, so that tracks from both sides never meet.
set channel_x0  [expr {-0.65 - ($riser_slots - 1) * $track_pitch}]
set edge_x      [expr {$channel_x0 - 1.0}]
set left_x1     [expr {$channel_x0 - 3.0}]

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

source layout/extblock.tcl

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# Each cell records its bounding box and its pin points in the cell's own um.
# Pin points lie on the generator's own Metal2, so the straps start there.

proc label_point {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

proc finish_cell {name pins} {
    global cells
    select top cell
    set bbox [box values]
    erase labels
    dict set cells $name [dict create bbox $bbox pins $pins]
}

proc mos_cell {name w l fingers} {
    load brolix_bias_$name
    set type [expr {[string index $name 0] eq "n" ? "nmos" : "pmos"}]
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [dict create w $w l $l nf $fingers conn_gates 1 botc 0 viagate 0]]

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
        rect poly [expr {-$l / 2.0}] [expr {$gy - 0.12}] [expr {$l / 2.0}] [expr {$gy + 0.13}]
        foreach pin {D S} {
            lassign [label_point $pin] px py
            rect metal1 [expr {$px - 0.15}] [expr {$py - 0.35}] [expr {$px + 0.15}] [expr {$py + 0.1}]
        }
    }

    set drains  {}
    set sources {}
    if {$fingers == 1} {
        lappend drains [label_point D]
        lappend sources [label_point S]
    } else {
        lassign [label_point D0] x0 y0
        lassign [label_point S1] x1
        for {set column 0} {$column <= $fingers} {incr column} {
            set point [list [expr {$x0 + $column * ($x1 - $x0)}] $y0]
            if {$column % 2} {lappend sources $point} else {lappend drains $point}
        }
    }
    finish_cell $name [dict create D $drains S $sources G [list [label_point G]]]
}

proc rppd_cell {name w l} {
    load brolix_bias_$name
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [dict create w $w l $l bar 0 guard 0]]
    finish_cell $name [dict create R1 [list [label_point R1]] R2 [list [label_point R2]]]
}

set cells [dict create]

# The ptat_p mirrors' 6 um fingers are drawn 12 um wide, half as many as the
# schematic's ng. LVS merges the fingers, and each is simulated on its own.
foreach {name w l fingers} {
    n_core      10     1      4         n_single    10     1      1
    n_kick      1      0.5    1         n_hold      0.15   2      1
    n_logic     0.5    0.13   1         n_switch    1      0.13   1
    n_enable    5      0.13   4         n_enable1   2      0.13   1
    n_replica   10     0.13   20        n_slow      0.5    1      1
    n_inverter  0.5    0.5    1         n_ptatkick  2      1      1
    n_out       10     8      2         n_out1      10     8      1
    n_cascode   10     1      2         p_mirror12  8      2.5    12
    p_mirror18  8      2.5    18        p_mirror1   8      2.5    1
    p_unit      6      2.5    4         p_unit1     6      2.5    1
    p_pullup    0.15   20     1         p_switch    1      0.13   1
    p_logic     0.5    0.13   1         p_gate      5      0.13   4
    p_ramp      0.5    2.5    1         p_slow      0.5    1      1
    p_ptat8     12     10     8         p_ptat4     12     10     4
    p_ptat1     12     10     1         p_lift      7.87   10     2
    p_tail      8.03   10     16        p_tail1     8.03   10     1
    p_pair      10     2      4         p_pair1     10     2      1
    p_keep      2.4    5      1         p_supply    0.62   7.8    1
    p_detect    6      2.5    2         p_kick      2      1      1
    p_inverter  0.5    0.5    1
} {
    mos_cell $name $w $l $fingers
}

foreach {name w l} {
    r_core      1      16.7      r_start     0.5    20
    r_ptat      2      34.3      r_kick      0.5    20
    r_top       1      39.52     r_bottom    1      29.18
    r_gate      1      28.22     r_replica   16     34.05
} {
    rppd_cell $name $w $l
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# MOS entries are cell, drain, gate, source. Resistor entries are cell, upper
# end, lower end. Dummies have every terminal on their rail and are dropped by
# LVS. Nets named joint_* join two neighbouring resistor heads on Metal2.

# K = 8 core around its diode, then start-up, enables, timer and trim switches
set row_core {n_single vss vss vss}
foreach source {core_source core_source core_source core_source vss core_source core_source core_source core_source} {
    lappend row_core n_core [expr {$source eq "vss" ? "bias_n" : "bias_p"}] bias_n $source
}
lappend row_core {*}{
    n_single    vss           vss         vss            n_single    start_gate    bias_n      vss
    n_single    law_det       bias_n      vss            n_enable    core_return   en          vss
    n_replica   replica_tail  en          vss            n_enable    replica_p     window      ptat_p
    n_enable1   start_source  en          vss            n_kick      start_drain   start_gate  start_source
    n_hold      bias_n        start_gate  vss            n_inverter  kick_on       law_det     vss
    n_ptatkick  ptat_kick     kick_on     vss            n_ptatkick  law_p_kick    kick_on     vss
    n_logic     en_n          en          vss            n_switch    bias_n        en_n        vss
    n_switch    i_gate        en_n        vss            n_switch    i_base        en_n        vss
    n_logic     ramp1         en_n        vss            n_logic     ramp2         ramp1_n     vss
    n_slow      ramp1_n       ramp1       vss            n_slow      ramp2_n       ramp2       vss
    n_logic     window_n      en          window_mid     n_logic     window_mid    ramp2_n     vss
    n_logic     window        window_n    vss
}
foreach bit {0 1 2} {
    lappend row_core n_logic trim${bit}_n trim$bit vss n_switch gate$bit trim$bit law_p \
        n_switch gate_base trim$bit law_p
}

# output mirror and its cascodes, halves in ABBA order
set row_output {n_out1 vss vss vss}
foreach half {no_low law_low law_low no_low} {
    lappend row_output n_out $half no vss
}
lappend row_output n_out1 vss vss vss n_single vss vss vss
foreach {drain source} {no no_low law_p law_low law_p law_low no no_low} {
    lappend row_output n_cascode $drain no $source
}
lappend row_output n_single vss vss vss

# DAC units interleaved by bit over two rows
proc dac_units {bits} {
    set entries {p_unit1 vdd vdd vdd}
    foreach bit $bits {
        lappend entries p_unit i_base [dict get {b gate_base 0 gate0 1 gate1 2 gate2} $bit] vdd
    }
    return [concat $entries {p_unit1 vdd vdd vdd}]
}

# pair halves in ABBA order beside the first DAC half
set row_pair {p_pair1 vdd vdd vdd}
foreach {drain gate} {vss gA no gB no gB vss gA} {
    lappend row_pair p_pair $drain $gate tl
}
lappend row_pair p_pair1 vdd vdd vdd {*}[dac_units {2 b 1 2 b 0 b 2 1 b 2}]

set row_dac [concat [dac_units {2 b 1 2 b 0 2 1 b 2}] {
    p_pullup    start_gate    bias_n      vdd            p_supply    gB            en_n        vdd
    p_kick      law_kick      law_det     vdd            p_inverter  kick_on       law_det     vdd
    p_switch    en_n          en          vdd            p_switch    bias_p        en          vdd
    p_switch    ptat_p        en          vdd            p_inverter  law_det       en          vdd
    p_switch    law_p         en          vdd            p_gate      replica_p     window_n    ptat_p
    p_ramp      ramp1         bias_p      vdd            p_ramp      ramp2         bias_p      vdd
    p_slow      ramp1_n       ramp1       vdd            p_slow      ramp2_n       ramp2       vdd
    p_logic     window_n      en          vdd            p_logic     window_n      ramp2_n     vdd
    p_switch    window        window_n    vdd
}]

# gate mirror units around the core's pMOS
set row_mirror {
    p_mirror1   vdd           vdd         vdd            p_mirror18  i_gate        bias_p      vdd
    p_mirror12  bias_n        bias_p      vdd            p_mirror18  i_gate        bias_p      vdd
    p_mirror12  bias_p        bias_p      vdd            p_mirror1   vdd           vdd         vdd
}

# DAC reference between the last gate units, then the trim logic
set row_law {
    p_mirror1   vdd           vdd         vdd            p_mirror18  i_gate        bias_p      vdd
    p_mirror12  law_p         law_p       vdd            p_mirror18  i_gate        bias_p      vdd
    p_mirror1   vdd           vdd         vdd            p_detect    law_det       ptat_p      vdd
    p_keep      nA            bias_p      vdd
}
foreach bit {0 1 2} {
    set pull_drain  [expr {$bit == 2 ? "gate_base" : "pullup_$bit"}]
    set pull_source [expr {$bit == 0 ? "vdd" : "pullup_[expr {$bit - 1}]"}]
    lappend row_law p_switch trim${bit}_n trim$bit vdd p_switch gate$bit trim${bit}_n law_p \
        p_switch gate_base trim${bit}_n law_p p_logic gate$bit trim$bit vdd \
        p_logic $pull_drain trim$bit $pull_source
}

# ptat_p mirrors, 10 um long, with the last gate mirror unit
set row_ptat_a {
    p_ptat1     vdd           vdd         vdd            p_ptat8     nA            ptat_p      vdd
    p_ptat8     nD            ptat_p      vdd            p_ptat1     vdd           vdd         vdd
}
set row_ptat_b {
    p_ptat1     vdd           vdd         vdd            p_ptat8     nA            ptat_p      vdd
    p_ptat4     gA            ptat_p      vdd            p_ptat4     replica_p     replica_p   vdd
    p_ptat1     vdd           vdd         vdd
}
set row_ptat_c {
    p_tail1     vdd           vdd         vdd            p_tail      tl            ptat_p      vdd
    p_lift      gB            ptat_p      vdd            p_tail1     vdd           vdd         vdd
}
set row_ptat_d {
    p_ptat1     vdd           vdd         vdd            p_ptat4     ptat_p        ptat_p      vdd
    p_ptat4     replica_p     replica_p   vdd            p_ptat4     replica_p     replica_p   vdd
    p_ptat1     vdd           vdd         vdd            p_mirror1   vdd           vdd         vdd
    p_mirror18  i_gate        bias_p      vdd            p_mirror1   vdd           vdd         vdd
}

# Long rppd are drawn as series segments whose lengths add up to the
# schematic's, turned at every joint. The extra heads add 70 ohm um over w
# per joint, under 1% of each resistor.
proc resistor_chain {cell first last count} {
    set entries {}
    for {set segment 1} {$segment <= $count} {incr segment} {
        set from [expr {$segment == 1 ? $first : "joint_${first}_[expr {$segment - 1}]"}]
        set to   [expr {$segment == $count ? $last : "joint_${first}_$segment"}]
        lappend entries $cell {*}[expr {$segment % 2 ? [list $from $to] : [list $to $from]}]
    }
    return $entries
}

set row_resistors [concat \
    [resistor_chain r_ptat    nE        vss          2] \
    [resistor_chain r_top     nD        gB           5] \
    [resistor_chain r_bottom  gB        vss          4] \
    [resistor_chain r_gate    gA        vss          6] \
    [resistor_chain r_replica replica_e replica_tail 2] {
    r_core      core_source   core_return    r_kick      law_kick      nA
    r_kick      ptat_p        ptat_kick      r_kick      law_p         law_p_kick
    r_start     bias_p        start_drain
}]

# name, side of the channel, kind, entries; each side stacks upwards
set rows [list \
    core      right nmos $row_core \
    output    right nmos $row_output \
    pair      right pmos $row_pair \
    dac       right pmos $row_dac \
    mirror    right pmos $row_mirror \
    law       right pmos $row_law \
    ptat_d    right pmos $row_ptat_d \
    ptat_a    right pmos $row_ptat_a \
    ptat_b    right pmos $row_ptat_b \
    ptat_c    right pmos $row_ptat_c \
    resistors left  nmos $row_resistors]

set ports {i_gate i_base trim2 trim1 trim0 en vdd vss}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load $top
gds readonly true

# pins: net side x y gate, side up for gates and upper resistor ends
set row_data  [dict create]
set stack_top {left 0.0 right 0.0}
set blocks    0
foreach {name side kind entries} $rows {
    set rail [expr {$kind eq "nmos" ? "vss" : "vdd"}]

    # instances along x, pins as net, side, x and height over the row's devices
    set placed {}
    set pins {}
    set up_nets {}
    set down_nets [list $rail]
    set x 0.0
    set height 0.0
    for {set index 0} {$index < [llength $entries]} {incr index [expr {[llength $nets] + 1}]} {
        set cell [lindex $entries $index]
        set nets [lrange $entries $index+1 [expr {$index + ([string match r_* $cell] ? 2 : 3)}]]
        lassign [dict get $cells $cell bbox] bx1 by1 bx2 by2
        lappend placed [list $cell [expr {$x - $bx1}]]
        if {[string match r_* $cell]} {
            set plan [list R1 [lindex $nets 0] up R2 [lindex $nets 1] down]
        } else {
            set plan [list D [lindex $nets 0] down G [lindex $nets 1] up S [lindex $nets 2] down]
        }
        foreach {pin net side_of_pin} $plan {
            foreach point [dict get $cells $cell pins $pin] {
                lassign $point px py
                lappend pins [list $net $side_of_pin [expr {$x - $bx1 + $px}] [expr {$py - $by1}] [expr {$pin eq "G"}]]
            }
            if {[string match joint_* $net]} continue
            set list_name [expr {$side_of_pin eq "up" ? "up_nets" : "down_nets"}]
            if {$net ni [set $list_name]} {lappend $list_name $net}
        }
        set x [expr {$x + $bx2 - $bx1 + $device_gap}]
        set height [expr {max($height, $by2 - $by1)}]
    }
    set length [expr {$x - $device_gap}]
    set row_x0 [expr {$side eq "right" ? $right_x0 : $left_x1 - $length}]
    set row_base [dict get $stack_top $side]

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

    # instances, bottom-aligned, each rppd with its EXTBlock cell
    foreach item $placed {
        lassign $item cell origin
        lassign [dict get $cells $cell bbox] bx1 by1 bx2 by2
        set origin [snap [expr {$row_x0 + $origin}]]um
        set origin_y [snap [expr {$device_y0 - $by1}]]um
        box values $origin $origin_y $origin $origin_y
        getcell brolix_bias_$cell child 0 0
        if {[string match r_* $cell]} {
            set block brolix_bias_extblock_[incr blocks]
            extblock_gds $out_dir/$block.gds $block [expr {$bx1 - 0.18}] [expr {$by1 - 0.18}] [expr {$bx2 + 0.18}] [expr {$by2 + 0.18}]
            gds read $out_dir/$block.gds
            load $top
            box values $origin $origin_y $origin $origin_y
            getcell $block child 0 0
        }
    }
    set fixed {}
    foreach pin $pins {
        lassign $pin net side_of_pin px py gate
        lappend fixed [list $net $side_of_pin [expr {$row_x0 + $px}] [expr {$device_y0 + $py}] $gate]
    }

    dict set row_data $name [dict create side $side kind $kind rail $rail pins $fixed up $up_y \
        down $down_y x0 $row_x0 x1 [expr {$row_x0 + $length}] tap_y0 $tap_y0 device_y0 $device_y0 \
        height $height]
    dict set stack_top $side $row_top
    puts "row $name: $side, [format %.1f $length] by [format %.1f [expr {$row_top - $row_base}]] um"
}

# ------------------------------------------------------------------------------
# PTAT core array
# ------------------------------------------------------------------------------

# Collector, base and emitter of each unit kind. Dummy sites (X) keep the
# array's pitch around its edge.
set unit_nets {
    A  {nA         nA  vss}
    B  {ptat_p     nA  nE}
    D  {nD         nD  vss}
    R  {replica_p  nA  replica_e}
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
lappend npn_grid $dummy_row {X D D D D X}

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

# on top of the left stack, its ring against the channel side
set ring_x1  [expr {$left_x1 - $ring_width}]
set npn_x0   [expr {$ring_x1 - 4.35 - ($npn_columns + 1) * $npn_pitch_x}]
set ring_x0  [expr {$npn_x0 - 4.35 - $ring_width}]
set ring_y0  [expr {[dict get $stack_top left] + 1.5}]
set npn_y0   [expr {$ring_y0 + $ring_width + 4.33}]

proc channel_y {row net} {
    global channel_nets channel_order npn_y0 npn_pitch_y
    set nets {}
    foreach name $channel_order {
        if {$name in [dict get $channel_nets $row]} {lappend nets $name}
    }
    set index [lsearch $nets $net]
    return [expr {$npn_y0 + ($row + 0.5) * $npn_pitch_y + ($index - ([llength $nets] - 1) / 2.0)}]
}

# Metal3 tracks of the array, net and y to the leftmost via
set array_tracks [dict create]
proc array_track {net y x} {
    global array_tracks
    set key [list $net $y]
    if {![dict exists $array_tracks $key] || [dict get $array_tracks $key] > $x} {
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

gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load $top

set row 0
foreach units $npn_grid {
    set y [expr {$npn_y0 + $row * $npn_pitch_y}]
    set column 0
    foreach kind $units {
        set x [expr {$npn_x0 + $column * $npn_pitch_x}]
        incr column

        # Dummy sites stay empty. A drawn npn13G2 with no current stalls the
        # self-heating model in every transient of the amplifier.
        if {$kind eq "X"} continue
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell npn13G2 child 0 0
        lassign [dict get $unit_nets $kind] collector base emitter
        npn_stub $collector [expr {$x + 0.45}] [expr {$y + 1.05}] [channel_y $row $collector]
        npn_stub $base [expr {$x - 0.45}] [expr {$y - 1.05}] [channel_y [expr {$row - 1}] $base]
        set track_y [expr {$y + [dict get $emitter_offset $emitter]}]
        via via2 $x $track_y
        array_track $emitter $track_y $x
    }
    incr row
}

# substrate ring, tied to every vss emitter track on its channel side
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
set ring_tie_x [expr {$ring_x1 + $ring_width / 2.0}]
dict for {key x} $array_tracks {
    lassign $key net y
    if {$net ne "vss"} continue
    via via1 $ring_tie_x $y
    rect metal2 [expr {$ring_tie_x - 0.15}] [expr {$y - 0.25}] [expr {$ring_tie_x + 0.15}] [expr {$y + 0.25}]
    via via2 $ring_tie_x $y
}

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------

# nets on more than one track, and ports
set track_count [dict create]
dict for {name data} $row_data {
    foreach net [concat [dict keys [dict get $data up]] [dict keys [dict get $data down]]] {
        dict incr track_count $net
    }
}
dict for {key x} $array_tracks {
    dict incr track_count [lindex $key 0] 2
}
set riser_x [dict create]
set x -0.5
dict for {net count} $track_count {
    if {$count > 1 || $net in $ports} {
        dict set riser_x $net $x
        set x [expr {$x - $track_pitch}]
    }
}
if {[dict size $riser_x] > $riser_slots} {
    error "brolix_bias: [dict size $riser_x] risers for $riser_slots slots"
}
set riser_span [dict create]

# Metal3 track from low to high, carried to its riser where there is one. The
# ends reach 0.3 um past the outer vias, so that a lone pin meets M3.d.
proc track {net side y low high width} {
    global riser_x riser_span edge_x
    set half [expr {$width / 2.0}]
    if {[dict exists $riser_x $net]} {
        set rx [dict get $riser_x $net]
        if {[dict exists $riser_span $net]} {
            lassign [dict get $riser_span $net] bottom top
            dict set riser_span $net [list [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
        } else {
            dict set riser_span $net [list $y $y]
        }
        if {$side eq "right"} {
            set low [expr {min($low, $rx)}]
            via via3 $rx $y
        } else {
            set high [expr {max($high, $edge_x)}]
            via via3 $edge_x $y
            rect metal4 [expr {$edge_x - 0.4}] [expr {$y - $half}] [expr {$edge_x + 0.4}] [expr {$y + $half}]
            via via4 $edge_x $y
            rect metal5 [expr {$edge_x - 0.15}] [expr {$y - $half}] [expr {$rx + 0.15}] [expr {$y + $half}]
            via via4 $rx $y
        }
    }
    rect metal3 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# Each capacitor lies over its row, from the row's devices upwards; the rows
# use no metal above Metal4. Both plates drop below its bottom edge to the
# row's own tracks.

set cap_cells [dict create]
foreach {name size} {c_mim 37 c_ramp 10} {
    load brolix_bias_$name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w $size l $size]]
    select top cell
    dict set cap_cells $name [box values]
    erase labels
}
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
proc place_cap {cell row offset top_net bottom_net} {
    global row_data cap_pins cap_cells
    lassign [dict get $cap_cells $cell] cx1 cy1
    set data [dict get $row_data $row]
    set cap_left [expr {[dict get $data x0] + $offset}]
    set cap_bottom [dict get $data device_y0]
    box values [snap [expr {$cap_left - $cx1}]]um [snap [expr {$cap_bottom - $cy1}]]um \
        [snap [expr {$cap_left - $cx1}]]um [snap [expr {$cap_bottom - $cy1}]]um
    getcell brolix_bias_$cell child 0 0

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

    dict lappend cap_pins $row [list $bottom_net $bottom_x] [list $top_net $top_x]
}

# bias_n filter and timer ramps over the core, ptat_p and law_p to vdd
place_cap c_mim   core    10   bias_n  vss
place_cap c_ramp  core    60   ramp1   vss
place_cap c_ramp  core    80   ramp2   vss
place_cap c_mim   law     60   law_p   vdd
place_cap c_mim   ptat_d  120  ptat_p  vdd

# ------------------------------------------------------------------------------
# Straps, tracks and taps
# ------------------------------------------------------------------------------

set half_track [expr {$track_width / 2.0}]
set half_strap [expr {$strap_width / 2.0}]

dict for {name data} $row_data {
    dict with data {}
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
        rect nwell [expr {$tap_x0 - 0.5}] [expr {$tap_y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$device_y0 + $height + 0.3}]
    }
    rect metal1 [expr {$tap_x0 + 0.1}] [expr {$tap_yc - 0.15}] [expr {$x1 - 0.1}] [expr {$tap_yc + 0.15}]
    set tap_x [expr {$x0 - 1.0}]
    via via1 $tap_x $tap_yc
    lappend pins [list $rail down $tap_x [expr {$tap_yc + 0.15}] 0]

    # straps from pins to tracks
    set extent [dict create]
    set joints [dict create]
    foreach pin $pins {
        lassign $pin net pin_side px py gate
        if {[string match joint_* $net]} {
            dict lappend joints $net $px $py
            continue
        }

        # gate pads carry no via, so a Metal1 stub lifts the via clear of the
        # drain and source Metal2
        if {$gate} {
            rect metal1 [expr {$px - $half_track}] $py [expr {$px + $half_track}] [expr {$py + 0.65}]
            via via1 $px [expr {$py + 0.5}]
            set py [expr {$py + 0.35}]
        }
        set ty [dict get $data $pin_side $net]
        if {$pin_side eq "up"} {
            rect metal2 [expr {$px - $half_strap}] $py [expr {$px + $half_strap}] [expr {$ty + $half_track}]
        } else {
            rect metal2 [expr {$px - $half_strap}] [expr {$ty - $half_track}] [expr {$px + $half_strap}] $py
        }
        via via2 $px $ty
        dict lappend extent [list $pin_side $net] $px
    }
    dict for {net points} $joints {
        lassign $points xa y xb
        rect metal2 [expr {min($xa, $xb)}] [expr {$y - $half_track}] [expr {max($xa, $xb)}] [expr {$y + $half_track}]
    }
    if {[dict exists $cap_pins $name]} {
        foreach pin [dict get $cap_pins $name] {
            dict lappend extent [list down [lindex $pin 0]] [lindex $pin 1]
        }
    }
    dict for {key xs} $extent {
        lassign $key pin_side net
        track $net $side [dict get $data $pin_side $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_width
    }
}

# array tracks, from the leftmost via
dict for {key x} $array_tracks {
    lassign $key net y
    track $net left $y [expr {$x - 0.1}] $x 0.36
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
    set high [lindex [dict get $riser_span $net] 1]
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
