# oscillator: tuning curves, the searched band and the lock point

set window_low 0.5
set window_margin 0.45
set cold_temperature -40
set hot_temperature 125

# The lock points skip the ring's start and count a whole number of its
# alternating periods. Both take one step, 1/130 of the first guess's
# period, since the step lowers the frequency by some 0.1% near 60 steps a
# cycle and a step that differs between the two points moves the chord.
set lock_settle 20e-9
set lock_periods 40
set lock_steps 130

# band 0 at the window's low edge runs at 0.83 to 1.5 GHz at every corner
# and temperature end, which a first window sized from 1.1 GHz covers
set band_zero_guess 1.1e9

proc window_levels {} {
    global vdd window_low window_margin
    list $window_low [expr {$vdd / 2.0}] [expr {$vdd - $window_margin}]
}

proc corner_temperature {} {
    global header
    foreach line [split [ngspice::read_file $header] \n] {
        if {[regexp -nocase {^\s*\.temp\s+([-+0-9.eE]+)} $line -> temperature]} {
            return $temperature
        }
    }
    error "the model header sets no temperature"
}

# the ring deck runs the points of a plan in order, each a list of
# temperature, band and control voltage; steady is empty for the short
# windows, or for a steady plan the settle in seconds, the count of periods
# and the steps a period of the first guess
proc ring_plan {points {first_guess 0} {power_point 0} {steady {}}} {
    if {[llength $points] == 0} {
        error "a ring plan needs a point"
    }
    set settle 0
    set periods 0
    set steps 0
    if {[llength $steady] > 0} {
        lassign $steady settle periods steps
        if {[llength $steady] != 3 || ![string is double -strict $settle]
                || ![string is integer -strict $periods] || ![string is integer -strict $steps]
                || $settle <= 0 || $periods < 2 || $steps < 1} {
            error "unreadable steady window: $steady"
        }
        if {![string is double -strict $first_guess] || $first_guess <= 0} {
            error "a steady plan needs a first guess"
        }
    }
    set temperatures {}
    set bands {}
    set levels {}
    foreach point $points {
        lassign $point temperature band vctrl
        if {![string is double -strict $temperature] || ![string is integer -strict $band]
                || ![string is double -strict $vctrl] || $band < 0 || $band > 15} {
            error "unreadable ring point: $point"
        }
        lappend temperatures $temperature
        lappend bands $band
        lappend levels [format %.6g $vctrl]
    }
    set text ".control\n"
    append text "set plan_temp = ( $temperatures )\n"
    append text "set plan_band = ( $bands )\n"
    append text "set plan_vctrl = ( $levels )\n"
    append text "let plan_first_guess = $first_guess\n"
    append text "let plan_power_point = $power_point\n"
    append text "let plan_settle = [format %.6g $settle]\n"
    append text "let plan_periods = $periods\n"
    append text "let plan_steps = $steps\n"
    append text ".endc\n"
    return $text
}

proc ring_start {name points {first_guess 0} {power_point 0} {steady {}}} {
    global root header netlist work
    set folder [file join $work $name]
    set deck [file join $root benches vco.sp]
    ngspice::prepare $folder $header $netlist
    ngspice::add_kit_cells $folder [list $deck]
    ngspice::write_file [file join $folder vco_plan.spice] [ring_plan $points $first_guess $power_point $steady]
    set table ""
    foreach point $points {
        append table $point \n
    }
    ngspice::write_file [file join $folder vco_points.txt] $table
    list $name $folder [clock milliseconds] [ngspice::start $folder $deck]
}

# periods that each point of a plan spans, none for the short windows
proc plan_periods {text} {
    if {![regexp -line {^let plan_periods = (\S+)$} $text -> periods]
            || ![string is integer -strict $periods] || $periods < 0} {
        error "the ring plan gives no count of periods"
    }
    return $periods
}

