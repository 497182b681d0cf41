# ------------------------------------------------------------------------------
# stability_post.tcl  Rollett K and Delta from the stability bench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set data     [measure::read_wrdata [measure::run_file sp.txt]]
    set data_low [measure::read_wrdata [measure::run_file sp_low.txt]]
    lassign $measure::span low high
    set figures [measure::stability $data $low $high]
    measure::report [list \
        k_min      [dict get $figures k_min] \
        delta_max  [dict get $figures delta_max] \
        mu_min     [measure::mu_min $data {*}$measure::mu_span] \
        mu_low_min [measure::mu_min $data_low {*}$measure::mu_span]]
}
