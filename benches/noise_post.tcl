# ------------------------------------------------------------------------------
# noise_post.tcl  Noise figure from the noise bench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set data     [measure::read_wrdata [measure::run_file noise.txt]]
    set data_low [measure::read_wrdata [measure::run_file noise_low.txt]]
    lassign $measure::band low high
    measure::report [list \
        nf_db     [measure::nf_db $data $low $high] \
        nf_low_db [measure::nf_db $data_low $low $high]]
}
