# ------------------------------------------------------------------------------
# test_measure.tcl  Known-answer tests for the bench readers
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set tests_dir [file dirname [file normalize [info script]]]
set root      [file dirname $tests_dir]
set cases     [file join $tests_dir cases]
set benches   [file join $root benches]
source [file join $benches measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_tests_[pid]]
file delete -force $scratch
file mkdir $scratch

set band     {2.40e9 2.48e9}
set span     {0.1e9 10e9}
set runs     0
set results  [dict create]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name} {
    file join $::cases $name
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    format "%.6g, expected %.6g within %g" $value $expected $tolerance
}

proc fresh_folder {name} {
    set folder [file join $::scratch $name-[incr ::runs]]
    file mkdir $folder
    return $folder
}

proc write_file {folder name text} {
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc read_path {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_case {name} {
    read_path [case $name]
}

# Runs a case deck in its own folder, after string edits, and returns the folder
proc simulate {deck {edits {}}} {
    set folder [fresh_folder [file rootname $deck]]
    write_file $folder deck.sp [string map $edits [read_case $deck]]
    set saved [pwd]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b -o ngspice.log deck.sp > banner.txt} message]
    cd $saved
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    return $folder
}

# Runs a post script from the project root and returns exit code and output
proc run_post {script folder} {
    set saved [pwd]
    cd $::root
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status [catch {exec [info nameofexecutable] [file join $::benches $script] 2>@1} output options]
    unset -nocomplain ::env(SIGNOFF_DIR)
    cd $saved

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

proc figures {script folder} {
    lassign [run_post $script $folder] code output
    if {$code != 0} {
        error "$script exit $code: $output"
    }
    set values [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$script printed '$line'"
        }
        dict set values $name $value
    }
    return $values
}

# Figures of a case deck through its post script, simulated once per file
proc deck_figures {deck script} {
    if {![dict exists $::results $deck]} {
        dict set ::results $deck [figures $script [simulate $deck]]
    }
    dict get $::results $deck
}

proc figure {deck script name} {
    dict get [deck_figures $deck $script] $name
}

proc read_band {name} {
    measure::read_wrdata [case $name]
}

# One table as ngspice prints it, with every harmonic not given at 1e-9
proc fourier_table {magnitudes {count 40} {step 80e6}} {
    append text "Fourier analysis for v(rf_out):\n"
    append text "  No. Harmonics: $count, THD: 0.1 %, Gridsize: 1024, Interpolation Degree: 1\n\n"
    append text "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase\n"
    append text "-------- ---------   ---------   -----       ---------   -----------\n"
    for {set index 0} {$index < $count} {incr index} {
        set magnitude 1e-9
        if {[dict exists $magnitudes $index]} {
            set magnitude [dict get $magnitudes $index]
        }
        append text [format " %-7d %-11g %-11g %-11g %-11g %-11g\n" \
            $index [expr {$index * $step}] $magnitude 0 1 0]
    }
    append text \n
}

proc fourier_folder {args} {
    set folder [fresh_folder fourier]
    write_file $folder fourier.txt [join [lmap magnitudes $args {fourier_table $magnitudes}] ""]
    return $folder
}

# ------------------------------------------------------------------------------
# Two-tone tables with hand-worked answers
# ------------------------------------------------------------------------------

# Low side worse. At -25 dBm the low side gives -25 + (-20 - -80)/2 = 5 dBm and
# the high side -25 + (-13.98 - -100)/2 = 18.01 dBm. At -31 dBm the low side
# gives -31 + 20 log10(0.05 / 2e-5) / 2 = 2.9794 dBm. The worse IM3 rises from
# 2e-5 to 1e-4, so the slope is 20 log10(5) / 6 = 2.3299. The better IM3 rises
# by 20 dB, so a slope taken from it would read 3.33.
set low_worse_31  {29 2e-5  30 0.05 31 0.1 32 1e-6}
set low_worse_25  {29 1e-4  30 0.1  31 0.2 32 1e-5}

# Mirror image, so the high side is worse with the same figures
set high_worse_31 {29 1e-6  30 0.1  31 0.05 32 2e-5}
set high_worse_25 {29 1e-5  30 0.2  31 0.1  32 1e-4}

