# ------------------------------------------------------------------------------
# ac_post.tcl  Gain and input match from the ac bench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set data [measure::read_wrdata [measure::run_file ac.txt]]
    lassign $measure::band low high
    measure::report [list \
        gain_db [measure::gain_db $data $low $high] \
        s11_db  [measure::s11_db $data $low $high]]
}
