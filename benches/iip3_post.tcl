# ------------------------------------------------------------------------------
# iip3_post.tcl  Two-tone intercept and IM3 slope
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Tables in run order: -31 dBm, then -25 dBm per tone
measure::main {
    set tables [measure::fourier_tables [measure::run_file fourier.txt] 2]
    set sweep  [measure::iip3_sweep {*}$tables]
    measure::report [list \
        iip3_dbm    [dict get $sweep iip3] \
        iip3_31_dbm [dict get $sweep iip3_small] \
        im3_slope   [dict get $sweep slope]]
}