# Off state, 10 dB below the low-worse set with a slope of exactly 3
set weak_31       {29 1.2589254e-4 30 0.05 31 0.1 32 1.2589254e-5}
set weak_25       {29 1e-3         30 0.1  31 0.2 32 1e-4}

# ------------------------------------------------------------------------------
# ac bench
# ------------------------------------------------------------------------------

# Gain is 10 through a 100 ohm, 0.5 pF low-pass, lowest at 2.48 GHz. The sweep
# runs to 2.60 GHz, where the gain is lower still.
test ac-1.1 {divider deck, gain at the upper band edge} -body {
    set corner [expr {2 * acos(-1) * 2.48e9 * 100 * 0.5e-12}]
    near [figure ac_divider.sp ac_post.tcl gain_db] \
        [expr {20 * log10(10 / sqrt(1 + $corner * $corner))}] 1e-3
} -result ok

test ac-1.2 {divider deck, s11 of a 100 ohm termination is 1/3} -body {
    near [figure ac_divider.sp ac_post.tcl s11_db] [expr {20 * log10(1 / 3.0)}] 1e-3
} -result ok

test ac-1.3 {divider deck, a quarter of the gain is a 12.04 dB step} -body {
    near [figure ac_divider.sp ac_post.tcl gain_step_min_db] [expr {20 * log10(4)}] 1e-3
} -result ok

test ac-2.1 {gain lowest at the first band point} -body {
    near [measure::gain_db [read_band ac_worst_first.txt] {*}$band] [expr {20 * log10(5)}] 1e-6
} -result ok

test ac-2.2 {gain lowest at the last band point} -body {
    near [measure::gain_db [read_band ac_worst_last.txt] {*}$band] [expr {20 * log10(5)}] 1e-6
} -result ok

test ac-2.3 {s11 highest at the last band point} -body {
    near [measure::s11_db [read_band ac_worst_first.txt] {*}$band] [expr {20 * log10(0.25)}] 1e-6
} -result ok

test ac-2.4 {s11 highest at the first band point} -body {
    near [measure::s11_db [read_band ac_worst_last.txt] {*}$band] [expr {20 * log10(0.25)}] 1e-6
} -result ok

test ac-2.5 {gain step, a fifth at 2.40 GHz and a quarter elsewhere} -body {
    lassign [measure::gain_step_db [read_band ac_worst_first.txt] [read_band ac_low_gain.txt] {*}$band] lowest highest
    list [near $lowest [expr {20 * log10(4)}] 1e-6] [near $highest [expr {20 * log10(5)}] 1e-6]
} -result {ok ok}

test ac-2.6 {gain step between sweeps with different band points} -body {
    measure::gain_step_db [read_band ac_worst_first.txt] [read_band ac_coarse.txt] {*}$band
} -returnCodes error -match glob -result {*band points differ*}

test ac-3.1 {missing file} -body {
    measure::read_wrdata [file join $scratch no_such_ac.txt]
} -returnCodes error -match glob -result {*file not found}

test ac-3.2 {garbled field} -body {
    measure::read_wrdata [case ac_garbled.txt]
} -returnCodes error -match glob -result {*line 4: cannot read '8.6OOOOOOOOe+00'*}

test ac-3.3 {truncated last line} -body {
    set folder [fresh_folder truncated]
    write_file $folder ac.txt [string range [read_case ac_worst_first.txt] 0 end-40]
    measure::read_wrdata [file join $folder ac.txt]
} -returnCodes error -match glob -result {*line 8: * fields under 7 names}

test ac-3.4 {sweep stopping short of the upper edge} -body {
    set folder [fresh_folder short]
    set lines [lrange [split [read_case ac_worst_first.txt] \n] 0 5]
    write_file $folder ac.txt [join $lines \n]
    measure::gain_db [measure::read_wrdata [file join $folder ac.txt]] {*}$band
} -returnCodes error -match glob -result {*must hold both edges*}

test ac-3.5 {file written without names} -body {
    set folder [fresh_folder unnamed]
    write_file $folder ac.txt [join [lrange [split [read_case ac_worst_first.txt] \n] 1 end] \n]
    measure::read_wrdata [file join $folder ac.txt]
} -returnCodes error -match glob -result {*not frequency (set wr_vecnames)}

test ac-3.6 {names but no data} -body {
    set folder [fresh_folder headless]
    write_file $folder ac.txt [lindex [split [read_case ac_worst_first.txt] \n] 0]\n
    measure::read_wrdata [file join $folder ac.txt]
} -returnCodes error -match glob -result {*no data lines}

