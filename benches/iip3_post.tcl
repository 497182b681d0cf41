# ------------------------------------------------------------------------------
# iip3_post.tcl  Two-tone intercept, IM3 slope and T1 current over need
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] needed_current.tcl]

# Tables in run order: -31 dBm, then -25 dBm per tone
measure::main {
    set tables [measure::fourier_tables [measure::run_file fourier.txt] 2]
    set sweep  [measure::iip3_sweep {*}$tables]
    set figures [list \
        iip3_dbm    [dict get $sweep iip3] \
        iip3_31_dbm [dict get $sweep iip3_small] \
        im3_slope   [dict get $sweep slope]]

    # only at a corner whose need was measured, at its own supply and temperature
    set need [measure::needed_t1 $needed_current]
    if {$need ne ""} {
        set current [measure::read_figure [measure::run_file t1_current.txt] t1_ic_ua]
        lappend figures t1_need_ratio [expr {$current / $need}]
    }
    measure::report $figures
}
