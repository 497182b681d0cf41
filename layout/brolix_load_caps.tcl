# ------------------------------------------------------------------------------
# brolix_load_caps.tcl  Layout of the output load and supply decoupling
# ------------------------------------------------------------------------------

set top     brolix_load_caps
set out_gds build/layout/brolix_load_caps.gds

file mkdir [file dirname $out_gds]
source layout/passives.tcl

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# CDEC as 3 x 3 units of 50 um, Metal5 plates 1 um apart, CT beside row 0.
# RDEC's generator spacings are widened, as its own EXTBlock otherwise sits
# 0.2 um from the ring's pSD (EXTB.c).
set side      50
set ct_side   44.5
set columns   3
set rows      3
set plate     [expr {$side / 2.0 + 0.6}]
set ct_plate  [expr {$ct_side / 2.0 + 0.6}]
set pitch     [expr {2 * $plate + 1.0}]
set strip     4

device brolix_load_caps_unit cap_cmim [list w $side l $side]
device brolix_load_caps_ct   cap_cmim [list w $ct_side l $ct_side]
rppd   brolix_load_caps_rl   1 4
device brolix_load_caps_rdec rsil {w 4.6 l 2 bar 0 res_diff_spacing 0.8 end_spacing 0.8}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place brolix_load_caps_unit [expr {$pitch * $column}] [expr {$pitch * $row}]
    }
}

set last_x [expr {$pitch * ($columns - 1)}]
set last_y [expr {$pitch * ($rows - 1)}]
set edge   [expr {-$plate}]
set ct_x   [expr {$last_x + $plate + 2.0 + $ct_plate}]
place brolix_load_caps_ct $ct_x 0

# both resistor rings end on one vss strip
set ring_y [expr {$edge - 10.0}]
set rl_y   [expr {$ring_y + 3.07}]
set rdec_y [expr {$ring_y + 2.31}]
place_rppd brolix_load_caps_rl $ct_x $rl_y
place brolix_load_caps_rdec 0 $rdec_y

load $top

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

# top plates to vdd on TopMetal1, row 0 carried on to CT
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$pitch * $row}]
    set x2 [expr {$row == 0 ? $ct_x : $last_x}]
    rect m6 0 [expr {$y - $strip / 2.0}] $x2 [expr {$y + $strip / 2.0}]
}
rect m6 [expr {-$strip / 2.0}] 0 [expr {$strip / 2.0}] $last_y

# bottom plates to vdec on Metal5, along the lower and left plate edges
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$pitch * $row + $edge}]
    rect m5 $edge $y [expr {$last_x + $plate}] [expr {$y + $strip}]
}
rect m5 $edge $edge [expr {$edge + $strip}] [expr {$last_y + $plate}]

# vss strip under both resistor rings
rect m1 -3.0 [expr {$ring_y - 1.0}] [expr {$ct_x + 1.2}] [expr {$ring_y + 0.16}]

# ------------------------------------------------------------------------------
# RDEC
# ------------------------------------------------------------------------------

# upper head up to the vdec plate, lower head to its ring
rect m2 -0.5 [expr {$rdec_y + 1.06}] 0.5 [expr {$edge - 1.0}]
stack 2 5 -1.0 [expr {$edge - 2.5}] 1.0 [expr {$edge - 0.5}]
rect m5 -1.0 [expr {$edge - 0.5}] 1.0 [expr {$edge + 1.0}]
rect m1 -0.3 [expr {$rdec_y - 2.25}] 0.3 [expr {$rdec_y - 1.2}]

# ------------------------------------------------------------------------------
# RL
# ------------------------------------------------------------------------------

# upper head to the out plate of CT, lower head round to a vdd riser
set ct_edge [expr {-$ct_plate}]
rect m2 [expr {$ct_x - 0.43}] [expr {$rl_y + 2.06}] [expr {$ct_x + 0.43}] [expr {$ct_edge - 1.0}]
stack 2 5 [expr {$ct_x - 1.0}] [expr {$ct_edge - 2.5}] [expr {$ct_x + 1.0}] [expr {$ct_edge - 0.5}]
rect m5 [expr {$ct_x - 1.0}] [expr {$ct_edge - 0.5}] [expr {$ct_x + 1.0}] [expr {$ct_edge + 1.0}]

set riser_x [expr {$ct_x + 4.0}]
rect m2 [expr {$ct_x - 0.43}] [expr {$rl_y - 2.42}] [expr {$riser_x + 2.0}] [expr {$rl_y - 2.06}]
stack 2 6 $riser_x [expr {$rl_y - 3.0}] [expr {$riser_x + 2.0}] [expr {$rl_y - 1.0}]
rect m6 $riser_x [expr {$rl_y - 3.0}] [expr {$riser_x + 2.0}] 0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label_port out m5  $ct_x [expr {$ct_edge - 0.25}]
label_port vdd m6  [expr {$last_x / 2.0}] 0
label_port vss m1  [expr {$ct_x / 2.0}] [expr {$ring_y - 0.5}]

gds write $out_gds
quit -noprompt
