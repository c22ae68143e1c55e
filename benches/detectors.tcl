#!/usr/bin/env tclsh
# the detector pair under mismatch, outside signoff:
#   tclsh benches/detectors.tcl ?-corner C? ?-draws N? ?-first SEED? ?-jobs J?
# -draws 0 runs the corner without mismatch; run folders are build/detectors/

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ngspice.tcl]
source [file join $root benches measure.tcl]
source [file join $root benches corners.tcl]

namespace eval detectors {
    variable columns {time ref fdiv1 fdiv2 up1 dn1 up2 dn2}
}

# first crossing of a line after a time; the pump switches on the true lines,
# so each edge is taken there
proc detectors::line_edge {times values level edge after name} {
    foreach time [measure::crossings $times $values $level $edge] {
        if {$time > $after} {
            return $time
        }
    }
    error "no $edge crossing of $name after $after s"
}

proc detectors::first_rise {times values level after} {
    foreach time [measure::crossings $times $values $level rise] {
        if {$time > $after} {
            return $time
        }
    }
    error "no rising input edge after $after s"
}

# One detector's edges after a time: its offset, the net up time (up width
# less dn width) less the lead of its divider edge over the reference, in
# seconds, and the width of each pulse. A detector with no offset delivers a
# net up time equal to the reference's lag.
proc detectors::pulses {times ref fdiv up dn level after names} {
    lassign $names up_name dn_name
    set ref_edge [first_rise $times $ref $level $after]
    set fdiv_edge [first_rise $times $fdiv $level $after]
    set start [expr {min($ref_edge, $fdiv_edge)}]
    set up_rise [line_edge $times $up $level rise $start $up_name]
    set up_fall [line_edge $times $up $level fall $up_rise $up_name]
    set dn_rise [line_edge $times $dn $level rise $start $dn_name]
    set dn_fall [line_edge $times $dn $level fall $dn_rise $dn_name]
    set up_width [expr {$up_fall - $up_rise}]
    set dn_width [expr {$dn_fall - $dn_rise}]
    list [expr {$up_width - $dn_width - ($fdiv_edge - $ref_edge)}] $up_width $dn_width
}

# Skew between the detector paths, pfd2's offset less pfd1's, and the
# difference of the two short pulses, pfd2's dn less pfd1's up, from the
# bench's waveform file and the first reference edge after a time. fdiv1
# leads the reference and fdiv2 trails it, so the short pulses carry the
# reset width into the pump on pfd1's up lines and pfd2's dn lines.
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
    lassign [pulses $time $ref $fdiv1 $up1 $dn1 $level $after {up1 dn1}] first up1_width dn1_width
    lassign [pulses $time $ref $fdiv2 $up2 $dn2 $level $after {up2 dn2}] second up2_width dn2_width
    if {$up1_width >= $dn1_width || $dn2_width >= $up2_width} {
        error "the short pulses are not pfd1's up and pfd2's dn"
    }
    list [expr {$second - $first}] $first $second [expr {$dn2_width - $up1_width}] $up1_width $dn2_width
}

# mean, sigma and the draw of largest magnitude, from a dict of draw to value
proc detectors::summary {skews} {
    set count [dict size $skews]
    if {$count < 2} {
        error "a spread needs two draws or more, not $count"
    }
    set values [dict values $skews]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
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

# the figures of one finished run in ps (skew, both offsets, the short-pulse
# difference and both short pulses) and the power in uW
proc detectors::result {folder handle} {
    set log [ngspice::finish $handle]
    set figures [ngspice::figures $log]
    foreach name {supply detectors_power_uw} {
        if {![dict exists $figures $name]} {
            error "the detector bench printed no $name in $folder"
        }
    }
    # the second reference edge, one period after the first
    set edges [skew [file join $folder detectors.dat] [dict get $figures supply] 9e-9]
    set result {}
    foreach value $edges {
        lappend result [expr {$value * 1e12}]
    }
    linsert $result 4 [dict get $figures detectors_power_uw]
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
        lassign [result $folder [start $folder]] skew offset1 offset2 difference power up1 dn2
        puts [format "offset1_ps = %.3f" $offset1]
        puts [format "offset2_ps = %.3f" $offset2]
        puts [format "skew_ps = %.3f" $skew]
        puts [format "short_up1_ps = %.2f" $up1]
        puts [format "short_dn2_ps = %.2f" $dn2]
        puts [format "short_difference_ps = %.3f" $difference]
        puts [format "power_uw = %.2f" $power]
        return
    }

    # draws run a few at a time, each in its own folder with its own seed
    set skews [dict create]
    set differences [dict create]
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
        lassign [result $folder $handle] skew - - difference
        dict set skews $seed $skew
        dict set differences $seed $difference
        puts [format "draw %d skew_ps = %.3f short_difference_ps = %.3f" $seed $skew $difference]
        flush stdout
    }
    puts [format "draws = %d" [dict size $skews]]
    foreach name {skew short_difference} values [list $skews $differences] {
        lassign [summary $values] mean sigma worst_draw worst
        puts [format "%s_mean_ps = %.3f" $name $mean]
        puts [format "%s_sigma_ps = %.3f" $name $sigma]
        puts [format "%s_worst_ps = %.3f" $name $worst]
        puts "${name}_worst_seed = $worst_draw"
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {detectors::main $argv} message]} {
        puts stderr "detectors.tcl: $message"
        exit 1
    }
}
