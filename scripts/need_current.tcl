# ------------------------------------------------------------------------------
# need_current.tcl  T1 current that gives the best two-tone
# ------------------------------------------------------------------------------

# Runs the need bench (ideal base current into the extracted transconductor)
# over a grid of currents at each corner of scripts/need.toml, fits a parabola
# in log current through the best point and its neighbours, and writes
# doc/needed_current.rst and benches/needed_current.tcl. A corner without a
# figure at every current, or whose best lies at the end of the grid, is
# written into the record and makes the script exit 1.

set root     [file dirname [file dirname [file normalize [info script]]]]
set record   [file join $root doc needed_current.rst]
set table    [file join $root benches needed_current.tcl]

# Each corner has its own grid of eight currents in steps of 1.1 times, from
# 0.75 to 1.46 times its need in the table before (i_base in uA), so that at
# least three points lie within 0.8 to 1.25 times each peak.
set centres {
    tt 93.8  ss_cold 20.4  ss_hot 107.2  ff_cold 18.4  ff_hot 116.4
    tt_cold_low 28.9  tt_cold_high 14.7  tt_hot_low 110.9  tt_hot_high 106.3
}
set corners [dict keys $centres]
set grids [dict create]
dict for {corner centre} $centres {
    dict set grids $corner [lmap step {-3 -2 -1 0 1 2 3 4} {
        format %.1f [expr {$centre * pow(1.1, $step)}]
    }]
}
set cores [expr {[info exists env(NEED_CORES)] ? $env(NEED_CORES) : 8}]

# One signoff sim a corner, its eight currents side by side. With --reuse the
# records are written again from the output that the last run saved in
# build/need/sim.log, without simulating.
cd $root
set commands {}
foreach corner $corners {
    lappend commands [list signoff sim scripts/need.toml need --samples 0 -j $cores \
        --corner $corner --at ib_ua=[join [dict get $grids $corner] ,] --out build/need/$corner]
}
file mkdir build/need
set saved build/need/sim.log
if {$argv eq "--reuse"} {
    set channel [open $saved]
    set output [read $channel]
    close $channel
} else {
    set output ""
    foreach command $commands {
        puts "running: $command"
        if {[catch {exec {*}$command 2>@1} text]} {
            puts $text
            puts "need current: signoff sim failed"
        }
        append output $text \n
    }
    set channel [open $saved w]
    puts $channel $output
    close $channel
}

# supply and temperature of each corner, from the configuration
set channel [open scripts/need.toml]
set config [read $channel]
close $channel
set conditions [dict create]
foreach block [lrange [split [regsub -all {\[\[corner\]\]} $config \x01] \x01] 1 end] {
    if {[regexp {name\s*=\s*"(\w+)"} $block -> name]
            && [regexp {vdd\s*=\s*([0-9.]+)} $block -> supply]
            && [regexp {temp\s*=\s*(-?[0-9.]+)} $block -> temperature]} {
        dict set conditions $name [list $supply $temperature]
    }
}
foreach corner $corners {
    if {![dict exists $conditions $corner]} {
        puts "need current: corner $corner has no vdd and temp in scripts/need.toml"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Parse
# ------------------------------------------------------------------------------

set results [dict create]
foreach line [split $output \n] {
    if {![regexp {^need (\w+) ib_ua=([0-9.]+): (.*)$} $line -> corner current values]} {
        continue
    }
    set current [format %.1f $current]
    foreach pair [split $values ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] && [string is double -strict $value]} {
            dict set results $corner $current $name $value
        }
    }
}

proc figure {results corner current name} {
    if {[dict exists $results $corner $current $name]} {
        return [dict get $results $corner $current $name]
    }
    return ""
}

# ------------------------------------------------------------------------------
# Peak of each corner
# ------------------------------------------------------------------------------

# parabola through three points in log current: peak position and height
proc peak {x0 y0 x1 y1 x2 y2} {
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set a   [expr {($d12 - $d01) / ($x2 - $x0)}]
    if {$a >= 0} {
        error "no maximum"
    }
    set b   [expr {$d01 - $a * ($x0 + $x1)}]
    set x   [expr {-$b / (2.0 * $a)}]
    set y   [expr {$y1 + $d01 * ($x - $x1) + $a * ($x - $x0) * ($x - $x1)}]
    list $x $y
}

# linear in log-log between the two grid points around x
proc interpolate {xs ys x} {
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        if {$x >= $xa && $x <= $xb} {
            set ya [lindex $ys $i]
            set yb [lindex $ys [expr {$i + 1}]]
            return [expr {exp(log($ya) + (log($yb) - log($ya)) * (log($x) - log($xa)) / (log($xb) - log($xa)))}]
        }
    }
    error "outside the grid"
}

