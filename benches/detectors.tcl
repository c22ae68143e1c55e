#!/usr/bin/env tclsh
# the detector pair under mismatch, outside signoff:
#   tclsh benches/detectors.tcl ?-corner C? ?-draws N? ?-first SEED? ?-jobs J?
# -draws 0 runs the corner without mismatch; run folders are build/detectors/

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ngspice.tcl]
source [file join $root benches measure.tcl]
source [file join $root benches corners.tcl]

namespace eval detectors {
    variable columns {time ref fdiv1 fdiv2 up1 up1b dn1 dn1b up2 up2b dn2 dn2b}
}

# first crossing of a line pair after a time, taken where the true line and
# its complement cross half supply on average, as the pump's switches see it
proc detectors::pair_edge {times true complement level edge after} {
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    set first {}
    foreach name {true complement} direction [list $edge $other] {
        set found {}
        foreach time [measure::crossings $times [set $name] $level $direction] {
            if {$time > $after} {
                set found $time
                break
            }
        }
        if {$found eq ""} {
            error "no $direction crossing of the $name line after $after s"
        }
        lappend first $found
    }
    expr {([lindex $first 0] + [lindex $first 1]) / 2.0}
}

proc detectors::first_rise {times values level after} {
    foreach time [measure::crossings $times $values $level rise] {
        if {$time > $after} {
            return $time
        }
    }
    error "no rising input edge after $after s"
}

# One detector's offset: its net up time (up width less dn width) less the
# lead of its divider edge over the reference, in seconds. A detector with no
# offset delivers a net up time equal to the reference's lag.
proc detectors::offset {times ref fdiv up upb dn dnb level after} {
    set ref_edge [first_rise $times $ref $level $after]
    set fdiv_edge [first_rise $times $fdiv $level $after]
    set start [expr {min($ref_edge, $fdiv_edge)}]
    set up_rise [pair_edge $times $up $upb $level rise $start]
    set up_fall [pair_edge $times $up $upb $level fall $up_rise]
    set dn_rise [pair_edge $times $dn $dnb $level rise $start]
    set dn_fall [pair_edge $times $dn $dnb $level fall $dn_rise]
    expr {($up_fall - $up_rise) - ($dn_fall - $dn_rise) - ($fdiv_edge - $ref_edge)}
}

# skew between the detector paths, pfd2's offset less pfd1's, from the
# bench's waveform file and the first reference edge after a time
proc detectors::skew {path supply after} {
    variable columns
    set data [measure::read_columns $path]
    if {[llength $data] != [llength $columns]} {
        error "$path holds [llength $data] columns, not [llength $columns]"
    }
    if {![string is double -strict $supply] || $supply <= 0} {
        error "supply must be a positive number, not $supply"
    }
    foreach name $columns values $data {
        set $name $values
    }
    set level [expr {$supply / 2.0}]
    set first [offset $time $ref $fdiv1 $up1 $up1b $dn1 $dn1b $level $after]
    set second [offset $time $ref $fdiv2 $up2 $up2b $dn2 $dn2b $level $after]
    list [expr {$second - $first}] $first $second
}

# mean, sigma and the draw of largest magnitude, from a dict of draw to skew
proc detectors::summary {skews} {
    set count [dict size $skews]
    if {$count < 2} {
        error "a spread needs two draws or more, not $count"
    }
    set values [dict values $skews]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a skew: $value"
        }
    }
    set mean [measure::mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    set worst_draw {}
    set worst 0.0
    dict for {draw value} $skews {
        if {$worst_draw eq "" || abs($value) > abs($worst)} {
            set worst_draw $draw
            set worst $value
        }
    }
    list $mean $sigma $worst_draw $worst
}

