# ------------------------------------------------------------------------------
# iip3_off_post.tcl  Intercept gain of the chosen trim over bipolar off
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Tables in run order: chosen -31, chosen -25, off -31, off -25 (dBm per tone)
measure::main {
    set tables [measure::fourier_tables [measure::run_file fourier.txt] 4]
    set chosen [measure::iip3_sweep {*}[lrange $tables 0 1]]
    set off    [measure::iip3_sweep {*}[lrange $tables 2 3]]
    measure::report [list \
        benefit_db      [expr {[dict get $chosen iip3] - [dict get $off iip3]}] \
        iip3_chosen_dbm [dict get $chosen iip3] \
        iip3_off_dbm    [dict get $off iip3] \
        slope_off       [dict get $off slope] \
        slope_chosen    [dict get $chosen slope]]
}
