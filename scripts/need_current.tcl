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
set currents {10 14 20 28 40 56 80 113 160}
set corners  {tt ss_cold ss_hot ff_cold ff_hot tt_cold_low tt_cold_high tt_hot_low tt_hot_high}
set cores    [expr {[info exists env(NEED_CORES)] ? $env(NEED_CORES) : 4}]

# With --reuse the records are written again from the output that the last
# run saved in build/need/sim.log, without simulating.
cd $root
set command [list signoff sim scripts/need.toml need --samples 0 -j $cores \
    --corner [join $corners ,] --at ib_ua=[join $currents ,] --out build/need]
set saved build/need/sim.log
if {$argv eq "--reuse"} {
    set channel [open $saved]
    set output [read $channel]
    close $channel
} else {
    puts "running: $command"
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        puts "need current: signoff sim failed"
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
    set current [expr {int(round($current))}]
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
puts $out "extracted and without mismatch, by `[join $command]` on $day. IIP3 is"
puts $out "the worse IM3 side at -25 dBm per tone. The needed current is the peak of"
puts $out "a parabola in log current through the best point and its neighbours, and"
puts $out "the T1 current at that peak is interpolated from the Rc drop of the same"
puts $out "runs. The flat range holds every grid current within 0.3 dB of the peak."
puts $out ""
puts $out "The IIP3 at each current and corner is given below in dBm."
puts $out ""
set rule "=====  [join [lrepeat [llength $corners] ============] {  }]"
puts $out ".. table:: IIP3 against base current (extracted core, dBm)"
puts $out ""
puts $out "   $rule"
puts $out [string trimright "   uA     [join [lmap corner $corners {format %-12s $corner}] {  }]"]
puts $out "   $rule"
foreach current $currents {
    set cells [lmap corner $corners {
        set value [figure $results $corner $current iip3_dbm]
        if {$value ne ""} {
            set value [format %.2f $value]
        } else {
            set value none
        }
        format %-12s $value
    }]
    puts $out [string trimright "   [format %-5s $current]  [join $cells {  }]"]
}
puts $out "   $rule"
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
