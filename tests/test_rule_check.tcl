# ------------------------------------------------------------------------------
# test_rule_check.tcl  Known-answer tests for the layout rule check
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set tests_dir [file dirname [file normalize [info script]]]
set root      [file dirname $tests_dir]
set generator [file join $tests_dir cases rule_layouts.py]
set checker   [file join $root layout rule_check.py]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rule_tests_[pid]]
file delete -force $scratch
file mkdir $scratch

set results [dict create]

# Python with klayout, from PYTHON_EXE or the EDA install. Without one every
# test below fails.
set python ""
set candidates [list /opt/eda/bin/python3]
if {[info exists env(PYTHON_EXE)]} {
    set candidates [linsert $candidates 0 $env(PYTHON_EXE)]
}
foreach candidate $candidates {
    if {[file executable $candidate] && ![file isdirectory $candidate]} {
        set python $candidate
        break
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc python {} {
    if {$::python eq ""} {
        error "no Python: PYTHON_EXE unset or missing, and no /opt/eda/bin/python3"
    }
    return $::python
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    format "%.6g, expected %.6g within %g" $value $expected $tolerance
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Writes a named case of the generator and returns its path
proc layout {name} {
    set path [file join $::scratch $name.gds]
    if {![file exists $path]} {
        exec [python] $::generator $name $path 2>@1
    }
    return $path
}

# Runs the check and returns exit code and output, stderr included
proc run_check {arguments {pdk_root ""}} {
    set saved [array get ::env PDK_ROOT]
    if {$pdk_root ne ""} {
        set ::env(PDK_ROOT) $pdk_root
    }
    set status [catch {exec [python] $::checker {*}$arguments 2>@1} output options]
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved

    set code 0
    if {$status} {
        set code -1
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] eq "CHILDSTATUS"} {
            set code [lindex $reason 2]
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output
}

# Figures, notes and verdict of a case, checked once per case
proc outcome {name} {
    if {[dict exists $::results $name]} {
        return [dict get $::results $name]
    }
    lassign [run_check [list [layout $name]]] code output
    if {$code ni {0 1}} {
        error "rule_check exit $code on $name: $output"
    }

    set figures [dict create]
    set notes   {}
    set verdict ""
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {[regexp {^note: (.*)$} $line -> note]} {
            lappend notes $note
        } elseif {![regexp {^rule_check: (.*)$} $line -> verdict]} {
            error "rule_check printed '$line' on $name"
        }
    }
    set result [dict create code $code figures $figures notes $notes verdict $verdict]
    dict set ::results $name $result
    return $result
}

proc figure {name key} {
    set figures [dict get [outcome $name] figures]
    if {![dict exists $figures $key]} {
        error "no $key for $name"
    }
    dict get $figures $key
}

proc verdict {name} {
    set result [outcome $name]
    list [dict get $result code] [dict get $result verdict]
}

proc has_figure {name key} {
    dict exists [dict get [outcome $name] figures] $key
}

proc notes {name} {
    dict get [outcome $name] notes
}

# ------------------------------------------------------------------------------
# Interpreter
# ------------------------------------------------------------------------------

test python-1.1 {Python with klayout found} -body {
    exec [python] -c "import klayout.db" 2>@1
} -result {}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# The far corner of the 1 um N+ square sees the near corner of the tie along a
# 3-4-5 diagonal, so a square or octagonal metric reads off by over 0.5 um.
test lub-1.1 {tie 19 um from the N+ corner} -body {
    list [near [figure lub_19 lub_max_distance_um] 19.0 0.01] {*}[verdict lub_19]
} -result {ok 0 PASS}

test lub-1.2 {tie 21 um from the N+ corner} -body {
    list [near [figure lub_21 lub_max_distance_um] 21.0 0.01] {*}[verdict lub_21]
} -result {ok 1 {FAIL (LU.b)}}

# The farthest point is the middle of the square, 18.5 um from the inner edge
test lub-1.3 {N+ inside a tie ring} -body {
    list [near [figure lub_ring lub_max_distance_um] 18.5 0.01] {*}[verdict lub_ring]
} -result {ok 0 PASS}

# P+ in NWell or PWell.block is no tie, and N+ in NWell, PWell.block or under
# nSD.block is not checked. Counting any of them moves the figure off 15 um.
test lub-1.4 {shapes that are no tie and no N+ in the substrate} -body {
    list [near [figure lub_wells lub_max_distance_um] 15.0 0.01] {*}[verdict lub_wells]
} -result {ok 0 PASS}

test lub-1.5 {no N+ reads 0 with a note} -body {
    list [figure m2_pair_25 lub_max_distance_um] [notes m2_pair_25]
} -match glob -result {0 {{no N+ active outside NWell} *}}

# ------------------------------------------------------------------------------
# Metal2
# ------------------------------------------------------------------------------

# Lines 5 um long, wide ones 0.5 um and narrow ones 0.2 um across
test metal2-1.1 {two wide lines at 0.25 um} -body {
    list [near [figure m2_pair_25 metal2_wide_space_margin_um] 0.01 0.002] {*}[verdict m2_pair_25]
} -result {ok 0 PASS}

test metal2-1.2 {two wide lines at 0.23 um} -body {
    list [near [figure m2_pair_23 metal2_wide_space_margin_um] -0.01 0.002] {*}[verdict m2_pair_23]
} -result {ok 1 {FAIL (metal2 Mn.e)}}

test metal2-2.1 {wide left, narrow right at 0.25 um} -body {
    list [near [figure m2_wide_left_25 metal2_wide_space_margin_um] 0.01 0.002] \
        {*}[verdict m2_wide_left_25]
} -result {ok 0 PASS}

test metal2-2.2 {wide left, narrow right at 0.23 um} -body {
    list [near [figure m2_wide_left_23 metal2_wide_space_margin_um] -0.01 0.002] \
        {*}[verdict m2_wide_left_23]
} -result {ok 1 {FAIL (metal2 Mn.e)}}

test metal2-2.3 {narrow left, wide right at 0.25 um} -body {
    list [near [figure m2_wide_right_25 metal2_wide_space_margin_um] 0.01 0.002] \
        {*}[verdict m2_wide_right_25]
} -result {ok 0 PASS}

test metal2-2.4 {narrow left, wide right at 0.23 um} -body {
    list [near [figure m2_wide_right_23 metal2_wide_space_margin_um] -0.01 0.002] \
        {*}[verdict m2_wide_right_23]
} -result {ok 1 {FAIL (metal2 Mn.e)}}

# Wide line between two narrow ones at 0.23 and 0.28 um. Taking the larger
# space would read +0.04 and pass.
test metal2-3.1 {smaller space on the left} -body {
    list [near [figure m2_worst_left metal2_wide_space_margin_um] -0.01 0.002] \
        {*}[verdict m2_worst_left]
} -result {ok 1 {FAIL (metal2 Mn.e)}}

test metal2-3.2 {smaller space on the right} -body {
    list [near [figure m2_worst_right metal2_wide_space_margin_um] -0.01 0.002] \
        {*}[verdict m2_worst_right]
} -result {ok 1 {FAIL (metal2 Mn.e)}}

# Pairs at 0.22 or 0.23 um that the rule does not cover
test metal2-4.1 {two narrow lines} -body {
    list [has_figure m2_narrow_only metal2_wide_space_margin_um] {*}[verdict m2_narrow_only] \
        [lsearch -inline [notes m2_narrow_only] *metal2*]
} -result {0 0 PASS {no metal2 pair that a wide-space rule applies to}}

test metal2-4.2 {two lines of exactly 0.39 um} -body {
    list [has_figure m2_width_390 metal2_wide_space_margin_um] {*}[verdict m2_width_390]
} -result {0 0 PASS}

test metal2-4.3 {two wide lines with a run of 0.8 um} -body {
    list [has_figure m2_short_run metal2_wide_space_margin_um] {*}[verdict m2_short_run]
} -result {0 0 PASS}

# ------------------------------------------------------------------------------
# Metal1, Metal3 and TopMetal2
# ------------------------------------------------------------------------------

# A 0.35 um line is wide on Metal1 but would not be on Metal2
test metal1-1.1 {wide line beside a narrow one at 0.21 um} -body {
    list [near [figure m1_21 metal1_wide_space_margin_um] -0.01 0.002] {*}[verdict m1_21]
} -result {ok 1 {FAIL (metal1 M1.e)}}

test metal1-1.2 {wide line beside a narrow one at 0.23 um} -body {
    list [near [figure m1_23 metal1_wide_space_margin_um] 0.01 0.002] {*}[verdict m1_23]
} -result {ok 0 PASS}

# Lines 12 um wide with a 20 um run, where the 0.24 um rule alone reads +0.35
test metal3-1.1 {very wide lines at 0.59 um} -body {
    list [near [figure m3_59 metal3_wide_space_margin_um] -0.01 0.002] {*}[verdict m3_59]
} -result {ok 1 {FAIL (metal3 Mn.f)}}

test metal3-1.2 {very wide lines at 0.61 um} -body {
    list [near [figure m3_61 metal3_wide_space_margin_um] 0.01 0.002] {*}[verdict m3_61]
} -result {ok 0 PASS}

test topmetal2-1.1 {6 um lines with a 60 um run at 4.9 um} -body {
    list [near [figure tm2_49 topmetal2_wide_space_margin_um] -0.1 0.002] {*}[verdict tm2_49]
} -result {ok 1 {FAIL (topmetal2 TM2.bR)}}

# ------------------------------------------------------------------------------
# Inputs that void the check
# ------------------------------------------------------------------------------

test input-1.1 {missing GDS} -body {
    run_check [list [file join $scratch no_such.gds]]
} -match glob -result {2 {rule_check: error: *no_such.gds: file not found}}

test input-1.2 {garbled file} -body {
    set path [write_file [file join $scratch garbled.gds] "HEADER 600\nBGNLIB\n"]
    run_check [list $path]
} -match glob -result {2 {rule_check: error: *garbled.gds: not a GDS stream}}

test input-1.3 {zero-length file} -body {
    run_check [list [write_file [file join $scratch zero.gds] ""]]
} -match glob -result {2 {rule_check: error: *zero.gds: empty file}}

test input-1.4 {GDS cut short} -body {
    set channel [open [layout lub_19] rb]
    set data [read $channel 200]
    close $channel
    set channel [open [file join $scratch cut.gds] wb]
    puts -nonewline $channel $data
    close $channel
    run_check [list [file join $scratch cut.gds]]
} -match glob -result {2 {rule_check: error: *cut.gds: cannot read*}}

test input-1.5 {top cell without shapes} -body {
    run_check [list [layout empty]]
} -match glob -result {2 {rule_check: error: *holds no shapes}}

test input-1.6 {missing top cell} -body {
    run_check [list [layout lub_19] no_such_cell]
} -match glob -result {2 {rule_check: error: *no cell no_such_cell}}

test input-1.7 {missing layer map} -body {
    file mkdir [file join $scratch empty_pdk]
    run_check [list [layout lub_19]] [file join $scratch empty_pdk]
} -match glob -result {2 {rule_check: error: *sg13g2.lyp: layer map not found}}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
