# phase drift between the temperature ends and the retimer's capture margin

set drift_codes {0 7 8 15 16 23 24 31}

# one block deck at a temperature, the corner's own when temperature is empty
proc drift_start {deck name temperature {files {}}} {
    global root header netlist work
    set folder [file join $work $name]
    file mkdir $folder
    set text [ngspice::read_file $header]
    if {$temperature ne ""
            && [regsub -all -line {^\.temp\s+\S+\s*$} $text ".temp $temperature" text] != 1} {
        error "the header holds no single .temp line"
    }
    set header_path [file join $folder header.in]
    ngspice::write_file $header_path $text
    ngspice::prepare $folder $header_path $netlist
    set deck_path [file join $root benches $deck.sp]
    ngspice::add_kit_cells $folder [list $deck_path]
    dict for {file content} $files {
        ngspice::write_file [file join $folder $file] $content
    }
    list $name $folder [clock milliseconds] [ngspice::start $folder $deck_path]
}

# runs of {deck name temperature files}, two at a time; returns name to figures
proc drift_runs {jobs} {
    set results [dict create]
    set running {}
    foreach job $jobs {
        if {[llength $running] == 2} {
            set oldest [lindex $running 0]
            set running [lrange $running 1 end]
            lassign [bench_finish $oldest] - log
            dict set results [lindex $oldest 0] [ngspice::figures $log]
        }
        lappend running [drift_start {*}$job]
    }
    foreach each $running {
        lassign [bench_finish $each] - log
        dict set results [lindex $each 0] [ngspice::figures $log]
    }
    return $results
}

proc drift_value {results run name} {
    set figures [dict get $results $run]
    if {![dict exists $figures $name]} {
        error "the $run run printed no $name"
    }
    dict get $figures $name
}

proc drift_json {ends} {
    set parts {}
    dict for {end values} $ends {
        set fields {}
        dict for {key value} $values {
            if {$key eq "offsets"} {
                set leads {}
                dict for {code lead} $value {
                    lappend leads [format {"%d": %.9e} $code $lead]
                }
                lappend fields "\"offsets\": {[join $leads {, }]}"
            } else {
                lappend fields [format {"%s": %.9e} $key $value]
            }
        }
        lappend parts "\"$end\": {[join $fields {, }]}"
    }
    return "{\"ends\": {[join $parts {, }]}}\n"
}

# The pump's measured control window at both temperature ends, beside the
# plan's window. The spare is the least margin by which the measured windows
# reach past the plan's. Returns the window that both ends share, which the
# time model judges the ramp against, or the empty list where an end has no
# window.
proc drift_window {} {
    global cold_temperature hot_temperature
    lassign [window_levels] plan_low - plan_high
    report window_plan_low_v $plan_low
    report window_plan_high_v $plan_high
    set windows {}
    set missing {}
    foreach end {cold hot} temperature [list $cold_temperature $hot_temperature] {
        set window [pump_window $temperature _$end]
        if {$window eq ""} {
            lappend missing $end
        }
        lappend windows $window
    }
    if {[llength $missing] > 0} {
        puts "no window_spare_mv and no shared window: the pump has no control window at the [join $missing { and }] end"
        return {}
    }
    report window_spare_mv [expr {[window_spare $plan_low $plan_high $windows] * 1e3}]
    window_shared $windows
}

proc window_edges {window} {
    if {[llength $window] != 2} {
        error "a window is a low and a high edge, not '$window'"
    }
    lassign $window low high
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "not a window: '$window'"
    }
    list $low $high
}

# the part of every measured window that they all share
proc window_shared {windows} {
    if {[llength $windows] == 0} {
        error "no measured window"
    }
    set lows {}
    set highs {}
    foreach window $windows {
        lassign [window_edges $window] low high
        lappend lows $low
        lappend highs $high
    }
    set low [tcl::mathfunc::max {*}$lows]
    set high [tcl::mathfunc::min {*}$highs]
    if {$low >= $high} {
        error "the measured windows share no voltage: $windows"
    }
    list $low $high
}

# least margin (V) of measured windows, each a low and high edge, past the
# plan's edges; negative where a measured window is narrower
proc window_spare {plan_low plan_high windows} {
    if {[llength $windows] == 0} {
        error "no measured window"
    }
    set spare {}
    foreach window $windows {
        lassign [window_edges $window] low high
        lappend spare [expr {$plan_low - $low}] [expr {$high - $plan_high}]
    }
    tcl::mathfunc::min {*}$spare
}

