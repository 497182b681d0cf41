# ------------------------------------------------------------------------------
# brolix_tank_caps.tcl  Layout of the emitter tank capacitor
# ------------------------------------------------------------------------------

set top     brolix_tank_caps
set out_gds build/layout/brolix_tank_caps.gds

file mkdir [file dirname $out_gds]
source layout/passives.tcl

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# CE as 2 x 2 units of 50 um. Each unit's Metal5 reaches 0.6 um past its
# MIM, and the plates are kept 1 um apart.
set side     50
set columns  2
set rows     2
set plate    [expr {$side / 2.0 + 0.6}]
set pitch    [expr {2 * $plate + 1.0}]
set strip    4

device brolix_tank_caps_unit cap_cmim [list w $side l $side]

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place brolix_tank_caps_unit [expr {$pitch * $column}] [expr {$pitch * $row}]
    }
}

load $top
set last_x [expr {$pitch * ($columns - 1)}]
set last_y [expr {$pitch * ($rows - 1)}]

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

# top plates to e on TopMetal1, one strip a row and a spine on the left column
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$pitch * $row}]
    rect m6 0 [expr {$y - $strip / 2.0}] $last_x [expr {$y + $strip / 2.0}]
}
rect m6 [expr {-$strip / 2.0}] 0 [expr {$strip / 2.0}] $last_y

# bottom plates to s on Metal5, along the lower and left plate edges
set edge [expr {-$plate}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$pitch * $row + $edge}]
    rect m5 $edge $y [expr {$last_x + $plate}] [expr {$y + $strip}]
}
rect m5 $edge $edge [expr {$edge + $strip}] [expr {$last_y + $plate}]

# ------------------------------------------------------------------------------
# Substrate tie
# ------------------------------------------------------------------------------

set tap_y [expr {$edge - 3.0}]
ptap_strip $edge [expr {$tap_y - 1.0}] [expr {$last_x + $plate}] $tap_y

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label_port e   m6  [expr {$last_x / 2.0}] 0
label_port s   m5  [expr {$last_x / 2.0}] [expr {$edge + $strip / 2.0}]
label_port vss m1  [expr {$last_x / 2.0}] [expr {$tap_y - 0.1}]

gds write $out_gds
quit -noprompt
