# waveform measurements for the bench scripts; times in seconds

namespace eval measure {}

# columns of a wrdata file, header line optional; every row must hold the
# same number of numbers, or the file is refused
proc measure::read_columns {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set columns {}
    set width -1
    set row 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        incr row
        if {$row == 1 && ![string is double -strict [lindex $line 0]]} {
            continue
        }
        if {[catch {llength $line} count] || $count == 0} {
            error "unreadable line in $path: $line"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "not a number in $path: $field"
            }
        }
        if {$width < 0} {
            set width $count
            for {set index 0} {$index < $width} {incr index} {
                lappend columns {}
            }
        } elseif {$count != $width} {
            error "ragged row in $path: $line"
        }
        for {set index 0} {$index < $width} {incr index} {
            lset columns $index end+1 [lindex $line $index]
        }
    }
    if {$width < 0} {
        error "no data in $path"
    }
    return $columns
}

# interpolated times at which values cross level, edge rise or fall
proc measure::crossings {times values level {edge rise}} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set crossed [expr {$edge eq "rise"
            ? ($previous < $level && $value >= $level)
            : ($previous > $level && $value <= $level)}]
        if {$crossed} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# mean frequency over whole periods between the first and last edges
proc measure::frequency {edges} {
    set count [llength $edges]
    if {$count < 3} {
        error "frequency needs three edges or more, got $count"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "edges are not in time order"
    }
    return [expr {($count - 1) / $span}]
}

# lead of each divider edge over the reference edge nearest it, positive
# when the divider edge comes first; a reference edge with no divider edge
# within half a period is an error
proc measure::phase_errors {reference_edges divider_edges period} {
    if {[llength $reference_edges] == 0 || [llength $divider_edges] == 0} {
        error "phase errors need edges on both inputs"
    }
    set result {}
    foreach reference $reference_edges {
        set best {}
        foreach divider $divider_edges {
            set lead [expr {$reference - $divider}]
            if {$best eq "" || abs($lead) < abs($best)} {
                set best $lead
            }
        }
        if {abs($best) > $period / 2.0} {
            error "no divider edge within half a period of [format %.4g $reference]"
        }
        lappend result $best
    }
    return $result
}

# oscillator edges in [first, last) of the reference edges, counted over
# the last cycles reference periods, and their difference from ratio each
proc measure::count_error {clock_edges reference_edges cycles ratio} {
    if {[llength $reference_edges] < $cycles + 1} {
        error "count needs [expr {$cycles + 1}] reference edges, got [llength $reference_edges]"
    }
    set last [lindex $reference_edges end]
    set first [lindex $reference_edges end-$cycles]
    set count 0
    foreach edge $clock_edges {
        if {$edge >= $first && $edge < $last} {
            incr count
        }
    }
    return [expr {abs($count - $cycles * $ratio)}]
}

