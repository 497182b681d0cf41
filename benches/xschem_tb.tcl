# ------------------------------------------------------------------------------
# xschem_tb.tcl  Netlist and simulate the xschem testbench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval xschem_tb {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable schematic  xschem/brolix_tb.sch
    variable rcfile     xschem/xschemrc
    variable top        circuit/brolix.spice
    variable netlist    brolix_tb.spice
    variable pins       9

    # lines of the schematic's corner that the run's header replaces
    variable corner_lines {^\.(lib|temp|options?)\s|^\.param\s+vdd\s*=}

    variable xschem_errors {error|unable to open|not found|cannot|no matching \.subckt}
    variable ngspice_errors [join {
        {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^Undefined parameter}
        {Unable to open input file}
        {Transient op started}
        {^Too (few|many) parameters for subcircuit}
    } |]
}

# ------------------------------------------------------------------------------
# Files and settings
# ------------------------------------------------------------------------------

proc xschem_tb::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc xschem_tb::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc xschem_tb::log_errors {path pattern} {
    set found {}
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp -nocase -- $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# The top cell alone: its own includes would bring the schematic blocks back
# beside the run's extracted ones.
proc xschem_tb::top_cell {} {
    variable root
    variable top
    set cell   {}
    set inside 0
    foreach line [split [measure::read_text [file join $root $top]] \n] {
        if {[regexp -nocase {^\.subckt\s+brolix\s} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend cell $line
        }
        if {$inside && [regexp -nocase {^\.ends\M} $line]} {
            return "[join $cell \n]\n"
        }
    }
    error "$top: no subcircuit brolix"
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

proc xschem_tb::netlist {folder} {
    variable root
    variable schematic
    variable rcfile
    variable netlist
    variable xschem_errors

    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH; .ci/run installs it"
    }
    if {![file isfile [file join $root $schematic]]} {
        error "$schematic: file not found"
    }
    set log [file join $folder xschem.log]
    set output [file join $folder $netlist]
    file delete $output

    set command [list xschem -n -s -q -x -r --rcfile [file join $root $rcfile] \
                     --netlist_path $folder --netlist_filename $netlist [file join $root $schematic]]
    if {[catch {exec {*}$command < /dev/null >& $log} message]} {
        error "xschem failed on $schematic: [lindex [split $message \n] 0]; see $log"
    }
    set found [log_errors $log $xschem_errors]
    if {[llength $found]} {
        error "xschem reported a problem on $schematic: [lindex $found 0]; see $log"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        error "xschem wrote no netlist of $schematic; see $log"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The schematic's corner becomes the run's header, and its include of the
# amplifier becomes the run's cells with the top cell, so that the drawn
# blocks are simulated from their extracted netlists.
proc xschem_tb::deck {path header cells top_file} {
    variable corner_lines
    variable pins
    variable top

    set lines     [list "brolix xschem testbench"]
    set corner    0
    set models    0
    set includes  0
    set instances 0
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp -nocase -- $corner_lines $line]} {
            if {!$corner} {
                lappend lines ".include $header"
            }
            incr corner
            incr models [regexp -nocase {^\.lib\s} $line]
            continue
        }
        if {[regexp -nocase "^\\.include\\s+\"?\\S*/$top\"?\\s*\$" $line]} {
            lappend lines ".include $cells" ".include $top_file"
            incr includes
            continue
        }
        if {[regexp -nocase {^x\S*\s+(.*)\s+brolix\s*$} $line -> nodes]} {
            if {[llength $nodes] != $pins} {
                error "[file tail $path]: instance of brolix with [llength $nodes] nodes, expected $pins"
            }
            incr instances
        }
        lappend lines $line
    }

    if {!$models} {
        error "[file tail $path]: no model lines, the schematic lost its MODELS block"
    }
    if {$includes != 1} {
        error "[file tail $path]: $includes includes of $top, expected one from the symbol"
    }
    if {$instances != 1} {
        error "[file tail $path]: $instances instances of brolix, expected one"
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

proc xschem_tb::simulate {folder deck} {
    variable ngspice_errors
    set deck_path [file join $folder deck.sp]
    set log [file join $folder ngspice.log]
    write_text $deck_path $deck

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp < /dev/null >& $log} message]
    cd $here

    set found [log_errors $log $ngspice_errors]
    if {$status || [llength $found]} {
        set reason [expr {[llength $found] ? [join [lrange $found 0 2] "; "] : $message}]
        error "ngspice failed: $reason; see $log"
    }
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# sourced by the tests for its procedures alone
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

measure::main {
    set header [xschem_tb::setting SIGNOFF_HEADER]
    set cells  [xschem_tb::setting SIGNOFF_NETLIST]
    set folder [file normalize [measure::run_file .]]
    foreach path [list $header $cells] {
        if {![file isfile $path]} {
            error "$path: file not found"
        }
    }

    set top_file [file join $folder brolix_top.spice]
    xschem_tb::write_text $top_file [xschem_tb::top_cell]
    set netlist [xschem_tb::netlist $folder]
    xschem_tb::simulate $folder [xschem_tb::deck $netlist $header $cells $top_file]

    set data  [measure::read_wrdata [measure::run_file ac.txt]]
    set table [lindex [measure::fourier_tables [measure::run_file fourier.txt] 1] 0]
    lassign $measure::band low high
    set tone  [measure::two_tone $table [lindex $measure::tone_levels 1]]
    measure::report [list \
        gain_db  [measure::gain_db $data $low $high] \
        iip3_dbm [dict get $tone iip3]]
}
