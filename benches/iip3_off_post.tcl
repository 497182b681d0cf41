# ------------------------------------------------------------------------------
# iip3_off_post.tcl  Intercept gain of the chosen trim over bipolar off
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Tables in run order: chosen -25 dBm, off -31 dBm, off -25 dBm per tone
measure::main {
    set tables [measure::fourier_tables [measure::run_file fourier.txt] 3]
    set chosen [measure::two_tone [lindex $tables 0] [lindex $measure::tone_levels 1]]
    set off    [measure::iip3_sweep {*}[lrange $tables 1 2]]
    measure::report [list \
        benefit_db      [expr {[dict get $chosen iip3] - [dict get $off iip3]}] \
        iip3_chosen_dbm [dict get $chosen iip3] \
        iip3_off_dbm    [dict get $off iip3] \
        slope_off       [dict get $off slope]]
}
