# ------------------------------------------------------------------------------
# measure.tcl  Readers and figures for the Brolix benches
# ------------------------------------------------------------------------------

namespace eval measure {
    variable boltzmann    1.380649e-23
    variable t0           290.0
    variable z0           50.0
    variable band         {2.40e9 2.48e9}
    variable span         {0.1e9 10e9}
    variable mu_span      {0.1e9 20e9}
    variable fundamental  80e6
    variable tone_levels  {-31.0 -25.0}
    variable output       v(rf_out)
    variable edge_tol     1e-6
}

# ------------------------------------------------------------------------------
# Numbers and files
# ------------------------------------------------------------------------------

proc measure::number {text where} {
    if {[regexp -nocase {^[-+]?(nan|inf)} $text]} {
        error "$where: $text is not a finite number"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: cannot read '$text' as a number"
    }
    return [finite [expr {double($text)}] $where]
}

proc measure::finite {value where} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$where: result $value is not a finite number"
    }
    return $value
}

proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }
    return $text
}

proc measure::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $::env(SIGNOFF_DIR) is not a folder"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# ------------------------------------------------------------------------------
# Complex arithmetic
# ------------------------------------------------------------------------------

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::cdiv {a b where} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0.0} {
        error "$where: division by a zero phasor"
    }
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc measure::db20 {magnitude where} {
    if {!($magnitude > 0.0)} {
        error "$where: magnitude $magnitude has no level in dB"
    }
    finite [expr {20.0 * log10($magnitude)}] $where
}

# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

# Format: ngspice wrdata with wr_singlescale and wr_vecnames set. The first line
# holds the names, frequency first. A complex vector fills two columns under the
# same name (real, then imaginary) and a real vector fills one. Every further
# line is one point with exactly one field per name.
#
#   frequency  v(rf_in)  v(rf_in)  v(rf_out)  v(rf_out)  v(src)  v(src)
#   2.40e+09   0.51      -0.02     2.9        -1.3       1.0     0.0

proc measure::read_wrdata {path} {
    set names  {}
    set points {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            set names [lmap name $fields {string tolower $name}]
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields under [llength $names] names"
        }
        lappend points [lmap field $fields {number $field "$path line $number"}]
    }

    if {[lindex $names 0] ne "frequency"} {
        error "$path: first name is '[lindex $names 0]', not frequency (set wr_vecnames)"
    }
    if {"frequency" in [lrange $names 1 end]} {
        error "$path: frequency written more than once (set wr_singlescale)"
    }
    if {![llength $points]} {
        error "$path: no data lines"
    }

    # columns by name
    set vectors [dict create]
    set column 1
    while {$column < [llength $names]} {
        set name [lindex $names $column]
        if {[dict exists $vectors $name]} {
            error "$path: $name written more than once"
        }
        if {[lindex $names $column+1] eq $name} {
            dict set vectors $name [list complex $column]
            incr column 2
        } else {
            dict set vectors $name [list real $column]
            incr column
        }
    }
    dict create path $path points $points vectors $vectors
}

proc measure::frequencies {data} {
    lmap point [dict get $data points] {lindex $point 0}
}

proc measure::vector {data name kind} {
    set path [dict get $data path]
    if {![dict exists $data vectors $name]} {
        error "$path: no vector $name"
    }
    lassign [dict get $data vectors $name] found column
    if {$found ne $kind} {
        error "$path: $name is $found, expected $kind"
    }
    if {$kind eq "complex"} {
        return [lmap point [dict get $data points] {lrange $point $column $column+1}]
    }
    lmap point [dict get $data points] {lindex $point $column}
}

# ------------------------------------------------------------------------------
# Band selection
# ------------------------------------------------------------------------------

# Both edges must be sweep points, so that a sweep that stops short cannot
# report a worst value from inside the band only.
proc measure::band_points {data low high} {
    variable edge_tol
    set indices  {}
    set has_low  0
    set has_high 0
    set index    0
    foreach frequency [frequencies $data] {
        if {abs($frequency - $low) <= $edge_tol * $low} {
            set has_low 1
        }
        if {abs($frequency - $high) <= $edge_tol * $high} {
            set has_high 1
        }
        if {$frequency >= $low * (1 - $edge_tol) && $frequency <= $high * (1 + $edge_tol)} {
            lappend indices $index
        }
        incr index
    }
    if {!$has_low || !$has_high} {
        error "[dict get $data path]: sweep must hold both edges, [format %g $low] and [format %g $high] Hz"
    }
    return $indices
}

# ------------------------------------------------------------------------------
# ac bench
# ------------------------------------------------------------------------------

proc measure::gain_levels {data low high} {
    set path   [dict get $data path]
    set input  [vector $data v(rf_in) complex]
    set output [vector $data v(rf_out) complex]
    set levels {}
    foreach index [band_points $data $low $high] {
        set where "$path point [expr {$index + 1}]"
        set ratio [cdiv [lindex $output $index] [lindex $input $index] $where]
        lappend levels [db20 [cabs $ratio] $where]
    }
    return $levels
}