# the buffer, retimer and reference buffer decks at the corner and at both
# ends, for drift_figures
proc drift_decks {band vlock kvco} {
    global cold_temperature hot_temperature
    set started [clock milliseconds]

    # block decks at the corner and both ends
    set point [format ".param band0=%d band1=%d band2=%d band3=%d vstart=%.6f kvco=%.6e\n" \
        [expr {$band & 1}] [expr {($band >> 1) & 1}] [expr {($band >> 2) & 1}] \
        [expr {($band >> 3) & 1}] $vlock $kvco]
    # an end at the corner's own temperature takes the corner's runs
    set corner [setting SIGNOFF_TEMP]
    set runs [dict create corner {}]
    foreach end {cold hot} temperature [list $cold_temperature $hot_temperature] {
        if {$temperature != $corner} {
            dict set runs $end $temperature
        }
    }
    set jobs {}
    dict for {label temperature} $runs {
        lappend jobs [list buffer buffer_$label $temperature [dict create clock_point.spice $point]]
        lappend jobs [list retimer retimer_$label $temperature]
    }
    dict for {label temperature} $runs {
        lappend jobs [list refbuf refbuf_$label $temperature]
    }
    set results [drift_runs $jobs]
    foreach end {cold hot} {
        if {![dict exists $runs $end]} {
            foreach deck {buffer retimer refbuf} {
                dict set results ${deck}_$end [dict get $results ${deck}_corner]
            }
        }
    }
    report drift_run_s [expr {([clock milliseconds] - $started) / 1000.0}]
    dict create results $results runs $runs
}

# pumps maps an end to a settled run or the pump bench's offsets, with the
# drift codes
proc drift_figures {decks pumps} {
    global work drift_codes
    set results [dict get $decks results]
    set runs [dict get $decks runs]

    # corner figures of the block benches
    foreach {run name reported} {
        refbuf_corner refbuf_delay_ps refbuf_delay_ps
        refbuf_corner refbuf_rise_ps refbuf_rise_ps
        refbuf_corner refbuf_power_uw refbuf_power_uw
        buffer_corner buffer_delay_ps buffer_delay_ps
        buffer_corner buffer_rise_ps buffer_rise_ps
        buffer_corner buffer_fall_ps buffer_fall_ps
        buffer_corner buffer_power_mw buffer_power_mw
        buffer_corner clock_frequency_ghz clock_frequency_ghz
        buffer_corner clock_skew_ps clock_skew_ps
        buffer_corner fdiv_spacing_ps fdiv_spacing_ps
        buffer_corner retimer_delay_ps retimer_clk_to_q_ps
        buffer_corner retimer_power_uw retimer_power_uw
        buffer_corner divider_rise_ps divider_delay_ps
        buffer_corner divider_fall_ps divider_fall_delay_ps
        buffer_corner divider_power_uw divider_power_uw
    } {
        report $reported [drift_value $results $run $name]
    }
    set setup {}
    set hold {}
    foreach edge {rise fall} {
        lappend setup [drift_value $results retimer_corner retimer_setup_${edge}_ps]
        lappend hold [drift_value $results retimer_corner retimer_hold_${edge}_ps]
    }
    report retimer_setup_ps [tcl::mathfunc::max {*}$setup]
    report retimer_hold_ps [tcl::mathfunc::max {*}$hold]

    # capture of the divider output at the first retimer flop
    set margins {}
    foreach label {corner cold hot} {
        set window {}
        foreach name {setup_rise hold_rise setup_fall hold_fall} {
            lappend window [expr {[drift_value $results retimer_$label retimer_${name}_ps] * 1e-12}]
        }
        set margin [measure::capture_margin \
            [expr {[drift_value $results buffer_$label clock_period_ps] * 1e-12}] \
            [expr {[drift_value $results buffer_$label divider_rise_ps] * 1e-12}] \
            [expr {[drift_value $results buffer_$label divider_fall_ps] * 1e-12}] {*}$window]
        report capture_margin_${label}_ps [expr {$margin * 1e12}]
        dict set margins $label $margin
    }
    report capture_margin_ps [expr {[tcl::mathfunc::min {*}[dict values $margins]] * 1e12}]
    set clock_runs {}
    foreach label [dict keys $runs] {
        lappend clock_runs buffer_$label retimer_$label
    }
    puts "capture margin: schematic, runs [join $clock_runs {, }]"

    # path delays and pump offsets at both ends, into the model
    set ends [dict create]
    set model_runs {}
    foreach end {cold hot} {
        foreach {key deck name} {
            refbuf refbuf refbuf_delay
            buffer buffer buffer_delay
            skew buffer clock_skew
            retimer buffer retimer_delay
        } {
            set value [drift_value $results ${deck}_$end ${name}_ps]
            report ${name}_${end}_ps $value
            dict set ends $end $key [expr {$value * 1e-12}]
        }
        foreach name {divider_rise divider_fall} {
            report ${name}_${end}_ps [drift_value $results buffer_$end ${name}_ps]
        }
        dict set ends $end capture_margin [dict get $margins $end]

        if {![dict exists $pumps $end]} {
            error "no pump run at the $end end"
        }
        set pump [dict get $pumps $end]
        set run [expr {[dict exists $runs $end] ? $end : "corner"}]
        lappend model_runs refbuf_$run buffer_$run {*}[lmap folder [dict get $pump folders] {file tail $folder}]
        set offsets [dict create]
        foreach code $drift_codes {
            dict set offsets $code [dict get $pump offsets $code]
        }
        dict set ends $end offsets $offsets
    }
    set inputs [file join $work drift_inputs.json]
    ngspice::write_file $inputs [drift_json $ends]
    puts "phase drift: model (model/drift.py) with schematic delays, runs [join $model_runs {, }]"
    set output [exec python3 -m model.drift $inputs 2>@ stderr]
    foreach line [split $output \n] {
        puts $line
    }
}
