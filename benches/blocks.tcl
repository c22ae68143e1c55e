# divider from every start state

proc divider_check {} {
    global vdd divide_ratio
    lassign [bench divider] folder log
    set figures [ngspice::figures $log]
    if {![dict exists $figures divider_fmax_ghz]} {
        error "the divider bench printed no divider_fmax_ghz"
    }
    report divider_fmax_ghz [dict get $figures divider_fmax_ghz]

    # one ck step from each forced state, q0 the highest bit
    set lines [lrange [split [string trim [ngspice::read_file [file join $folder divider_states.txt]]] \n] 1 end]
    if {[llength $lines] != 32} {
        error "the divider bench listed [llength $lines] states, not 32"
    }
    set next [dict create]
    foreach line $lines {
        if {[llength $line] != 11 || ![string is integer -strict [lindex $line 0]]} {
            error "unreadable line in divider_states.txt: $line"
        }
        set state [format %05b [lindex $line 0]]
        set forced [join [measure::logic_levels [lrange $line 1 5] $vdd] ""]
        if {$forced ne $state} {
            error "the divider bench forced $forced in the slot of $state"
        }
        dict set next $state [join [measure::logic_levels [lrange $line 6 10] $vdd] ""]
    }

    # every state must join the count within one output period
    set cycle [expr {$divide_ratio / 2}]
    set steps [measure::settling_steps $next 00000 $cycle]
    set bad 0
    set longest 0
    dict for {state count} $steps {
        if {$count < 0 || $count > $cycle} {
            incr bad
        } else {
            set longest [expr {max($longest, $count)}]
        }
    }
    report divider_states [dict size $steps]
    report divider_wrong_states $bad
    report divider_settle_steps $longest
}

# filter values at the corner, loaded by the ring

proc filter_admittance {folder {end {}}} {
    set suffix [expr {$end eq "" ? "" : "_$end"}]
    lassign [measure::read_columns [file join $folder filter_low$suffix.dat]] - real_low imaginary_low omega_low
    lassign [measure::read_columns [file join $folder filter_high$suffix.dat]] - real_high imaginary_high omega_high
    set total [expr {[lindex $imaginary_low 0] / [lindex $omega_low 0]}]
    set c1 [expr {[lindex $imaginary_high 0] / [lindex $omega_high 0]}]
    set r2 [expr {1.0 / [lindex $real_high 0]}]
    list $r2 $c1 [expr {$total - $c1}]
}

proc filter_values {} {
    global vdd filter_ends
    lassign [bench filter] folder log
    lassign [filter_admittance $folder] r2 c1 c2
    report filter_r2_kohm [expr {$r2 / 1e3}]
    report filter_c1_pf [expr {$c1 * 1e12}]
    report filter_c2_pf [expr {$c2 * 1e12}]
    report filter_ratio [expr {$c2 / $c1}]

    set filter_ends [dict create]
    foreach end {cold hot} {
        set values [filter_admittance $folder $end]
        lassign $values end_r2 end_c1 end_c2
        report filter_r2_${end}_kohm [expr {$end_r2 / 1e3}]
        report filter_c2_${end}_pf [expr {$end_c2 * 1e12}]
        dict set filter_ends $end $values
    }

    lassign [measure::read_columns [file join $folder filter_preset.dat]] time vctrl zero
    set settled [measure::settle_time $time $zero [lindex $zero end] 0.005]
    report preset_settle_us [expr {($settled - 100e-9) * 1e6}]
    report preset_v [lindex $zero end]
    return [list $r2 $c1 $c2]
}

proc model_figures {gain kvco r2 c1 c2 {label {}} {bandwidth {}}} {
    set options [list --icp $gain --kvco $kvco --r2 $r2 --c1 $c1 --c2 $c2]
    if {$label ne ""} {
        lappend options --label $label
    }
    if {$bandwidth ne ""} {
        lappend options --bandwidth $bandwidth
    }
    set output [exec python3 -m model.loop {*}$options 2>@ stderr]
    foreach line [split $output \n] {
        puts $line
    }
    ngspice::figures $output
}

# slope that the pump bench measured about one code's own offset
proc pump_slope_at {code} {
    global pump_slope
    if {![info exists pump_slope] || ![dict exists $pump_slope slopes $code]} {
        error "the pump bench measured no slope at code $code"
    }
    dict get $pump_slope slopes $code
}

# The loop can sit at any code, so the model is judged at the smallest and
# at the largest slope over the codes; each figure is printed once a slope.
proc model_at_extremes {slopes kvco r2 c1 c2 {label {}}} {
    set infix [expr {$label eq "" ? "" : "_$label"}]
    set bandwidths {}
    foreach extreme {min max} words {smallest largest} {
        set gain [dict get $slopes $extreme]
        puts [format "loop model%s at the %s slope, code %d (%.2f uA):" \
            [expr {$label eq "" ? "" : " at the $label end"}] $words [dict get $slopes ${extreme}_code] [expr {$gain * 1e6}]]
        set figures [model_figures $gain $kvco $r2 $c1 $c2 $label]
        lappend bandwidths [dict get $figures bandwidth${infix}_mhz]
    }
    return $bandwidths
}

