# ------------------------------------------------------------------------------
# test_xschem_tb.tcl  Symbol pins and deck of the xschem bench
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set tests_dir [file dirname [file normalize [info script]]]
set root      [file dirname $tests_dir]
source [file join $root benches xschem_tb.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] xschem_tests_[pid]]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc write_case {name text} {
    set path [file join $::scratch $name]
    xschem_tb::write_text $path $text
    return $path
}

proc ports_of_top {} {
    set text [measure::read_text [file join $::root circuit brolix.spice]]
    regexp -line -nocase {^\.subckt\s+brolix\s+(.*)$} $text -> ports
    string trim $ports
}

# the testbench's nets carry the port names, with vss on ground
proc instance_nets {netlist} {
    foreach line [split [measure::read_text $netlist] \n] {
        if {[regexp -nocase {^x\S*\s+(.*)\s+brolix\s*$} $line -> nodes]} {
            return [string map {GND vss} $nodes]
        }
    }
    return ""
}

set corner_netlist {** sch_path: brolix_tb.sch
xdut rf_in rf_out trim2 trim1 trim0 en gain_low vdd GND brolix
Cmix rf_out GND 200f m=1
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerHBT.lib hbt_typ
.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param pin = -25
.include /project/circuit/brolix.spice
.end
}

# ------------------------------------------------------------------------------
# Netlist through the symbol
# ------------------------------------------------------------------------------

set netlisted [file join $scratch netlist]
file mkdir $netlisted
set netlist_error [catch {xschem_tb::netlist $netlisted} netlist]

test xschem-1.1 {xschem netlists the testbench} -body {
    list $netlist_error [file isfile $netlist]
} -result {0 1}

test xschem-1.2 {each port of brolix gets the testbench net of its name} -body {
    expr {[instance_nets $netlist] eq [ports_of_top] ? "ok" : "[instance_nets $netlist] against [ports_of_top]"}
} -result ok

test xschem-1.3 {the symbol includes the top cell once} -body {
    llength [regexp -all -inline -line -nocase {^\.include\s+\S+/circuit/brolix\.spice$} [measure::read_text $netlist]]
} -result 1

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

test xschem-2.1 {corner lines become the header, the include becomes the cells} -body {
    set deck [xschem_tb::deck [write_case corner.spice $corner_netlist] /run/header.spice /run/cells.spice /run/top.spice]
    list [regexp -all -line {^\.(lib|temp|option|param vdd)} $deck] \
        [regexp -all -line {^\.include /run/header\.spice$} $deck] \
        [regexp -line {^\.include /run/cells\.spice\n\.include /run/top\.spice$} $deck] \
        [regexp -line {^\.param pin = -25$} $deck]
} -result {0 1 1 1}

test xschem-2.2 {a netlist without model lines fails} -body {
    regsub -all -line {^\.lib .*\n} $corner_netlist {} text
    xschem_tb::deck [write_case no_models.spice $text] h c t
} -returnCodes error -match glob -result {*no model lines*}

test xschem-2.3 {an instance with a pin short fails} -body {
    regsub { GND brolix} $corner_netlist { brolix} text
    xschem_tb::deck [write_case short.spice $text] h c t
} -returnCodes error -match glob -result {*8 nodes, expected 9*}

test xschem-2.4 {a netlist without the symbol's include fails} -body {
    regsub -line {^\.include .*\n} $corner_netlist {} text
    xschem_tb::deck [write_case no_include.spice $text] h c t
} -returnCodes error -match glob -result {*0 includes of circuit/brolix.spice*}

test xschem-2.5 {the top cell comes without its includes} -body {
    set cell [xschem_tb::top_cell]
    list [regexp -nocase {\.include} $cell] [regexp -line {^\.subckt brolix } $cell] [regexp -line {^\.ends} $cell]
} -result {0 1 1}

file delete -force $scratch
cleanupTests