# spread of a list, largest less smallest
proc measure::wander {values} {
    if {[llength $values] < 2} {
        error "wander needs two values or more"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# trapezoid integral of a sampled signal from start to stop
proc measure::integral {times values start stop} {
    if {$stop <= $start} {
        error "integral needs stop after start"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "integral window lies outside the data"
    }
    set total 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set low [expr {max($previous_time, $start)}]
            set high [expr {min($time, $stop)}]
            if {$high > $low} {
                set slope [expr {($value - $previous) / ($time - $previous_time)}]
                set at_low [expr {$previous + $slope * ($low - $previous_time)}]
                set at_high [expr {$previous + $slope * ($high - $previous_time)}]
                set total [expr {$total + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous_time $time
        set previous $value
    }
    return $total
}

# where net charge would be zero: the applied lead plus the charge over the
# pump gain, since a positive charge speeds the ring and the lead grows
proc measure::locked_offset {applied charge gain} {
    if {$gain <= 0} {
        error "pump gain must be positive, got $gain"
    }
    return [expr {$applied + $charge / $gain}]
}

# differential nonlinearity of a circular set of offsets over one period:
# the step from the last code wraps to the first plus one period
proc measure::dnl {offsets period} {
    set count [llength $offsets]
    if {$count < 2} {
        error "dnl needs two codes or more"
    }
    set lsb [expr {double($period) / $count}]
    set result {}
    for {set code 0} {$code < $count} {incr code} {
        set next [expr {($code + 1) % $count}]
        set step [expr {[lindex $offsets $next] - [lindex $offsets $code]}]
        if {$next == 0} {
            set step [expr {$step + $period}]
        }
        lappend result [expr {$step / $lsb - 1.0}]
    }
    return $result
}

# the value of largest magnitude
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst of an empty list"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# time after which values stay within tolerance of final
proc measure::settle_time {times values final tolerance} {
    if {[llength $times] == 0} {
        error "settling needs data"
    }
    if {abs([lindex $values end] - $final) > $tolerance} {
        error "the signal has not settled by the end of the data"
    }
    set result [lindex $times 0]
    foreach time $times value $values {
        if {abs($value - $final) > $tolerance} {
            set result $time
        }
    }
    return $result
}

# linear interpolation of a rising curve: the abscissa where it reaches
# target, and the slope of the segment that holds it
proc measure::solve_curve {abscissas ordinates target} {
    if {[llength $abscissas] != [llength $ordinates] || [llength $abscissas] < 2} {
        error "a curve needs two points or more of each"
    }
    foreach x0 [lrange $abscissas 0 end-1] x1 [lrange $abscissas 1 end] \
            y0 [lrange $ordinates 0 end-1] y1 [lrange $ordinates 1 end] {
        if {$x1 <= $x0} {
            error "abscissas must rise"
        }
        if {($y0 <= $target && $target <= $y1) || ($y1 <= $target && $target <= $y0)} {
            if {$y1 == $y0} {
                error "the curve is flat at the target"
            }
            set slope [expr {($y1 - $y0) / double($x1 - $x0)}]
            return [list [expr {$x0 + ($target - $y0) / $slope}] $slope]
        }
    }
    error "the curve does not reach [format %.6g $target]"
}

# value of a curve at an abscissa inside it
proc measure::interpolate {abscissas ordinates abscissa} {
    foreach x0 [lrange $abscissas 0 end-1] x1 [lrange $abscissas 1 end] \
            y0 [lrange $ordinates 0 end-1] y1 [lrange $ordinates 1 end] {
        if {$x0 <= $abscissa && $abscissa <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($abscissa - $x0) / double($x1 - $x0)}]
        }
    }
    error "[format %.6g $abscissa] lies outside the curve"
}

# the band search's choice: of the bracket around the target (the fastest
# band still slow and the slowest band already fast), the band whose
# frequency lies nearer the target in ratio; an end band serves alone
proc measure::bracket_band {frequencies target} {
    if {[dict size $frequencies] == 0} {
        error "no bands to choose from"
    }
    set slow {}
    set fast {}
    dict for {band frequency} $frequencies {
        if {$frequency <= 0} {
            error "band $band has no frequency"
        }
        if {$frequency < $target} {
            if {$slow eq "" || $frequency > [dict get $frequencies $slow]} {
                set slow $band
            }
        } elseif {$fast eq "" || $frequency < [dict get $frequencies $fast]} {
            set fast $band
        }
    }
    if {$slow eq ""} {
        return $fast
    }
    if {$fast eq ""} {
        return $slow
    }
    set below [expr {log($target / [dict get $frequencies $slow])}]
    set above [expr {log([dict get $frequencies $fast] / $target)}]
    expr {$below < $above ? $slow : $fast}
}

# clock edges in each whole output period, from one output edge to the next
proc measure::period_counts {clock_edges output_edges} {
    if {[llength $output_edges] < 2} {
        error "period counts need two output edges or more"
    }
    set result {}
    foreach start [lrange $output_edges 0 end-1] stop [lrange $output_edges 1 end] {
        set count 0
        foreach edge $clock_edges {
            if {$edge >= $start && $edge < $stop} {
                incr count
            }
        }
        lappend result $count
    }
    return $result
}

# least overlap of neighbouring bands, in percent of the faster band's lowest
# frequency; bands are taken in order of their frequency at the preset
# voltage, and reach holds each band's lowest and highest frequency
proc measure::band_overlap {reach at_preset} {
    if {[dict size $at_preset] < 2} {
        error "overlap needs two bands or more"
    }
    set order [lsort -real -stride 2 -index 1 $at_preset]
    set result {}
    foreach {slower -} [lrange $order 0 end-2] {faster -} [lrange $order 2 end] {
        lassign [dict get $reach $slower] - slower_top
        lassign [dict get $reach $faster] faster_bottom -
        set overlap [expr {100.0 * ($slower_top - $faster_bottom) / $faster_bottom}]
        if {$result eq "" || $overlap < $result} {
            set result $overlap
        }
    }
    return $result
}

# pump gain from periods at two or more applied leads: the charge lost to the
# filter per second of extra lead, between the smallest and largest lead
proc measure::pump_gain {points} {
    if {[llength $points] < 2} {
        error "pump gain needs two periods or more, got [llength $points]"
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] lead_low charge_low
    lassign [lindex $points end] lead_high charge_high
    if {$lead_high <= $lead_low} {
        error "pump gain needs two different leads"
    }
    expr {($charge_low - $charge_high) / ($lead_high - $lead_low)}
}

# slope at an abscissa of the parabola through the three points nearest it
proc measure::curve_slope {abscissas ordinates at} {
    if {[llength $abscissas] != [llength $ordinates] || [llength $abscissas] < 3} {
        error "a slope needs three points or more of each"
    }
    set sorted [lsort -real $abscissas]
    if {$at < [lindex $sorted 0] || $at > [lindex $sorted end]} {
        error "[format %.6g $at] lies outside the curve"
    }
    set nearest {}
    foreach x $abscissas y $ordinates {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "not a number in the curve: $x $y"
        }
        lappend nearest [list [expr {abs($x - $at)}] $x $y]
    }
    lassign [lrange [lsort -real -index 0 $nearest] 0 2] first second third
    lassign $first - x0 y0
    lassign $second - x1 y1
    lassign $third - x2 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "the curve repeats an abscissa"
    }
    # derivative of the Lagrange parabola
    expr {$y0 * ((2.0 * $at - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2)))
        + $y1 * ((2.0 * $at - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2)))
        + $y2 * ((2.0 * $at - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1)))}
}

