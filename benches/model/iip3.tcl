# ------------------------------------------------------------------------------
# iip3.tcl  Two-tone intercept of one Fourier file
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] measure.tcl]

# Tables in run order: -31 dBm, then -25 dBm per tone
measure::main {
    if {[llength $argv] != 1} {
        error "usage: iip3.tcl FOURIER_FILE"
    }
    set tables [measure::fourier_tables [lindex $argv 0] 2]
    set sweep  [measure::iip3_sweep {*}$tables]
    measure::report [list \
        iip3_dbm    [dict get $sweep iip3] \
        iip3_31_dbm [dict get $sweep iip3_small] \
        im3_slope   [dict get $sweep slope]]
}