proc measure::gain_db {data low high} {
    tcl::mathfunc::min {*}[gain_levels $data $low $high]
}

# high-gain minus low-gain gain at each band point, as {lowest highest}
proc measure::gain_step_db {high_data low_data low high} {
    set high_points [lmap index [band_points $high_data $low $high] {lindex [frequencies $high_data] $index}]
    set low_points  [lmap index [band_points $low_data $low $high] {lindex [frequencies $low_data] $index}]
    if {$high_points ne $low_points} {
        error "[dict get $low_data path]: band points differ from [dict get $high_data path]"
    }
    set steps [lmap first [gain_levels $high_data $low $high] second [gain_levels $low_data $low $high] {
        expr {$first - $second}
    }]
    list [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]
}

proc measure::s11_db {data low high} {
    set path   [dict get $data path]
    set input  [vector $data v(rf_in) complex]
    set source [vector $data v(src) complex]
    set levels {}
    foreach index [band_points $data $low $high] {
        set where "$path point [expr {$index + 1}]"
        set ratio [cdiv [lindex $input $index] [lindex $source $index] $where]
        set reflection [csub [cmul {2.0 0.0} $ratio] {1.0 0.0}]
        lappend levels [db20 [cabs $reflection] $where]
    }
    tcl::mathfunc::max {*}$levels
}

# ------------------------------------------------------------------------------
# noise bench
# ------------------------------------------------------------------------------

proc measure::nf_db {data low high} {
    variable boltzmann
    variable t0
    variable z0
    set path      [dict get $data path]
    set density   [vector $data inoise_spectrum real]
    set reference [expr {4.0 * $boltzmann * $t0 * $z0}]
    set levels    {}
    foreach index [band_points $data $low $high] {
        set value [lindex $density $index]
        if {$value < 0.0} {
            error "$path point [expr {$index + 1}]: negative noise density $value"
        }
        lappend levels [expr {10.0 * log10(1.0 + $value * $value / $reference)}]
    }
    tcl::mathfunc::max {*}$levels
}

# ------------------------------------------------------------------------------
# stability bench
# ------------------------------------------------------------------------------

proc measure::stability {data low high} {
    set path [dict get $data path]
    foreach name {s_1_1 s_2_1 s_1_2 s_2_2} {
        set column($name) [vector $data $name complex]
    }

    set factors {}
    set deltas  {}
    foreach index [band_points $data $low $high] {
        foreach name {s_1_1 s_2_1 s_1_2 s_2_2} {
            set $name [lindex $column($name) $index]
        }
        set delta [csub [cmul $s_1_1 $s_2_2] [cmul $s_1_2 $s_2_1]]
        set loop  [cabs [cmul $s_1_2 $s_2_1]]
        if {$loop == 0.0} {
            error "$path point [expr {$index + 1}]: S12 S21 is zero, K is undefined"
        }
        set factor [expr {(1.0 - [cabs $s_1_1] ** 2 - [cabs $s_2_2] ** 2 + [cabs $delta] ** 2)
                          / (2.0 * $loop)}]
        lappend factors $factor
        lappend deltas  [cabs $delta]
    }
    dict create k_min [tcl::mathfunc::min {*}$factors] delta_max [tcl::mathfunc::max {*}$deltas]
}

# Edwards-Sinsky mu, lowest over the band: above 1 is unconditional stability
# from a single figure, without the |Delta| condition that K needs.
proc measure::mu_min {data low high} {
    foreach name {s_1_1 s_2_1 s_1_2 s_2_2} {
        set column($name) [vector $data $name complex]
    }

    set values {}
    foreach index [band_points $data $low $high] {
        foreach name {s_1_1 s_2_1 s_1_2 s_2_2} {
            set $name [lindex $column($name) $index]
        }
        set delta     [csub [cmul $s_1_1 $s_2_2] [cmul $s_1_2 $s_2_1]]
        set conjugate [list [lindex $s_1_1 0] [expr {-[lindex $s_1_1 1]}]]
        set reflected [cabs [csub $s_2_2 [cmul $delta $conjugate]]]
        lappend values [expr {(1.0 - [cabs $s_1_1] ** 2) / ($reflected + [cabs [cmul $s_1_2 $s_2_1]])}]
    }
    tcl::mathfunc::min {*}$values
}

# ------------------------------------------------------------------------------
# Fourier reader
# ------------------------------------------------------------------------------

# Format: the text that ngspice "fourier 80e6 v(rf_out)" prints with nfreqs set,
# redirected to one file (">" for the first run, ">>" for every later one).
# Each table opens with "Fourier analysis for VECTOR:", then a summary line, a
# heading and a ruler, then one line per harmonic counted from 0:
#
#   Fourier analysis for v(rf_out):
#     No. Harmonics: 40, THD: 1.2 %, Gridsize: 1024, Interpolation Degree: 1
#
#   Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
#   -------- ---------   ---------   -----       ---------   -----------
#    0       0           -1.7e-11    0           0           0
#    1       8e+07       3.5e-11     -90.003     1           0
#
# Only frequency and magnitude are read. The normalized columns divide by
# harmonic 1 (80 MHz), which is empty in a two-tone run and can print as nan.

