# ------------------------------------------------------------------------------
# wake_up_post.tcl  T1 current after wake-up over the need
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] needed_current.tcl]

# A core that never starts can still settle at a steady but wrong current, so
# the current reached 10 us after en is held to the corner's need as well.
measure::main {
    set need [measure::needed_t1 $needed_current]
    if {$need eq ""} {
        error "the run's corner has no needed T1 current at its supply and temperature"
    }
    set current [measure::read_figure [measure::run_file t1_current.txt] t1_ic_ua]
    measure::report [list wake_need_ratio [expr {$current / $need}]]
}