set misses {}
set needs  [dict create]
foreach corner $corners {
    set currents [dict get $grids $corner]
    set iip3s {}
    set t1s   {}
    foreach current $currents {
        lappend iip3s [figure $results $corner $current iip3_dbm]
        lappend t1s   [figure $results $corner $current t1_ic_ua]
    }
    if {"" in $iip3s || "" in $t1s} {
        lappend misses "$corner: [llength [lsearch -all $iip3s {}]] of [llength $currents] runs gave no figure"
        continue
    }
    set best 0
    for {set i 1} {$i < [llength $currents]} {incr i} {
        if {[lindex $iip3s $i] > [lindex $iip3s $best]} {
            set best $i
        }
    }
    if {$best == 0 || $best == [llength $currents] - 1} {
        lappend misses "$corner: the best IIP3 lies at the end of the grid ([lindex $currents $best] uA)"
        continue
    }
    set points {}
    foreach i [list [expr {$best - 1}] $best [expr {$best + 1}]] {
        lappend points [expr {log([lindex $currents $i])}] [lindex $iip3s $i]
    }
    if {[catch {peak {*}$points} fit]} {
        lappend misses "$corner: $fit"
        continue
    }
    lassign $fit x height
    set need_base [expr {exp($x)}]
    set need_t1   [interpolate $currents $t1s $need_base]
    set flat {}
    foreach current $currents iip3 $iip3s {
        if {$iip3 >= $height - 0.3} {
            lappend flat $current
        }
    }
    dict set needs $corner [list $need_base $need_t1 $height [lindex $flat 0] [lindex $flat end]]
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

set day  [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set commit [exec git rev-parse --short HEAD]
set kept [dict create]
foreach corner [dict keys $needs] {
    lassign [dict get $needs $corner] base t1
    dict set kept $corner [list {*}[dict get $conditions $corner] [format %.1f $base] [format %.1f $t1]]
}

set out [open $table w]
puts $out "# ------------------------------------------------------------------------------"
puts $out "# needed_current.tcl  Needed T1 base and collector current a corner"
puts $out "# ------------------------------------------------------------------------------"
puts $out ""
puts $out "# Generated by scripts/need_current.tcl (make need-current) on $day, commit $commit. Do not edit."
puts $out "# Corner: vdd, temperature, needed i_base and T1 current in uA, from the"
puts $out "# extracted transconductor with an ideal base source (Needed base current)."
puts $out "set needed_current {"
dict for {corner values} $kept {
    puts $out [format "    %-13s {%s}" $corner $values]
}
puts $out "}"
close $out

set out [open $record w]
puts $out ".. Generated by scripts/need_current.tcl (make need-current) on commit $commit. Do not edit."
puts $out ""
puts $out "Needed base current"
puts $out "==================="
puts $out ""
puts $out "An ideal source fed T1's base reference in place of the DAC, and the need"
puts $out "bench was run at each current and corner with the transconductor"
puts $out "extracted and without mismatch, on $day, one corner at a time by"
puts $out ""
puts $out "    [join [lindex $commands 0]]"
puts $out ""
puts $out "with each corner's own grid. Each grid has eight currents in steps of 1.1"
puts $out "times around the corner's need in the table before. IIP3 is the worse IM3"
puts $out "side at -25 dBm per tone. The needed current is the peak of a parabola in"
puts $out "log current through the best point and its neighbours, and the T1 current"
puts $out "at that peak is interpolated from the Rc drop of the same runs. The flat"
puts $out "range holds every grid current within 0.3 dB of the peak."
puts $out ""
puts $out "The IIP3 and the T1 current at each grid point are given below."
puts $out ""
puts $out ".. table:: IIP3 against base current (extracted core)"
puts $out ""
set rule "   ============  ========  ========  ========"
puts $out $rule
puts $out "   Corner        i_base    T1        IIP3"
puts $out "                 uA        uA        dBm"
puts $out $rule
foreach corner $corners {
    foreach current [dict get $grids $corner] {
        set cells {}
        foreach name {t1_ic_ua iip3_dbm} {
            set value [figure $results $corner $current $name]
            if {$value eq ""} {
                lappend cells none
            } else {
                lappend cells [format %.2f $value]
            }
        }
        puts $out [string trimright [format "   %-12s  %-8s  %-8s  %s" $corner $current {*}$cells]]
    }
}
puts $out $rule
puts $out ""
puts $out "The needed currents are given below."
puts $out ""
puts $out ".. table:: Needed current at each corner"
puts $out ""
puts $out "   ============  ========  ========  ========  ============"
puts $out "   Corner        i_base    T1        Peak      Flat range"
puts $out "                 uA        uA        dBm       uA"
puts $out "   ============  ========  ========  ========  ============"
foreach corner $corners {
    if {![dict exists $needs $corner]} {
        puts $out [format "   %-12s  none" $corner]
        continue
    }
    lassign [dict get $needs $corner] base t1 height low high
    puts $out [format "   %-12s  %-8.1f  %-8.1f  %-8.2f  %s to %s" $corner $base $t1 $height $low $high]
}
puts $out "   ============  ========  ========  ========  ============"
if {[llength $misses]} {
    puts $out ""
    puts $out "Some corners gave no needed current:"
    puts $out ""
    foreach miss $misses {
        puts $out "- $miss"
    }
}
close $out

puts "need current: records written to doc/needed_current.rst and benches/needed_current.tcl"
exit [expr {[llength $misses] ? 1 : 0}]