# ------------------------------------------------------------------------------
# noise bench
# ------------------------------------------------------------------------------

# A noiseless 50 ohm source into a 50 ohm shunt at 290 K has F = 2
test noise-1.1 {shunt deck, NF of a matched resistor at 290 K} -body {
    near [figure noise_shunt.sp noise_post.tcl nf_db] [expr {10 * log10(2)}] 1e-3
} -result ok

test noise-1.2 {shunt deck, the second run is read from its own plot} -body {
    near [figure noise_shunt.sp noise_post.tcl nf_low_db] [expr {10 * log10(2)}] 1e-3
} -result ok

# The worst point holds sqrt(3) times the 290 K density of 50 ohm, so F = 4
test noise-2.1 {NF highest at the first band point} -body {
    near [measure::nf_db [read_band noise_worst_first.txt] {*}$band] [expr {10 * log10(4)}] 1e-6
} -result ok

test noise-2.2 {NF highest at the last band point} -body {
    near [measure::nf_db [read_band noise_worst_last.txt] {*}$band] [expr {10 * log10(4)}] 1e-6
} -result ok

test noise-3.1 {NaN in the density} -body {
    measure::read_wrdata [case noise_nan.txt]
} -returnCodes error -match glob -result {*line 4: nan is not a finite number}

test noise-3.2 {complex data where a density is expected} -body {
    measure::nf_db [read_band ac_worst_first.txt] {*}$band
} -returnCodes error -match glob -result {*no vector inoise_spectrum}

# ------------------------------------------------------------------------------
# stability bench
# ------------------------------------------------------------------------------

# A matched 3 dB pad has |S21|^2 = 1/2, so K = (1 + 1/4) / 1 and |D| = 1/2
test stability-1.1 {T pad deck, K} -body {
    near [figure sp_tpad.sp stability_post.tcl k_min] 1.25 1e-4
} -result ok

test stability-1.2 {T pad deck, Delta} -body {
    near [figure sp_tpad.sp stability_post.tcl delta_max] 0.5 1e-4
} -result ok

# Hand-worked points, each file also holding worse points outside 0.1 to 10 GHz:
#   S11 = S22 = 0.5j, S21 = 2, S12 = 0.2:  D = -0.25 - 0.4,  K = 0.9225 / 0.8 = 1.153125
#   S11 = 0.9, S22 = 0.8, S21 = 3, S12 = 0.2:  D = 0.72 - 0.6,  K = -0.4356 / 1.2 = -0.363
test stability-2.1 {K lowest at the first point} -body {
    near [dict get [measure::stability [read_band sp_worst_first.txt] {*}$span] k_min] -0.363 1e-9
} -result ok

test stability-2.2 {Delta highest at the last point} -body {
    near [dict get [measure::stability [read_band sp_worst_first.txt] {*}$span] delta_max] 0.65 1e-9
} -result ok

test stability-2.3 {K lowest at the last point} -body {
    near [dict get [measure::stability [read_band sp_worst_last.txt] {*}$span] k_min] -0.363 1e-9
} -result ok

test stability-2.4 {Delta highest at the first point} -body {
    near [dict get [measure::stability [read_band sp_worst_last.txt] {*}$span] delta_max] 0.65 1e-9
} -result ok

# mu at the same points: 0.75 / (0.175 + 0.4) = 1.304348 and 0.19 / (0.692 + 0.6) = 0.147059;
# the 20 GHz point of sp_worst_last.txt has mu = 1 / 1.44
test stability-2.5 {mu lowest at the first point} -body {
    near [measure::mu_min [read_band sp_worst_first.txt] {*}$span] [expr {0.19 / 1.292}] 1e-9
} -result ok

test stability-2.6 {mu lowest at the last point} -body {
    near [measure::mu_min [read_band sp_worst_last.txt] {*}$span] [expr {0.19 / 1.292}] 1e-9
} -result ok

test stability-2.7 {T pad deck, mu} -body {
    near [figure sp_tpad.sp stability_post.tcl mu_min] 2.0 1e-4
} -result ok

test stability-2.8 {mu up to the 20 GHz edge} -body {
    near [measure::mu_min [read_band sp_worst_first.txt] 5e9 20e9] [expr {1 / 1.44}] 1e-9
} -result ok

