# oscillator: tuning curves, the searched band and the lock point

proc vco_curves {folder} {
    global vdd
    set curves [dict create]
    set points [ngspice::read_file [file join $folder vco_points.txt]]
    foreach line [split [string trim $points] \n] {
        if {[llength $line] != 3} {
            error "unreadable line in vco_points.txt: $line"
        }
        lassign $line band index vctrl
        set edges [rising_edges [file join $folder vco_b${band}_v${index}.dat] 1 [expr {$vdd / 2}]]
        dict lappend curves $band [list $vctrl [measure::frequency $edges]]
    }
    if {[dict size $curves] == 0} {
        error "the oscillator bench gave no points"
    }
    dict for {band points} $curves {
        dict set curves $band [lsort -real -index 0 $points]
    }
    return $curves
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

proc oscillator {} {
    global vdd target_frequency
    lassign [bench vco] folder log
    pass_figures vco $log
    set curves [vco_curves $folder]

    set lowest {}
    set highest {}
    set at_preset [dict create]
    set reach [dict create]
    dict for {band points} $curves {
        lassign [curve_axes $points] vctrls frequencies
        set sorted [lsort -real $frequencies]
        dict set reach $band [list [lindex $sorted 0] [lindex $sorted end]]
        if {$lowest eq "" || [lindex $sorted 0] < $lowest} {
            set lowest [lindex $sorted 0]
        }
        if {$highest eq "" || [lindex $sorted end] > $highest} {
            set highest [lindex $sorted end]
        }
        dict set at_preset $band [measure::interpolate $vctrls $frequencies [expr {$vdd / 2}]]
    }
    report range_low_ghz [expr {$lowest / 1e9}]
    report range_high_ghz [expr {$highest / 1e9}]

    report band_overlap_pct [measure::band_overlap $reach $at_preset]

    set band [measure::bracket_band $at_preset $target_frequency]
    set ratio [expr {[dict get $at_preset $band] / $target_frequency}]
    report lock_band $band
    report search_fail [expr {$ratio < 107.0 / 128 || $ratio > 154.0 / 128}]
    lassign [curve_axes [dict get $curves $band]] vctrls frequencies
    lassign [measure::solve_curve $vctrls $frequencies $target_frequency] vlock kvco
    report lock_vctrl_v $vlock
    report kvco_mhz_per_v [expr {$kvco / 1e6}]
    return [list $band $vlock $kvco]
}
