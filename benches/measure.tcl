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
