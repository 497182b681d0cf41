# ------------------------------------------------------------------------------
# test_model_fit.tcl  Known-answer tests for the model coefficient fit
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set tests_dir [file dirname [file normalize [info script]]]
set root      [file dirname $tests_dir]
set cases     [file join $tests_dir cases]
set fit       [file join $root model fit.py]
set bench     [file join $root benches model.py]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_tests_[pid]]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    format "%.10g, expected %.10g within %g" $value $expected $tolerance
}

# One DC sweep as ngspice wrdata writes it, the current being a polynomial
# in the swept voltage about centre
proc sweep_file {name coefficients centre span {points 121} {from -1.0} {to 1.0}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [format " %-17s %-17s %-17s" v-sweep v(g) i(vx)]
    for {set index 0} {$index < $points} {incr index} {
        set offset [expr {$span * ($from + ($to - $from) * $index / ($points - 1.0))}]
        set current 0.0
        set power 1.0
        foreach coefficient $coefficients {
            set current [expr {$current + $coefficient * $power}]
            set power [expr {$power * $offset}]
        }
        set voltage [expr {$centre + $offset}]
        puts $channel [format " %.15e %.15e %.15e" $voltage $voltage $current]
    }
    close $channel
    return $path
}

# Runs the fit and returns exit code and output
proc run_fit {path args} {
    set status [catch {exec python3 $::fit series $path v(g) i(vx) {*}$args 2>@1} output options]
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

proc coefficients {output} {
    set values {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^c(\d+) = (\S+)$} $line -> index value]} {
            lappend values $value
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Known polynomial
# ------------------------------------------------------------------------------

# Seventh order, scaled like M1 about 0.77 V over a 90 mV span
set known   {6.98e-3 4.07e-2 5.86e-2 -4.63e-2 -6.73e-2 1.20e-1 -8.52e-1 -7.20e-1}
set centre  0.77
set span    0.09
set sweep   [sweep_file known.txt $known $centre $span]

set sign_swapped  [lreplace $known 3 3 4.63e-2]
set order_swapped [lreplace $known 2 3 -4.63e-2 5.86e-2]

test fit-1.1 {seventh-order coefficients recovered} -body {
    lassign [run_fit $sweep $centre $span 7] code output
    if {$code != 0} {
        error $output
    }
    set found [coefficients $output]
    if {[llength $found] != 8} {
        error "[llength $found] coefficients in '$output'"
    }
    lmap value $found expected $known {near $value $expected 1e-6}
} -result {ok ok ok ok ok ok ok ok}

test fit-1.2 {comparison with the known coefficients passes} -body {
    lindex [run_fit $sweep $centre $span 7 [join $known ,] 1e-6] 0
} -result 0

test fit-1.3 {third-order sign swapped fails the comparison} -body {
    run_fit $sweep $centre $span 7 [join $sign_swapped ,] 1e-3
} -match glob -result {1 {fit.py: coefficients differ: c3 = -0.0463, expected 0.0463}}

test fit-1.4 {second and third order swapped fail the comparison} -body {
    run_fit $sweep $centre $span 7 [join $order_swapped ,] 1e-3
} -match glob -result {1 {fit.py: coefficients differ: c2 = 0.0586, expected -0.0463, c3 = -0.0463, expected 0.0586}}

# Exponential law of T1 about 0.76 V, phi_t of 27 mV and 145 uA, over 2.2 phi_t
set bipolar {1.45e-4 5.370e-3 9.945e-2 1.228 11.37 84.21 519.8 2750}
set bipolar_sweep [sweep_file bipolar.txt $bipolar 0.76 0.06]

test fit-1.5 {a cubic cannot follow the bipolar current} -body {
    run_fit $bipolar_sweep 0.76 0.06 3
} -match glob -result {1 {fit.py: fit residual 0.011 of the swing exceeds 0.0002}}

test fit-1.6 {bipolar coefficients recovered at seventh order} -body {
    lindex [run_fit $bipolar_sweep 0.76 0.06 7 [join $bipolar ,] 1e-6] 0
} -result 0

test fit-1.7 {centre off the operating point fails the comparison} -body {
    lindex [run_fit $sweep [expr {$centre + 0.01}] $span 7 [join $known ,] 1e-3] 0
} -result 1

# ------------------------------------------------------------------------------
# Bad simulation output
# ------------------------------------------------------------------------------

test fit-2.1 {missing sweep file} -body {
    run_fit [file join $scratch no_such_sweep.txt] $centre $span 7
} -match glob -result {1 {fit.py: *no_such_sweep.txt: file not found}}

test fit-2.2 {garbled current} -body {
    run_fit [file join $cases model_garbled.txt] 0.69 0.01 1
} -match glob -result {1 {fit.py: *model_garbled.txt line 3: cannot read '-3.3OOOOOOOOe-03' as a number}}

test fit-2.3 {nan in the current} -body {
    set status [catch {exec python3 $fit series [file join $cases model_nan.txt] v(b) i(vc1) 0.75 0.01 1} output]
    list $status [string match {*model_nan.txt line 3: nan is not a finite number*} $output]
} -result {1 1}

test fit-2.4 {truncated last line} -body {
    set path [file join $scratch truncated.txt]
    set channel [open $sweep r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-24]
    close $channel
    run_fit $path $centre $span 7
} -match glob -result {1 {fit.py: *truncated.txt line 122: 2 fields under 3 names}}

test fit-2.5 {sweep stopping short of the span} -body {
    run_fit [sweep_file short.txt $known $centre $span 121 -1.0 0.5] $centre $span 7
} -match glob -result {1 {fit.py: sweep covers -1.00 to 0.50 of the span, not both ends}}

test fit-2.6 {current vector not written} -body {
    set status [catch {exec python3 $fit series $sweep v(g) i(vout) $centre $span 7} output]
    list $status [string match {*no vector i(vout)*} $output]
} -result {1 1}

test fit-2.7 {names line missing} -body {
    set path [file join $scratch unnamed.txt]
    set channel [open $sweep r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    run_fit $path $centre $span 7
} -match glob -result {1 {fit.py: *not vector names (set wr_vecnames)}}

test fit-2.8 {model bench outside a sign-off run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec python3 $bench 2>@1} output]
    array set ::env $saved
    list $status [string match {*SIGNOFF_HEADER is not set*} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Tone amplitudes of the model sweeps
# ------------------------------------------------------------------------------

set sweep_bench [file join $root benches model_sweep.py]

# Two tones at 2.40 and 2.48 GHz and a product at 2.32 GHz, 4 ps steps over
# one period of the 80 MHz spacing, on a 1.2 V offset
proc tone_file {name {step 4e-12} {garble 0}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    set pi [expr {acos(-1)}]
    for {set index 0} {$index <= 3125} {incr index} {
        set time [expr {12e-9 + $index * $step}]
        if {$garble && $index == 100} {
            puts $channel " $time nan"
            continue
        }
        set value [expr {1.2 + 0.02 * cos(2*$pi*2.40e9*$time) + 0.03 * sin(2*$pi*2.48e9*$time)
                         + 1e-5 * cos(2*$pi*2.32e9*$time + 0.3)}]
        puts $channel [format " %.12e %.12e" $time $value]
    }
    close $channel
    return $path
}

proc amplitudes {path} {
    set script "import sys; sys.path.insert(0, '[file dirname $::sweep_bench]'); import model_sweep\n"
    append script "print(' '.join('%.6e' % a for a in model_sweep.amplitudes('$path', \[2.40e9, 2.48e9, 2.32e9, 2.56e9\], 12.5e-9)))"
    set status [catch {exec python3 -c $script 2>@1} output]
    list $status $output
}

test sweep-1.1 {tone and product amplitudes recovered} -body {
    lassign [amplitudes [tone_file tones.txt]] status output
    lassign $output low high product empty
    list $status [near $low 0.02 1e-6] [near $high 0.03 1e-6] [near $product 1e-5 1e-4] [expr {$empty < 1e-9}]
} -result {0 ok ok ok 1}

test sweep-1.2 {uneven samples refused} -body {
    set path [tone_file uneven.txt]
    set channel [open $path a]
    puts $channel " 2.46e-08 1.2"
    close $channel
    lassign [amplitudes $path] status output
    list $status [string match {*not evenly spaced*} $output]
} -result {1 1}

test sweep-1.3 {samples that are not finite refused} -body {
    lassign [amplitudes [tone_file garbled.txt 4e-12 1]] status output
    list $status [string match {*not finite*} $output]
} -result {1 1}

test sweep-1.4 {missing file refused} -body {
    lassign [amplitudes [file join $scratch absent.txt]] status output
    list $status [string match {*absent.txt*} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# ngspice runs of the model bench
# ------------------------------------------------------------------------------

# Runs one deck through the bench's simulate and reads two printed figures
proc run_deck {name text} {
    set folder [file join $::scratch $name]
    set script "import sys, pathlib; sys.path.insert(0, '[file dirname $::bench]'); import model\n"
    append script "text, _ = model.simulate(pathlib.Path('$folder'), '''$text''')\n"
    append script "print(model.printed(text, \['first', 'second'\], 'deck'))"
    set status [catch {exec python3 -c $script 2>@1} output]
    list $status $output
}

test run-1.1 {printed figures read from stdout} -body {
    lassign [run_deck printed "divider\nv1 a 0 dc 3\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nlet first = v(b)\nlet second = v(a)\nprint first second\n.endc\n.end\n"] status output
    list $status [regexp {'first': 2\.0+\d*, 'second': 3\.0} $output] \
        [file exists [file join $scratch printed ngspice.err]]
} -result {0 1 1}

# ngspice exits 0 here and writes the error to stderr alone
test run-1.2 {error on stderr alone refused} -body {
    lassign [run_deck stderr_only "bad vector\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet first = absent_vector + 1\n.endc\n.end\n"] status output
    list $status [string match {*ngspice failed in stderr_only: Error: RHS*} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