# measured points of a finished run: temperature, band, vctrl, frequency
proc ring_points {folder} {
    global vdd
    set periods [plan_periods [ngspice::read_file [file join $folder vco_plan.spice]]]
    set result {}
    set index 0
    foreach line [split [string trim [ngspice::read_file [file join $folder vco_points.txt]]] \n] {
        incr index
        if {[llength $line] != 3} {
            error "unreadable line in vco_points.txt: $line"
        }
        set edges [rising_edges [file join $folder vco_p$index.dat] 1 [expr {$vdd / 2.0}]]
        if {$periods > 0} {
            if {[llength $edges] - 1 < $periods} {
                error "ring point $index spans [expr {max([llength $edges] - 1, 0)}] periods of the $periods planned"
            }
            set edges [lrange $edges 0 $periods]
        }
        lappend result [list {*}$line [measure::frequency $edges]]
    }
    if {[llength $result] == 0} {
        error "the ring bench gave no points"
    }
    return $result
}

# band to a list of {vctrl frequency} at one temperature, in vctrl order
proc curves_at {points temperature} {
    set curves [dict create]
    foreach point $points {
        lassign $point point_temperature band vctrl frequency
        if {$point_temperature == $temperature} {
            dict lappend curves $band [list $vctrl $frequency]
        }
    }
    if {[dict size $curves] == 0} {
        error "no ring points at $temperature C"
    }
    dict for {band list} $curves {
        dict set curves $band [lsort -real -index 0 $list]
    }
    return $curves
}

proc vco_curves {folder} {
    set points [ring_points $folder]
    curves_at $points [lindex $points 0 0]
}

proc curve_axes {points} {
    set abscissas {}
    set ordinates {}
    foreach point $points {
        lappend abscissas [lindex $point 0]
        lappend ordinates [lindex $point 1]
    }
    list $abscissas $ordinates
}

# each band's frequency at the preset voltage and at the window edges
proc band_table {curves} {
    global vdd
    set table [dict create]
    dict for {band points} $curves {
        lassign [curve_axes $points] vctrls frequencies
        dict set table $band [list [measure::interpolate $vctrls $frequencies [expr {$vdd / 2.0}]] \
            [lindex $frequencies 0] [lindex $frequencies end]]
    }
    return $table
}

proc write_curves {path points generator} {
    set text "# $generator\n"
    append text "temp_c,band,vctrl_v,frequency_hz\n"
    foreach point [lsort -command compare_points $points] {
        lassign $point temperature band vctrl frequency
        append text [format "%g,%d,%.4f,%.6e\n" $temperature $band $vctrl $frequency]
    }
    ngspice::write_file $path $text
}

proc compare_points {first second} {
    foreach index {0 1 2} {
        set order [expr {[lindex $first $index] < [lindex $second $index] ? -1
            : [lindex $first $index] > [lindex $second $index] ? 1 : 0}]
        if {$order != 0} {
            return $order
        }
    }
    return 0
}

# two ring points 40 mV either side of a lock estimate, moved inside the
# window as a pair where the estimate lies near an edge
proc lock_plan {temperature band estimate} {
    lassign [window_levels] low preset top
    set middle [expr {min(max($estimate, $low + 0.04), $top - 0.04)}]
    list [list $temperature $band [expr {$middle - 0.04}]] [list $temperature $band [expr {$middle + 0.04}]]
}

proc lock_start {name plan} {
    global target_frequency lock_settle lock_periods lock_steps
    ring_start $name $plan [expr {0.9 * $target_frequency}] 0 [list $lock_settle $lock_periods $lock_steps]
}

# lock voltage and gain from the chord of a lock run's two points
proc lock_point {points} {
    global target_frequency
    if {[llength $points] != 2} {
        error "a lock run gives two points, not [llength $points]"
    }
    set pair {}
    foreach point $points {
        lappend pair [lrange $point 2 3]
    }
    measure::lock_chord {*}$pair $target_frequency
}

# A band's points with its two lock points in place of the points between
# them, an equal control voltage included. A short window reads some 0.1%
# off a steady one, which would put a kink in the curve at the lock.
proc with_lock_points {points lock} {
    if {[llength $lock] != 2} {
        error "a lock run gives two points, not [llength $lock]"
    }
    lassign [lsort -real -index 2 $lock] first second
    lassign $first temperature band low
    set high [lindex $second 2]
    set result {}
    foreach point $points {
        lassign $point point_temperature point_band vctrl
        if {$point_temperature != $temperature || $point_band != $band || $vctrl < $low || $vctrl > $high} {
            lappend result $point
        }
    }
    concat $result $lock
}

