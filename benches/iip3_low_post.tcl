# ------------------------------------------------------------------------------
# iip3_low_post.tcl  Low-gain IIP3 from one two-tone level
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set table [lindex [measure::fourier_tables [measure::run_file fourier.txt] 1] 0]
    set pin   [lindex $measure::tone_levels 1]
    set tone  [measure::two_tone $table $pin]
    measure::report [list \
        iip3_low_dbm [dict get $tone iip3] \
        im3_low_dbm  [dict get $tone im3]]
}