test stability-3.1 {missing S parameter} -body {
    measure::stability [read_band noise_worst_first.txt] {*}$band
} -returnCodes error -match glob -result {*no vector s_1_1}

# ------------------------------------------------------------------------------
# stability over the package grid
# ------------------------------------------------------------------------------

# Eight grid points hold the T pad (mu 2) and one holds sp_worst_first.txt,
# whose lowest mu from 0.1 to 20 GHz is 0.19 / 1.292 at 0.1 GHz
proc package_folder {worst {skip ""}} {
    set pad [read_path [file join [simulate sp_tpad.sp] sp.txt]]
    set folder [fresh_folder package]
    foreach mode {high low} {
        foreach supply {0.5 1 2} {
            foreach ground {0 0.15 0.3} {
                set name sp_${mode}_${supply}_${ground}.txt
                if {$name eq $skip} { continue }
                write_file $folder $name [expr {$name eq $worst ? [read_case sp_worst_first.txt] : $pad}]
            }
        }
    }
    return $folder
}

# The post prints its grid table ahead of the figure, so only the worst-point
# line and the figure are read here
proc package_worst {folder} {
    lassign [run_post stability_package_post.tcl $folder] code output
    if {$code != 0} {
        error "stability_package_post.tcl exit $code: $output"
    }
    if {![regexp {worst point: supply bond (\S+) nH, ground bond (\S+) nH} $output -> supply ground]
            || ![regexp -line {^mu_min = (\S+)$} $output -> mu]} {
        error "stability_package_post.tcl printed no worst point or figure"
    }
    list $supply $ground [near $mu [expr {0.19 / 1.292}] 1e-4]
}

test stability_package-1.1 {worst at the last grid point} -body {
    package_worst [package_folder sp_high_2_0.3.txt]
} -result {2 0.3 ok}

test stability_package-1.2 {worst at the first grid point} -body {
    package_worst [package_folder sp_high_0.5_0.txt]
} -result {0.5 0 ok}

test stability_package-1.4 {worst point in low gain} -body {
    lassign [run_post stability_package_post.tcl [package_folder sp_low_1_0.15.txt]] code output
    regexp -line {^mu_min = (\S+)$} $output -> high
    regexp -line {^mu_low_min = (\S+)$} $output -> low
    list $code [near $high 2.0 1e-4] [near $low [expr {0.19 / 1.292}] 1e-4]
} -result {0 ok ok}

test stability_package-1.3 {a missing grid point fails} -body {
    lindex [run_post stability_package_post.tcl [package_folder sp_high_2_0.3.txt sp_low_1_0.15.txt]] 0
} -result 1

# ------------------------------------------------------------------------------
# iip3 bench
# ------------------------------------------------------------------------------

# Known answer of the cubic deck. With x = A cos(w1 t) + A cos(w2 t) at rf_in
# and y = a1 x + a3 x^3, each IM3 product has amplitude (3/4) |a3| A^3 and each
# tone a1 A to first order, so the two meet at A^2 = 4 a1 / (3 |a3|). The 50 ohm
# source drives a 50 ohm termination, so A is half the EMF and the available
# power per tone is A^2 / (2 * 50). With a1 = 4 and a3 = -16/3 this gives
# A = 1 V and IIP3 = 10 log10(1 / 100 / 1 mW) = 10 dBm, and IM3 at -25 dBm sits
# 2 * (10 - -25) = 70 dB below each tone. Gain compression lowers the tone by
# about 0.008 dB at -25 dBm.
test iip3-1.1 {cubic deck, IIP3 at -25 dBm} -body {
    near [figure cubic_two_tone.sp iip3_post.tcl iip3_dbm] 10.0 0.2
} -result ok

test iip3-2.1 {low IM3 side worse} -body {
    near [dict get [figures iip3_post.tcl [fourier_folder $low_worse_25]] iip3_dbm] 5.0 2e-4
} -result ok

test iip3-3.1 {low gain, one level, low IM3 side worse} -body {
    near [dict get [figures iip3_low_post.tcl [fourier_folder $low_worse_25]] iip3_low_dbm] 5.0 2e-4
} -result ok

test iip3-3.2 {low gain, two tables where one is expected} -body {
    lindex [run_post iip3_low_post.tcl [fourier_folder $low_worse_31 $low_worse_25]] 0
} -result 1