proc oscillator {} {
    global vdd target_frequency ring_corner band_zero_guess
    lassign [window_levels] low preset top
    set temperature [corner_temperature]

    # every band at the window edges and the preset voltage
    set plan {}
    for {set band 0} {$band < 16} {incr band} {
        foreach vctrl [list $low $preset $top] {
            lappend plan [list $temperature $band $vctrl]
        }
    }
    set power_point [expr {[lsearch -exact $plan [list $temperature 6 $preset]] + 1}]
    lassign [bench_finish [ring_start vco $plan $band_zero_guess $power_point]] folder log
    pass_figures vco $log
    set points [ring_points $folder]
    set curves [curves_at $points $temperature]

    set table [band_table $curves]
    set lowest {}
    set highest {}
    set reach [dict create]
    set at_preset [dict create]
    dict for {band row} $table {
        lassign $row frequency bottom upper
        dict set at_preset $band $frequency
        dict set reach $band [list $bottom $upper]
        if {$lowest eq "" || $bottom < $lowest} {
            set lowest $bottom
        }
        if {$highest eq "" || $upper > $highest} {
            set highest $upper
        }
    }
    report range_low_ghz [expr {$lowest / 1e9}]
    report range_high_ghz [expr {$highest / 1e9}]
    report band_overlap_pct [measure::band_overlap $reach $at_preset]

    set band [measure::bracket_band $at_preset $target_frequency]
    set ratio [expr {[dict get $at_preset $band] / $target_frequency}]
    report lock_band $band
    report search_fail [expr {$ratio < 107.0 / 128 || $ratio > 154.0 / 128}]

    # two steady points close around the lock, since the loop starts there
    lassign [curve_axes [dict get $curves $band]] vctrls frequencies
    set estimate [lindex [measure::solve_curve $vctrls $frequencies $target_frequency] 0]
    lassign [bench_finish [lock_start vco_lock [lock_plan $temperature $band $estimate]]] lock_folder -
    set lock [ring_points $lock_folder]
    lassign [lock_point $lock] vlock kvco
    set points [with_lock_points $points $lock]
    report lock_vctrl_v $vlock
    report kvco_mhz_per_v [expr {$kvco / 1e6}]
    set ring_corner [dict create temperature $temperature points $points lock [list $band $vlock $kvco]]
    return [list $band $vlock $kvco]
}

