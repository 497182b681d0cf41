# ------------------------------------------------------------------------------
# stability_package_post.tcl  Worst mu over the package grid
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# mu at each sweep point, from single-point bands of measure::mu_min
proc worst_frequency {data} {
    lassign $measure::mu_span low high
    set worst_mu        Inf
    set worst_frequency 0.0
    foreach frequency [measure::frequencies $data] {
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        set mu [measure::mu_min $data $frequency $frequency]
        if {$mu < $worst_mu} {
            set worst_mu        $mu
            set worst_frequency $frequency
        }
    }
    return $worst_frequency
}

# worst point of the grid in one gain mode
proc worst_point {mode} {
    lassign $measure::mu_span low high

    # grid of the deck's control loop, bonds in nH
    set supplies {0.5 1 2}
    set grounds  {0 0.15 0.3}
    set worst_mu  Inf
    set worst_key {}
    puts "$mode gain"
    puts "supply nH  ground nH  mu_min   at GHz"
    foreach supply $supplies {
        foreach ground $grounds {
            set data [measure::read_wrdata [measure::run_file sp_${mode}_${supply}_${ground}.txt]]
            set mu [measure::mu_min $data $low $high]
            set frequency [worst_frequency $data]
            puts [format "%-9s  %-9s  %.4f  %6.2f" $supply $ground $mu [expr {$frequency / 1e9}]]
            if {$mu < $worst_mu} {
                set worst_mu        $mu
                set worst_key       "$supply $ground"
                set worst_frequency $frequency
            }
        }
    }
    lassign $worst_key supply ground
    puts [format "worst point: supply bond %s nH, ground bond %s nH, mu %.4f at %.2f GHz" \
              $supply $ground $worst_mu [expr {$worst_frequency / 1e9}]]
    return $worst_mu
}

measure::main {
    set high [worst_point high]
    set low  [worst_point low]
    measure::report [list mu_min $high mu_low_min $low]
}
