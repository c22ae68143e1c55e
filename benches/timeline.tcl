# time model from this run's tuning curves, pump gain and filter

# keep the gain of each short pump run by temperature, so the time model
# takes the gains that the temperature ends already measured instead of
# running the pump bench again; an end at the corner's own temperature has
# no short run and takes the pump bench's gain
set short_gains [dict create]

proc remember_short_gain {command code result operation} {
    global short_gains
    set temperature [lindex $command 2]
    if {$code == 0 && $temperature ne "" && [dict exists $result gain]} {
        dict set short_gains [expr {double($temperature)}] [dict get $result gain]
    }
}

trace add execution pump_short leave remember_short_gain

proc short_gain {temperature corner_gain} {
    global short_gains
    set key [expr {double($temperature)}]
    if {[dict exists $short_gains $key]} {
        return [dict get $short_gains $key]
    }
    if {[corner_temperature] == $temperature} {
        return $corner_gain
    }
    error "no short pump run at $temperature C gave the time model its gain"
}

proc timeline_figures {curves corner_gain r2 c1 c2} {
    global vdd work cold_temperature hot_temperature
    if {![file exists $curves]} {
        error "no tuning curves $curves for the time model"
    }
    set command [list python3 -m model.timeline --curves $curves \
        --icp-cold [short_gain $cold_temperature $corner_gain] \
        --icp-hot [short_gain $hot_temperature $corner_gain] \
        --r2 $r2 --c1 $c1 --c2 $c2 --vdd $vdd --run "blocks run in $work"]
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
