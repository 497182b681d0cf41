# ------------------------------------------------------------------------------
# iip3.tcl  Two-tone intercept of one Fourier file
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] measure.tcl]

# One table, -25 dBm per tone, as in the iip3 bench
measure::main {
    if {[llength $argv] != 1} {
        error "usage: iip3.tcl FOURIER_FILE"
    }
    set table [lindex [measure::fourier_tables [lindex $argv 0] 1] 0]
    set tone  [measure::two_tone $table [lindex $measure::tone_levels 1]]
    measure::report [list iip3_dbm [dict get $tone iip3]]
}