# lock voltage and gain from two {vctrl frequency} points of a rising tuning
# curve: where the chord reaches the target, and its slope; the target may lie
# outside the pair by half the pair's span, no more
proc measure::lock_chord {first second target} {
    foreach point [list $first $second] {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "unreadable curve point: $point"
        }
    }
    if {![string is double -strict $target]} {
        error "not a number for the target: $target"
    }
    lassign [lsort -real -index 0 [list $first $second]] low high
    lassign $low v0 f0
    lassign $high v1 f1
    if {$v1 == $v0} {
        error "the chord needs two control voltages"
    }
    set slope [expr {($f1 - $f0) / double($v1 - $v0)}]
    if {$slope <= 0} {
        error "the curve does not rise from [format %.6g $v0] to [format %.6g $v1] V"
    }
    set vlock [expr {$v0 + ($target - $f0) / $slope}]
    set reach [expr {($v1 - $v0) / 2.0}]
    if {$vlock < $v0 - $reach || $vlock > $v1 + $reach} {
        error "the chord reaches [format %.6g $target] at [format %.6g $vlock] V, too far outside the points"
    }
    list $vlock $slope
}

# a band chosen from part of the band set is only the search's choice when
# the target lies between two of the bands simulated, or beyond an end band;
# frequencies maps band to its frequency at the preset voltage
proc measure::check_bracket {frequencies target} {
    if {[dict size $frequencies] == 0} {
        error "no bands to check"
    }
    set slow 0
    set fast 0
    set bands [lsort -integer [dict keys $frequencies]]
    dict for {band frequency} $frequencies {
        if {$frequency < $target} {
            incr slow
        } else {
            incr fast
        }
    }
    if {$slow == 0 && [lindex $bands end] != 15} {
        error "every band from [lindex $bands 0] to [lindex $bands end] is fast, so slower ones must be simulated too"
    }
    if {$fast == 0 && [lindex $bands 0] != 0} {
        error "every band from [lindex $bands 0] to [lindex $bands end] is slow, so faster ones must be simulated too"
    }
}

# margin of the target to the nearer edge of a band's reach, in percent of
# the target; negative when the band cannot reach it
proc measure::reach_margin {low high target} {
    if {$high < $low} {
        error "reach from [format %.6g $low] down to [format %.6g $high]"
    }
    expr {100.0 * min($high - $target, $target - $low) / $target}
}

