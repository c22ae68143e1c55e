# time model from this run's tuning curves, pump gain and filter

# Each end takes its smallest slope over the codes, the worse for the ramp,
# because the loop then tracks the drifting ring with the largest error. The
# window is the pump's measured control window, low and high edge.
proc timeline_figures {curves r2 c1 c2 window} {
    global vdd work end_slopes
    if {![file exists $curves]} {
        error "no tuning curves $curves for the time model"
    }
    if {![info exists end_slopes]} {
        error "no pump slopes at the temperature ends for the time model"
    }
    set command [list python3 -m model.timeline --curves $curves \
        --icp-cold [dict get $end_slopes cold min] \
        --icp-hot [dict get $end_slopes hot min] \
        --r2 $r2 --c1 $c1 --c2 $c2 --vdd $vdd --window {*}$window --run "blocks run in $work"]
    if {[catch {exec {*}$command 2>@ stderr} output]} {
        error "the time model failed: $output"
    }
    puts $output
    set figures [ngspice::figures $output]
    foreach name {ramp_headroom_mv ramp_unlocks} {
        if {![dict exists $figures $name]} {
            error "the time model printed no $name"
        }
    }
}
