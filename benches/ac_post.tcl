# ------------------------------------------------------------------------------
# ac_post.tcl  Gain and input match from the ac bench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set data     [measure::read_wrdata [measure::run_file ac.txt]]
    set data_low [measure::read_wrdata [measure::run_file ac_low.txt]]
    lassign $measure::band low high
    lassign [measure::gain_step_db $data $data_low $low $high] step_min step_max
    measure::report [list \
        gain_db          [measure::gain_db $data $low $high] \
        s11_db           [measure::s11_db $data $low $high] \
        gain_low_db      [measure::gain_db $data_low $low $high] \
        s11_low_db       [measure::s11_db $data_low $low $high] \
        gain_step_min_db $step_min \
        gain_step_max_db $step_max]
}