# model header of a corner, with the kit's device mismatch on at a seed when
# one is given; the switches and includes are those of the kit's tt_mm section
proc detectors::header {corner seed} {
    set text [corners::header $corner]
    if {$seed eq ""} {
        return $text
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "a seed is a positive integer, not $seed"
    }
    foreach {pattern replacement} [list {\.param MC_MM_SWITCH=0} ".param MC_MM_SWITCH=1" \
            {\.option seed=1} ".option seed=$seed"] {
        if {![regsub -line "^$pattern\$" $text $replacement text]} {
            error "the corner header has no line $pattern"
        }
    }
    return $text
}

proc detectors::prepare {folder corner seed} {
    global root env
    file mkdir $folder
    set header [file join $folder header.in]
    ngspice::write_file $header [header $corner $seed]
    set cells [file join $folder cells.in]
    ngspice::write_file $cells "* cells for the detector bench\n[ngspice::read_file [file join $root circuits pfd.spice]]\n"
    ngspice::prepare $folder $header $cells
    ngspice::add_kit_cells $folder [list [file join $root benches detectors.sp] [file join $root circuits pfd.spice]]
}

proc detectors::start {folder} {
    global root
    ngspice::start $folder [file join $root benches detectors.sp]
}

# the figures of one finished run: skew and both offsets in ps, power in uW
proc detectors::result {folder handle} {
    set log [ngspice::finish $handle]
    set figures [ngspice::figures $log]
    foreach name {supply detectors_power_uw} {
        if {![dict exists $figures $name]} {
            error "the detector bench printed no $name in $folder"
        }
    }
    # the second reference edge, one period after the first
    lassign [skew [file join $folder detectors.dat] [dict get $figures supply] 9e-9] skew first second
    list [expr {$skew * 1e12}] [expr {$first * 1e12}] [expr {$second * 1e12}] [dict get $figures detectors_power_uw]
}

proc detectors::main {arguments} {
    global root
    set corner typical
    set draws 100
    set first 1
    set jobs 3
    foreach {option value} $arguments {
        switch -- $option {
            -corner {set corner $value}
            -draws {set draws $value}
            -first {set first $value}
            -jobs {set jobs $value}
            default {error "unknown option $option"}
        }
    }
    foreach name {draws first jobs} {
        if {![string is integer -strict [set $name]] || [set $name] < 0} {
            error "$name must be a whole number"
        }
    }
    if {$jobs < 1} {
        error "jobs must be 1 or more"
    }
    set base [file join $root build detectors $corner]

    if {$draws == 0} {
        set folder [file join $base nominal]
        prepare $folder $corner {}
        lassign [result $folder [start $folder]] skew offset1 offset2 power
        puts [format "offset1_ps = %.3f" $offset1]
        puts [format "offset2_ps = %.3f" $offset2]
        puts [format "skew_ps = %.3f" $skew]
        puts [format "power_uw = %.2f" $power]
        return
    }

    # draws run a few at a time, each in its own folder with its own seed
    set skews [dict create]
    set pending {}
    for {set seed $first} {$seed < $first + $draws} {incr seed} {
        lappend pending $seed
    }
    set running {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $pending] > 0} {
            set pending [lassign $pending seed]
            set folder [file join $base seed$seed]
            prepare $folder $corner $seed
            lappend running [list $seed $folder [start $folder]]
        }
        set running [lassign $running oldest]
        lassign $oldest seed folder handle
        lassign [result $folder $handle] skew
        dict set skews $seed $skew
        puts [format "draw %d skew_ps = %.3f" $seed $skew]
        flush stdout
    }
    lassign [summary $skews] mean sigma worst_draw worst
    puts [format "draws = %d" [dict size $skews]]
    puts [format "skew_mean_ps = %.3f" $mean]
    puts [format "skew_sigma_ps = %.3f" $sigma]
    puts [format "skew_worst_ps = %.3f" $worst]
    puts "skew_worst_seed = $worst_draw"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {detectors::main $argv} message]} {
        puts stderr "detectors.tcl: $message"
        exit 1
    }
}