# the band that the search picks at one temperature end must still reach the
# target inside the window at the other; each table maps band to its
# frequency at the preset voltage and at the window's low and high edges.
# The worse of the two directions is returned.
proc measure::cross_temp_margin {cold hot target} {
    set result {}
    foreach from [list $cold $hot] to [list $hot $cold] {
        set at_preset [dict create]
        dict for {band row} $from {
            if {[llength $row] != 3} {
                error "band $band needs three frequencies, got: $row"
            }
            dict set at_preset $band [lindex $row 0]
        }
        set band [measure::bracket_band $at_preset $target]
        if {![dict exists $to $band]} {
            error "band $band has no curve at the other temperature end"
        }
        lassign [dict get $to $band] - low high
        set margin [measure::reach_margin $low $high $target]
        if {$result eq "" || $margin < $result} {
            set result $margin
        }
    }
    return $result
}

# lead at which the net charge of a period would be zero, by a straight line
# through the two periods of most different lead
proc measure::zero_charge_lead {points} {
    if {[llength $points] < 2} {
        error "zero charge needs two periods or more, got [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "a period must be a lead and a charge, not $point"
        }
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] lead_low charge_low
    lassign [lindex $points end] lead_high charge_high
    if {$lead_high <= $lead_low || $charge_high == $charge_low} {
        error "zero charge needs two leads with different charges"
    }
    expr {$lead_low - $charge_low * ($lead_high - $lead_low) / ($charge_high - $charge_low)}
}

# trim whose predicted steps have the least worst dnl; offsets holds the
# first and last code of every coarse segment (code offset pairs), measured
# at the relative fine current present, and gains the relative fine current of
# every trim code; returns the trim and its predicted worst dnl in LSB
proc measure::trim_pick {offsets present gains period} {
    if {[llength $offsets] % 2 != 0} {
        error "the trim pick needs code offset pairs"
    }
    set segments [expr {[dict size $offsets] / 2}]
    if {$segments < 1 || [dict size $offsets] != 2 * $segments} {
        error "the trim pick needs the first and last code of every coarse segment"
    }
    if {$present <= 0} {
        error "the present fine current must be positive"
    }
    set codes [lsort -integer [dict keys $offsets]]
    set count [expr {[lindex $codes end] + 1}]
    set per_segment [expr {$count / $segments}]
    set lsb [expr {double($period) / $count}]
    set fine_sums {}
    set coarse_steps {}
    for {set segment 0} {$segment < $segments} {incr segment} {
        set first [expr {$segment * $per_segment}]
        set last [expr {$first + $per_segment - 1}]
        set next [expr {($first + $per_segment) % $count}]
        foreach code [list $first $last] {
            if {![dict exists $offsets $code]} {
                error "the trim pick has no offset for code $code"
            }
        }
        lappend fine_sums [expr {[dict get $offsets $last] - [dict get $offsets $first]}]
        set coarse [expr {[dict get $offsets $next] - [dict get $offsets $first]}]
        if {$next == 0} {
            set coarse [expr {$coarse + $period}]
        }
        lappend coarse_steps $coarse
    }
    set best {}
    set index 0
    foreach gain $gains {
        set scale [expr {$gain / double($present)}]
        set worst 0.0
        foreach fine_sum $fine_sums coarse $coarse_steps {
            set fine [expr {$fine_sum * $scale / ($per_segment - 1)}]
            set boundary [expr {$coarse - $fine_sum * $scale}]
            set worst [expr {max($worst, abs($fine / $lsb - 1), abs($boundary / $lsb - 1))}]
        }
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $index $worst]
        }
        incr index
    }
    if {$best eq ""} {
        error "the trim pick needs one trim code or more"
    }
    return $best
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of an empty list"
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    expr {$total / [llength $values]}
}

# mean of the last window values less the mean of the window before them
proc measure::window_move {values window} {
    if {$window < 1 || [llength $values] < 2 * $window} {
        error "a window move needs two windows of $window values, got [llength $values]"
    }
    set last [lrange $values end-[expr {$window - 1}] end]
    set before [lrange $values end-[expr {2 * $window - 1}] end-$window]
    expr {[mean $last] - [mean $before]}
}

# the fewest values after which the window move stays under limit for every
# longer run of them, so that a turning point that merely passes the test
# once does not count
proc measure::settled_at {values window limit} {
    set count [llength $values]
    if {abs([window_move $values $window]) >= $limit} {
        error "the values have not settled by their end"
    }
    set result $count
    for {set length $count} {$length >= 2 * $window} {incr length -1} {
        if {abs([window_move [lrange $values 0 [expr {$length - 1}]] $window]) >= $limit} {
            break
        }
        set result $length
    }
    return $result
}

