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

# the linear model and the spur at both temperature ends, each with its own
# band's gain, the slopes at the corner's extreme codes from the short bench
# fed by the bias cell at that end's lock voltage, and the filter there;
# offsets are the pump bench's, reused at an end that is the corner's own
# temperature
proc model_ends {ends offsets} {
    global filter_ends cold_temperature hot_temperature pump_slope end_slopes work
    if {![info exists filter_ends]} {
        error "the filter has not been measured at the temperature ends"
    }
    set codes [lsort -unique [list [dict get $pump_slope min_code] [dict get $pump_slope max_code]]]
    set shorts [dict create]
    set end_slopes [dict create]
    foreach end {cold hot} temperature [list $cold_temperature $hot_temperature] {
        lassign [dict get $ends $end] band vlock kvco
        lassign [dict get $filter_ends $end] r2 c1 c2

        # an end at the corner's own temperature reuses the pump bench
        if {[corner_temperature] == $temperature} {
            set slopes $pump_slope
            pump_spur $kvco $r2 $c1 $c2 {} spur_${end}_dbc
            set pump_offsets [dict create]
            foreach offset $offsets code [lsearch -all $offsets *] {
                dict set pump_offsets $code $offset
            }
            dict set shorts $end [dict create offsets $pump_offsets folder [file join $work pump]]
        } else {
            set short [pump_spur_at $temperature $vlock $codes $kvco $r2 $c1 $c2 spur_${end}_dbc]
            lassign [measure::extremes [dict get $short slopes]] low_code low high_code high
            set slopes [dict create slopes [dict get $short slopes] min $low max $high \
                min_code $low_code max_code $high_code]
            dict set shorts $end $short
        }
        # icp_END_ua is the slope that the time model takes
        report icp_${end}_ua [expr {[dict get $slopes min] * 1e6}]
        report icp_${end}_max_ua [expr {[dict get $slopes max] * 1e6}]
        dict set end_slopes $end $slopes
        model_at_extremes $slopes $kvco $r2 $c1 $c2 $end
    }
    return $shorts
}
