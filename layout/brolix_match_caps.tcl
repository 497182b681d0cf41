# ------------------------------------------------------------------------------
# brolix_match_caps.tcl  Layout of the input dc block and Ls damping
# ------------------------------------------------------------------------------

set top     brolix_match_caps
set out_gds build/layout/brolix_match_caps.gds

file mkdir [file dirname $out_gds]
source layout/passives.tcl

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# CDC as one row of four units of 29 um, Metal5 plates 1 um apart
set side     29
set columns  4
set plate    [expr {$side / 2.0 + 0.6}]
set pitch    [expr {2 * $plate + 1.0}]
set strip    4

device brolix_match_caps_unit cap_cmim [list w $side l $side]
rppd   brolix_match_caps_rls 3.25 2

for {set column 0} {$column < $columns} {incr column} {
    place brolix_match_caps_unit [expr {$pitch * $column}] 0
}

set rls_x 0
set rls_y [expr {-$plate - 5.0}]
place_rppd brolix_match_caps_rls $rls_x $rls_y

load $top
set last_x [expr {$pitch * ($columns - 1)}]
set edge   [expr {-$plate}]

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

# top plates to rf_in on TopMetal1, bottom plates to n1 along their lower edge
rect m6 0 [expr {-$strip / 2.0}] $last_x [expr {$strip / 2.0}]
rect m5 $edge $edge [expr {$last_x + $plate}] [expr {$edge + $strip}]

# ------------------------------------------------------------------------------
# RLS
# ------------------------------------------------------------------------------

# upper head to s on Metal2, lower head to its own substrate ring
set head_y  [expr {$rls_y + 1.24}]
set foot_y  [expr {$rls_y - 1.24}]
rect m2 [expr {$rls_x - 1.23}] $head_y [expr {$rls_x + 8.0}] [expr {$head_y + 0.6}]
rect m1 [expr {$rls_x - 0.3}] [expr {$rls_y - 2.05}] [expr {$rls_x + 0.3}] $foot_y

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label_port rf_in m6  [expr {$last_x / 2.0}] 0
label_port n1    m5  [expr {$last_x / 2.0}] [expr {$edge + $strip / 2.0}]
label_port s     m2  [expr {$rls_x + 7.0}] [expr {$head_y + 0.3}]
label_port vss   m1  $rls_x [expr {$rls_y - 1.6}]

gds write $out_gds
quit -noprompt