# 1 when a lead started step away from lock has moved back against the step
# by at least a quarter of it, so that cycle-to-cycle wander of a few
# picoseconds cannot pass for a correction, 0 otherwise
proc measure::correction_sign {start final step} {
    if {$step == 0} {
        error "a correction needs a step"
    }
    set move [expr {$final - $start}]
    expr {$move * $step < 0 && abs($move) >= abs($step) / 4.0}
}

# the step that a correction is judged against: the step taken, but never
# smaller than least
proc measure::correction_step {step least} {
    foreach value [list $step $least] {
        if {![string is double -strict $value]} {
            error "not a step: $value"
        }
    }
    if {$least <= 0} {
        error "the least step must be positive"
    }
    if {abs($step) >= $least} {
        return $step
    }
    expr {$step < 0 ? -$least : $least}
}

# least margin of a data edge against the capturing clock: each edge's delay
# after the clock edge that launched it, folded into one period, against the
# flop's setup and hold for that edge; times in seconds
proc measure::capture_margin {period rise_delay fall_delay setup_rise hold_rise setup_fall hold_fall} {
    foreach name {period rise_delay fall_delay setup_rise hold_rise setup_fall hold_fall} {
        if {![string is double -strict [set $name]]} {
            error "capture margin: $name is not a number: [set $name]"
        }
    }
    if {$period <= 0} {
        error "capture margin: the period must be positive"
    }
    foreach delay [list $rise_delay $fall_delay] {
        if {$delay < 0 || $delay > $period} {
            error "capture margin: a delay of [format %.4g $delay] lies outside one period"
        }
    }
    set margins [list \
        [expr {$period - $rise_delay - $setup_rise}] [expr {$rise_delay - $hold_rise}] \
        [expr {$period - $fall_delay - $setup_fall}] [expr {$fall_delay - $hold_fall}]]
    tcl::mathfunc::min {*}$margins
}

# logic levels of node voltages; a level between 20% and 80% of the supply
# is neither and fails
proc measure::logic_levels {values supply} {
    set bits {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a voltage: $value"
        }
        if {$value > 0.8 * $supply} {
            lappend bits 1
        } elseif {$value < 0.2 * $supply} {
            lappend bits 0
        } else {
            error "[format %.3g $value] V is no logic level at a [format %.3g $supply] V supply"
        }
    }
    return $bits
}

# ck steps from each state of a counter into the cycle through start, from
# its next-state map; -1 where a state never enters it. The cycle through
# start must hold exactly length states.
proc measure::settling_steps {next start length} {
    if {![dict exists $next $start]} {
        error "the state map has no state $start"
    }
    set cycle [list $start]
    set state [dict get $next $start]
    while {$state ne $start} {
        if {![dict exists $next $state]} {
            error "the state map has no successor for $state"
        }
        if {$state in $cycle || [llength $cycle] > [dict size $next]} {
            error "the counter leaves $start and never returns"
        }
        lappend cycle $state
        set state [dict get $next $state]
    }
    if {[llength $cycle] != $length} {
        error "the cycle through $start holds [llength $cycle] states, not $length"
    }
    set result [dict create]
    dict for {first -} $next {
        set state $first
        set steps 0
        while {$state ni $cycle && $steps <= [dict size $next]} {
            if {![dict exists $next $state]} {
                error "the state map has no successor for $state"
            }
            set state [dict get $next $state]
            incr steps
        }
        dict set result $first [expr {$state in $cycle ? $steps : -1}]
    }
    return $result
}

# values of a sampled signal at each of a list of times, by linear
# interpolation in one pass over the data; every time must lie inside it
proc measure::sample {times values marks} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a signal needs two samples or more of each"
    }
    foreach mark $marks {
        if {![string is double -strict $mark]} {
            error "not a time: $mark"
        }
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later <= $earlier} {
            error "times must rise"
        }
    }
    set order [lsort -real -indices $marks]
    set result [lrepeat [llength $marks] {}]
    set index 0
    set count [llength $times]
    foreach position $order {
        set mark [lindex $marks $position]
        if {$mark < [lindex $times 0] || $mark > [lindex $times end]} {
            error "[format %.6g $mark] s lies outside the data"
        }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $mark} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lset result $position [expr {$v0 + ($v1 - $v0) * ($mark - $t0) / double($t1 - $t0)}]
    }
    return $result
}