proc model_slopes {kvco r2 c1 c2} {
    global pump_slope
    lassign [model_at_extremes $pump_slope $kvco $r2 $c1 $c2] low high
    report bandwidth_spread_pct [expr {200.0 * ($high - $low) / ($high + $low)}]

    # R2 for 1.50 MHz at the mean of the two extreme slopes
    set mean [expr {0.5 * ([dict get $pump_slope min] + [dict get $pump_slope max])}]
    puts [format "loop model at the mean of the extreme slopes (%.2f uA), for the R2 of 1.50 MHz:" [expr {$mean * 1e6}]]
    model_figures $mean $kvco $r2 $c1 $c2 slope_mean 1.5e6
}

# Settled pump runs, vctrl at the lock voltage there and the trim held at
# trim: at the corner's temperature the slope codes with the static current,
# and at each end at another temperature the 32 codes with the slope codes,
# in two parts side by side to halve their wall time. Returns a label to a
# list of part handles.
proc settled_start {vlock ends trim} {
    global cold_temperature hot_temperature pump_slope_codes
    set corner [corner_temperature]
    set walk [pump_walk]
    set handles [dict create corner [list [pump_settled_start pump_settled $pump_slope_codes {} \
        $vlock $trim $pump_slope_codes 1]]]
    foreach end {cold hot} temperature [list $cold_temperature $hot_temperature] {
        if {$temperature == $corner} {
            continue
        }
        set hold [lindex [dict get $ends $end] 1]
        set prefix pump_settled_[string map {- m . p} $temperature]
        foreach part {1 2} codes [list [lrange $walk 0 15] [lrange $walk 16 31]] {
            set slope_codes [lmap code $pump_slope_codes {
                if {$code ni $codes} continue
                set code
            }]
            dict lappend handles $end [pump_settled_start ${prefix}_$part $codes $temperature $hold $trim \
                $slope_codes]
        }
    }
    return $handles
}

# Results of the settled runs, each joined from its parts. A part started at
# a trim other than the one that the pump deck picked is run again at the
# deck's trim.
proc settled_finish {handles} {
    set parts [dict create]
    set again [dict create]
    dict for {label list} $handles {
        foreach handle $list {
            set part [pump_settled_finish $handle]
            if {[dict get $part trim] == [pump_trim]} {
                dict lappend parts $label $part
                continue
            }
            puts "settled run [dict get $part name] at trim [dict get $part trim], run again at [pump_trim]"
            dict lappend again $label [pump_settled_start [dict get $part name] [dict get $part codes] \
                [dict get $part temperature] [dict get $part hold] [pump_trim] \
                [dict get $part slope_codes] [dict get $part static]]
        }
    }
    dict for {label list} $again {
        foreach handle $list {
            dict lappend parts $label [pump_settled_finish $handle]
        }
    }
    set results [dict create]
    dict for {label list} $parts {
        dict set results $label [pump_settled_join $list]
    }
    return $results
}

# the linear model and the spur at both temperature ends, each with its own
# band's gain and the filter there, and the 32 steps at each end with the
# corner's trim held; an end at another temperature than the corner's takes
# its settled run, the other the pump bench and the corner's settled run
proc model_ends {ends offsets settled} {
    global filter_ends pump_slope end_slopes work
    if {![info exists filter_ends]} {
        error "the filter has not been measured at the temperature ends"
    }
    set pumps [dict create]
    set end_offsets [dict create]
    set end_slopes [dict create]
    foreach end {cold hot} {
        lassign [dict get $ends $end] - - kvco
        lassign [dict get $filter_ends $end] r2 c1 c2
        if {[dict exists $settled $end]} {
            set run [dict get $settled $end]
            lassign [measure::extremes [dict get $run slopes]] low_code low high_code high
            set slopes [dict create slopes [dict get $run slopes] min $low max $high \
                min_code $low_code max_code $high_code]
            puts "$end end: settled runs [lmap folder [dict get $run folders] {file tail $folder}] at trim [dict get $run trim], slopes of codes [lsort -integer [dict keys [dict get $run slopes]]]"
            pump_spur $kvco $r2 $c1 $c2 [dict get $run folders] spur_${end}_dbc
        } else {
            set slopes $pump_slope
            set run [dict create offsets [pump_code_dict $offsets] folders [list [file join $work pump]]]
            puts "$end end: the pump bench at the corner's temperature, slopes of codes [lsort -integer [dict keys [dict get $slopes slopes]]] from its settled run"
            pump_spur $kvco $r2 $c1 $c2 {} spur_${end}_dbc
        }
        dict set pumps $end $run
        dict set end_offsets $end [dict get $run offsets]

        # icp_END_ua is the slope that the time model takes
        report icp_${end}_ua [expr {[dict get $slopes min] * 1e6}]
        report icp_${end}_max_ua [expr {[dict get $slopes max] * 1e6}]
        dict set end_slopes $end $slopes
        model_at_extremes $slopes $kvco $r2 $c1 $c2 $end
    }

    lassign [pump_end_steps $end_offsets] worst steps
    dict for {end values} $steps {
        lassign $values dnl span skew
        report dnl_${end}_lsb $dnl
        report fine_span_${end}_ps [expr {$span * 1e12}]
        report skew_${end}_ps [expr {$skew * 1e12}]
    }
    report dnl_temperature_lsb $worst
    return $pumps
}