# the bands near the corner's own at both temperature ends: each end's band
# by the search rule, its lock point and gain, and whether the band chosen at
# one end still reaches the target at the other
proc oscillator_ends {band {span 2}} {
    global work target_frequency ring_corner cold_temperature hot_temperature
    set first [expr {max(0, min($band - $span, 15 - 2 * $span))}]
    set last [expr {min(15, $first + 2 * $span)}]
    lassign [window_levels] low preset top
    set levels [list $low 0.7 $preset 1.1 $top]

    # an end at the corner's own temperature takes the corner's points
    set runs {}
    set points {}
    foreach end {cold hot} temperature [list $cold_temperature $hot_temperature] {
        if {[info exists ring_corner] && [dict get $ring_corner temperature] == $temperature} {
            foreach point [dict get $ring_corner points] {
                if {[lindex $point 1] >= $first && [lindex $point 1] <= $last} {
                    lappend points $point
                }
            }
            continue
        }
        set plan {}
        for {set each $first} {$each <= $last} {incr each} {
            foreach vctrl $levels {
                lappend plan [list $temperature $each $vctrl]
            }
        }
        # the corner's own curve of the first band gives the window a start
        set guess 0
        if {[info exists ring_corner]} {
            set corner [curves_at [dict get $ring_corner points] [dict get $ring_corner temperature]]
            if {[dict exists $corner $first]} {
                set guess [expr {0.75 * [lindex [dict get $corner $first] 0 1]}]
            }
        }
        lappend runs [ring_start vco_$end $plan $guess]
    }
    foreach running $runs {
        lassign [bench_finish $running] folder -
        lappend points {*}[ring_points $folder]
    }
    write_curves [file join $work curves_ends.csv] $points \
        "oscillator_ends in benches/oscillator.tcl: ring bench (benches/vco.sp) on the schematic, bands $first to $last at both temperature ends"

    # each end's band by the search rule, then two steady points around its
    # lock estimate, both ends' runs side by side
    set tables [dict create]
    set chosen [dict create]
    set locks [dict create]
    set runs {}
    foreach end {cold hot} temperature [list $cold_temperature $hot_temperature] {
        set curves [curves_at $points $temperature]
        set table [band_table $curves]
        dict set tables $end $table
        set at_preset [dict create]
        dict for {each row} $table {
            dict set at_preset $each [lindex $row 0]
        }
        set band_end [measure::bracket_band $at_preset $target_frequency]
        measure::check_bracket $at_preset $target_frequency
        dict set chosen $end $band_end

        # an end at the corner's own temperature and band takes its lock point
        if {[info exists ring_corner] && [dict get $ring_corner temperature] == $temperature
                && [lindex [dict get $ring_corner lock] 0] == $band_end} {
            dict set locks $end [lrange [dict get $ring_corner lock] 1 2]
            continue
        }
        lassign [curve_axes [dict get $curves $band_end]] vctrls frequencies
        set estimate [lindex [measure::solve_curve $vctrls $frequencies $target_frequency] 0]
        lappend runs $end [lock_start vco_${end}_lock [lock_plan $temperature $band_end $estimate]]
    }
    foreach {end running} $runs {
        lassign [bench_finish $running] folder -
        dict set locks $end [lock_point [ring_points $folder]]
    }

    set result [dict create]
    foreach end {cold hot} {
        lassign [dict get $locks $end] vlock kvco
        report lock_band_$end [dict get $chosen $end]
        report lock_vctrl_${end}_v $vlock
        report kvco_${end}_mhz_per_v [expr {$kvco / 1e6}]
        dict set result $end [list [dict get $chosen $end] $vlock $kvco]
    }

    # drift of the corner's band at the preset voltage
    set cold_preset [lindex [dict get $tables cold $band] 0]
    set hot_preset [lindex [dict get $tables hot $band] 0]
    report ring_drift_pct [expr {100.0 * ($hot_preset - $cold_preset) / $cold_preset}]

    report cross_temp_margin_pct [measure::cross_temp_margin [dict get $tables cold] \
        [dict get $tables hot] $target_frequency]
    return $result
}

# The band that the search holds and its lock voltage, from the fewest ring
# points: every band at the preset voltage, then the chosen band at the
# window edges and the preset voltage, and two steady points around the
# estimate, as the blocks bench takes them.
proc ring_lock {} {
    global target_frequency band_zero_guess
    lassign [window_levels] low preset top
    set temperature [corner_temperature]

    set plan {}
    for {set band 0} {$band < 16} {incr band} {
        lappend plan [list $temperature $band $preset]
    }
    lassign [bench_finish [ring_start vco_bands $plan $band_zero_guess]] folder -
    set points [ring_points $folder]
    set at_preset [dict create]
    foreach point $points {
        dict set at_preset [lindex $point 1] [lindex $point 3]
    }
    set band [measure::bracket_band $at_preset $target_frequency]

    set plan {}
    foreach vctrl [list $low $preset $top] {
        lappend plan [list $temperature $band $vctrl]
    }
    set guess [expr {0.75 * [dict get $at_preset $band]}]
    lassign [bench_finish [ring_start vco_band $plan $guess]] folder -
    set curve {}
    foreach point [ring_points $folder] {
        lappend curve [lrange $point 2 3]
    }
    lassign [curve_axes [lsort -real -index 0 $curve]] vctrls frequencies
    set estimate [lindex [measure::solve_curve $vctrls $frequencies $target_frequency] 0]

    lassign [bench_finish [lock_start vco_lock [lock_plan $temperature $band $estimate]]] folder -
    set vlock [lindex [lock_point [ring_points $folder]] 0]
    report lock_band $band
    report lock_vctrl_v $vlock
    return [list $band $vlock]
}