# pump gain that the loop sees about one code: the least-squares slope of
# charge against lead, negated, over every period given as lead charge
proc measure::charge_slope {points} {
    if {[llength $points] < 2} {
        error "a charge slope needs two periods or more, got [llength $points]"
    }
    set leads {}
    set charges {}
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "a period must be a lead and a charge, not $point"
        }
        lappend leads [lindex $point 0]
        lappend charges [lindex $point 1]
    }
    set lead_mean [measure::mean $leads]
    set charge_mean [measure::mean $charges]
    set spread 0.0
    set product 0.0
    foreach lead $leads charge $charges {
        set spread [expr {$spread + ($lead - $lead_mean) ** 2}]
        set product [expr {$product + ($lead - $lead_mean) * ($charge - $charge_mean)}]
    }
    if {$spread == 0} {
        error "a charge slope needs two different leads"
    }
    set slope [expr {-$product / $spread}]
    if {$slope <= 0} {
        error "the charge does not fall with the lead (slope [format %.4g $slope] A)"
    }
    return $slope
}

# smallest and largest of a code to value dict: min_code min max_code max
proc measure::extremes {values} {
    if {[dict size $values] == 0} {
        error "extremes of no values"
    }
    set low {}
    set high {}
    dict for {code value} $values {
        if {![string is double -strict $value]} {
            error "not a number for code $code: $value"
        }
        if {$low eq "" || $value < [dict get $values $low]} {
            set low $code
        }
        if {$high eq "" || $value > [dict get $values $high]} {
            set high $code
        }
    }
    list $low [dict get $values $low] $high [dict get $values $high]
}

# Fixed skew s between the two detector paths, pfd2's less pfd1's, from the
# locked offsets of codes 0, 8, 16 and 24 (a code offset dict) over one
# period. Each inner coarse span is a quarter period plus s/4 and the wrap a
# quarter period less 3s/4; s is their least-squares fit.
proc measure::detector_skew {offsets period} {
    set spans {}
    set codes {0 8 16 24}
    foreach code $codes next {8 16 24 0} {
        set span [expr {[measure::code_offset $offsets $next {the skew}] - [measure::code_offset $offsets $code {the skew}]}]
        if {$next == 0} {
            set span [expr {$span + $period}]
        }
        if {$span <= 0 || $span >= $period / 2.0} {
            error "a coarse span of [format %.4g $span] s is no step of a quarter period"
        }
        lappend spans $span
    }
    set quarter [expr {$period / 4.0}]
    set weights {0.25 0.25 0.25 -0.75}
    set sum 0.0
    set norm 0.0
    foreach span $spans weight $weights {
        set sum [expr {$sum + $weight * ($span - $quarter)}]
        set norm [expr {$norm + $weight * $weight}]
    }
    expr {$sum / $norm}
}

# mean current of a window less the quiet current: a pump unit's static
# current while its switches steer it to vctrl
proc measure::window_current {times currents start stop quiet} {
    if {$stop <= $start} {
        error "the current window must have a length"
    }
    if {![string is double -strict $quiet]} {
        error "not a quiet current: $quiet"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "the current window lies outside the data"
    }
    expr {[measure::integral $times $currents $start $stop] / ($stop - $start) - $quiet}
}

# offset of one code from a code offset dict, for use as named in errors
proc measure::code_offset {offsets code use} {
    if {![dict exists $offsets $code]} {
        error "$use needs the offset of code $code"
    }
    set value [dict get $offsets $code]
    if {![string is double -strict $value]} {
        error "not an offset for code $code: $value"
    }
    return $value
}

# fine span: offset of code 8k+7 less that of code 8k, mean over the four
# coarse segments, from a code offset dict
proc measure::fine_span {offsets} {
    set spans {}
    foreach first {0 8 16 24} {
        set last [expr {$first + 7}]
        set start [measure::code_offset $offsets $first {the fine span}]
        lappend spans [expr {[measure::code_offset $offsets $last {the fine span}] - $start}]
    }
    measure::mean $spans
}

# largest magnitude of the difference between two code offset dicts over codes
proc measure::largest_difference {first second codes} {
    if {[llength $codes] == 0} {
        error "no codes to compare"
    }
    set largest 0.0
    foreach code $codes {
        set difference [expr {[measure::code_offset $first $code {the comparison}]
            - [measure::code_offset $second $code {the comparison}]}]
        set largest [expr {max($largest, abs($difference))}]
    }
    return $largest
}
