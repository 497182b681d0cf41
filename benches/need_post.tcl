# ------------------------------------------------------------------------------
# need_post.tcl  Two-tone intercept at -25 dBm per tone
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set tables [measure::fourier_tables [measure::run_file fourier.txt] 1]
    set tone   [measure::two_tone [lindex $tables 0] [lindex $measure::tone_levels 1]]
    measure::report [list iip3_dbm [dict get $tone iip3]]
}