test iip3-2.2 {high IM3 side worse} -body {
    near [dict get [figures iip3_post.tcl [fourier_folder $high_worse_25]] iip3_dbm] 5.0 2e-4
} -result ok

test iip3-3.1 {cubic deck with 32 harmonics voids the run} -body {
    figures iip3_post.tcl [simulate cubic_two_tone.sp {nfreqs=40 nfreqs=32}]
} -returnCodes error -match glob -result {iip3_post.tcl exit 1: *table 1: harmonic 32 missing*}

test iip3-3.2 {two tables where one is expected} -body {
    figures iip3_post.tcl [fourier_folder $low_worse_31 $low_worse_25]
} -returnCodes error -match glob -result {*2 Fourier tables, expected 1}

test iip3-3.3 {garbled harmonic line} -body {
    set folder [fourier_folder $low_worse_25]
    set text [read_path [file join $folder fourier.txt]]
    write_file $folder fourier.txt [regsub -line {^ 31 (\s+\S+\s+)\S+} $text { 31 \1 0.1e}]
    figures iip3_post.tcl $folder
} -returnCodes error -match glob -result {*line 37: cannot read '0.1e'*}

test iip3-3.4 {fourier run at the wrong fundamental} -body {
    set folder [fresh_folder fundamental]
    write_file $folder fourier.txt [fourier_table $low_worse_25 40 40e6]
    figures iip3_post.tcl $folder
} -returnCodes error -match glob -result {*harmonic 29 at 1.16e+09 Hz, expected 2.32e+09 Hz}

test iip3-3.5 {missing fourier file} -body {
    figures iip3_post.tcl [fresh_folder empty]
} -returnCodes error -match glob -result {*fourier.txt: file not found}

# ------------------------------------------------------------------------------
# iip3_off bench
# ------------------------------------------------------------------------------

# Off state of the cubic deck has ten times a3, so its IIP3 is 0 dBm. Its
# stronger compression lowers it by about 0.04 dB.
test iip3_off-1.1 {cubic two-state deck, benefit and both intercepts} -body {
    set values [deck_figures cubic_two_state.sp iip3_off_post.tcl]
    list [near [dict get $values benefit_db] 10.0 0.2] \
        [near [dict get $values iip3_chosen_dbm] 10.0 0.2] \
        [near [dict get $values iip3_off_dbm] 0.0 0.2]
} -result {ok ok ok}

test iip3_off-1.2 {cubic two-state deck, slope of the off state} -body {
    near [dict get [deck_figures cubic_two_state.sp iip3_off_post.tcl] slope_off] 3.0 0.1
} -result ok

test iip3_off-2.1 {hand tables, chosen state first} -body {
    set values [figures iip3_off_post.tcl \
        [fourier_folder $low_worse_25 $weak_31 $weak_25]]
    list [near [dict get $values benefit_db] 10.0 2e-4] \
        [near [dict get $values iip3_chosen_dbm] 5.0 2e-4] \
        [near [dict get $values iip3_off_dbm] -5.0 2e-4] \
        [near [dict get $values slope_off] 3.0 2e-4]
} -result {ok ok ok ok}

test iip3_off-3.1 {two tables where three are expected} -body {
    figures iip3_off_post.tcl [fourier_folder $low_worse_25 $weak_31]
} -returnCodes error -match glob -result {*2 Fourier tables, expected 3}

# ------------------------------------------------------------------------------
# T1 current over its need
# ------------------------------------------------------------------------------

set need_table {tt {1.2 27 93.8 222.9} ss_cold {1.08 -40 20.4 60.5}}

proc with_corner {corner supply temperature body} {
    array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_VDD $supply SIGNOFF_TEMP $temperature]
    set status [catch {uplevel 1 $body} result options]
    unset -nocomplain ::env(SIGNOFF_CORNER) ::env(SIGNOFF_VDD) ::env(SIGNOFF_TEMP)
    return -options $options $result
}

test need_ratio-1.1 {need of a listed corner} -body {
    with_corner ss_cold 1.08 -40 {measure::needed_t1 $need_table}
} -result 60.5

test need_ratio-1.2 {the same corner at another temperature has no need} -body {
    with_corner ss_cold 1.08 27 {measure::needed_t1 $need_table}
} -result {}

