# ------------------------------------------------------------------------------
# iip3_post.tcl  Two-tone intercept and T1 current over need
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] needed_current.tcl]

# One table, -25 dBm per tone
measure::main {
    set table [lindex [measure::fourier_tables [measure::run_file fourier.txt] 1] 0]
    set tone  [measure::two_tone $table [lindex $measure::tone_levels 1]]
    set figures [list iip3_dbm [dict get $tone iip3]]

    # only at a corner whose need was measured, at its own supply and temperature
    set need [measure::needed_t1 $needed_current]
    if {$need ne ""} {
        set current [measure::read_figure [measure::run_file t1_current.txt] t1_ic_ua]
        lappend figures t1_need_ratio [expr {$current / $need}]
    }
    measure::report $figures
}