proc measure::read_fourier {path} {
    set tables {}
    set table  {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "$path line $number"
        if {[regexp {^\s*$} $line]} {
            continue
        }
        if {[regexp {^Fourier analysis for (\S+):\s*$} $line -> name]} {
            if {[llength $table]} {
                lappend tables $table
            }
            set label "$path table [expr {[llength $tables] + 1}]"
            set table [dict create label $label vector [string tolower $name] count {} rows {}]
            continue
        }
        if {![llength $table]} {
            error "$where: text before the first table"
        }
        if {[regexp {^\s*No\. Harmonics:\s*(\d+),} $line -> count]} {
            dict set table count $count
        } elseif {[regexp {^Harmonic\s+Frequency\s+Magnitude} $line]
                  || [regexp {^-+(\s+-+)+\s*$} $line]} {
            continue
        } elseif {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$} $line -> harmonic frequency magnitude]} {
            set expected [llength [dict get $table rows]]
            if {$harmonic != $expected} {
                error "$where: harmonic $harmonic where $expected was expected"
            }
            dict lappend table rows [list [number $frequency $where] [number $magnitude $where]]
        } else {
            error "$where: unreadable line '[string trim $line]'"
        }
    }
    if {[llength $table]} {
        lappend tables $table
    }

    if {![llength $tables]} {
        error "$path: no Fourier table"
    }
    foreach table $tables {
        set rows [llength [dict get $table rows]]
        set count [dict get $table count]
        if {$count eq "" || $rows != $count} {
            error "[dict get $table label]: $rows harmonic lines, summary line gives '$count'"
        }
    }
    return $tables
}

proc measure::fourier_tables {path count} {
    variable output
    set tables [read_fourier $path]
    if {[llength $tables] != $count} {
        error "$path: [llength $tables] Fourier tables, expected $count"
    }
    foreach table $tables {
        if {[dict get $table vector] ne $output} {
            error "[dict get $table label]: analysis of [dict get $table vector], expected $output"
        }
    }
    return $tables
}

proc measure::harmonic {table index} {
    variable fundamental
    set rows [dict get $table rows]
    set label [dict get $table label]
    if {$index >= [llength $rows]} {
        error "$label: harmonic $index missing, nfreqs must be at least [expr {$index + 1}]"
    }
    lassign [lindex $rows $index] frequency magnitude
    set expected [expr {$index * $fundamental}]
    if {abs($frequency - $expected) > 1e-4 * $expected} {
        error "$label: harmonic $index at [format %g $frequency] Hz, expected [format %g $expected] Hz"
    }
    return $magnitude
}

# ------------------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------------------

# Tones are harmonics 30 and 31, IM3 products 29 (low side) and 32 (high side).
proc measure::two_tone {table pin} {
    set label [dict get $table label]
    foreach index {29 30 31 32} {
        set level($index) [db20 [harmonic $table $index] "$label harmonic $index"]
    }
    set low  [expr {$pin + ($level(30) - $level(29)) / 2.0}]
    set high [expr {$pin + ($level(31) - $level(32)) / 2.0}]
    dict create iip3 [expr {min($low, $high)}] low $low high $high \
        im3 [expr {max($level(29), $level(32))}]
}

proc measure::iip3_sweep {small large} {
    variable tone_levels
    lassign $tone_levels pin_small pin_large
    set first  [two_tone $small $pin_small]
    set second [two_tone $large $pin_large]
    set slope  [expr {([dict get $second im3] - [dict get $first im3]) / ($pin_large - $pin_small)}]
    dict create iip3 [dict get $second iip3] iip3_small [dict get $first iip3] slope $slope
}

# ------------------------------------------------------------------------------
# T1 current against the measured need
# ------------------------------------------------------------------------------

# One "name = number" line from a file the deck wrote
proc measure::read_figure {path name} {
    set text [read_text $path]
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
        error "[file tail $path]: no line '$name = number'"
    }
    finite [number $value "[file tail $path] $name"] $name
}

# Needed T1 current of the run's corner, or "" where the corner, its supply or
# its temperature is not in the table
proc measure::needed_t1 {table} {
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            return ""
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    if {![dict exists $table $corner]} {
        return ""
    }
    set entry [dict get $table $corner]
    if {[llength $entry] != 4} {
        error "needed current of $corner: '$entry' is not {vdd temp i_base t1}"
    }
    lassign $entry supply temperature base t1
    foreach value [list $supply $temperature $t1] {
        number $value "needed current of $corner"
    }
    if {abs($::env(SIGNOFF_VDD) - $supply) > 1e-6 || abs($::env(SIGNOFF_TEMP) - $temperature) > 1e-6} {
        return ""
    }
    return $t1
}

# ------------------------------------------------------------------------------
# Post script frame
# ------------------------------------------------------------------------------

# Every figure is checked before the first is printed, so a failing run never
# leaves part of its figures behind.
proc measure::report {figures} {
    foreach {name value} $figures {
        finite $value $name
    }
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

proc measure::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
    exit 0
}