test need_ratio-1.3 {the same corner at another supply has no need} -body {
    with_corner tt 1.32 27 {measure::needed_t1 $need_table}
} -result {}

test need_ratio-1.4 {an unlisted corner has no need} -body {
    with_corner ss_cold_bcs 1.08 -40 {measure::needed_t1 $need_table}
} -result {}

test need_ratio-1.5 {a garbled entry fails} -body {
    with_corner tt 1.2 27 {measure::needed_t1 {tt {1.2 27 93.8 x}}}
} -returnCodes error -match glob -result {*cannot read 'x'*}

test need_ratio-1.6 {a short entry fails} -body {
    with_corner tt 1.2 27 {measure::needed_t1 {tt {1.2 27 222.9}}}
} -returnCodes error -match glob -result {*is not {vdd temp i_base t1}}

# The post divides by the tt entry of the committed table
test need_ratio-2.1 {post script, ratio at tt} -body {
    source [file join $benches needed_current.tcl]
    set need [lindex [dict get $needed_current tt] 3]
    set folder [fourier_folder $low_worse_25]
    write_file $folder t1_current.txt "t1_ic_ua = 150\n"
    set values [with_corner tt 1.2 27 {figures iip3_post.tcl $folder}]
    list [near [dict get $values t1_need_ratio] [expr {150.0 / $need}] 1e-4] [near [dict get $values iip3_dbm] 5.0 2e-4]
} -result {ok ok}

test need_ratio-2.2 {post script, no ratio off the table} -body {
    set folder [fourier_folder $low_worse_25]
    write_file $folder t1_current.txt "t1_ic_ua = 150\n"
    dict exists [with_corner tt 1.2 -40 {figures iip3_post.tcl $folder}] t1_need_ratio
} -result 0

test need_ratio-2.3 {post script, missing T1 current at a listed corner} -body {
    set folder [fourier_folder $low_worse_25]
    with_corner tt 1.2 27 {run_post iip3_post.tcl $folder}
} -match glob -result {1 {*t1_current.txt*}}

test need_ratio-2.4 {post script, garbled T1 current} -body {
    set folder [fourier_folder $low_worse_25]
    write_file $folder t1_current.txt "t1_ic_ua = 1.5e\n"
    with_corner tt 1.2 27 {run_post iip3_post.tcl $folder}
} -match glob -result {1 {*cannot read '1.5e'*}}

# ------------------------------------------------------------------------------
# need bench, one table at -25 dBm
# ------------------------------------------------------------------------------

test need-1.1 {low IM3 side worse} -body {
    near [dict get [figures need_post.tcl [fourier_folder $low_worse_25]] iip3_dbm] 5.0 2e-4
} -result ok

test need-1.2 {high IM3 side worse} -body {
    near [dict get [figures need_post.tcl [fourier_folder $high_worse_25]] iip3_dbm] 5.0 2e-4
} -result ok

test need-1.3 {two tables where one is expected} -body {
    figures need_post.tcl [fourier_folder $low_worse_31 $low_worse_25]
} -returnCodes error -match glob -result {*2 Fourier tables, expected 1}

# ------------------------------------------------------------------------------
# Post script frame
# ------------------------------------------------------------------------------

set post_scripts {ac_post.tcl noise_post.tcl stability_post.tcl stability_package_post.tcl iip3_post.tcl iip3_off_post.tcl iip3_low_post.tcl need_post.tcl}

test post-1.1 {every post script exits 1 without SIGNOFF_DIR} -body {
    lmap script $post_scripts {lindex [run_post $script ""] 0}
} -result {1 1 1 1 1 1 1 1}

test post-1.2 {every post script exits 1 in an empty run folder} -body {
    set folder [fresh_folder empty]
    lmap script $post_scripts {lindex [run_post $script $folder] 0}
} -result {1 1 1 1 1 1 1 1}

# Gain can still be worked out with v(src) at zero, s11 cannot
test post-1.3 {a failing run prints no figure} -body {
    set folder [fresh_folder partial]
    write_file $folder ac.txt [string map {2.000000000e+00 0.000000000e+00} [read_case ac_worst_first.txt]]
    write_file $folder ac_low.txt [string map {2.000000000e+00 0.000000000e+00} [read_case ac_low_gain.txt]]
    run_post ac_post.tcl $folder
} -match glob -result {1 {ac_post.tcl: *division by a zero phasor}}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
