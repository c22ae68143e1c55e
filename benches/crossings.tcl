#!/usr/bin/env tclsh
# block benches once at one crossing of the ranges, outside the sign-off:
#   tclsh benches/crossings.tcl CROSSING ?FOLDER? ?-blocks ring,pump,...?
# CROSSING is a row of benches/corners.tcl; the run folder is
# build/crossings/CROSSING unless FOLDER is given. The script exits non-zero
# when a simulation or a measurement fails, not when a figure misses its row.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches corners.tcl]
source [file join $root benches goshift.tcl]

set crossing_parts {bias pfd ring filter divider clock pump}

# every name = value line printed is kept for the summary, the model's
# figures among them
namespace eval printed {
    variable text ""
}

proc printed::transform {command handle args} {
    variable text
    switch -- $command {
        initialize {
            return {initialize finalize write}
        }
        write {
            set data [lindex $args 0]
            append text $data
            return $data
        }
    }
}

# figure, the rows it bears on, and the limit to read it against: min, max,
# within, the control window, at least another figure, or none
set crossing_rows {
    range_low_ghz {range_low max 0.9}
    range_high_ghz {range_high min 1.1}
    band_overlap_pct {band_overlap min 0.1}
    target_reach_margin_pct {{range_low, range_high (searched band's reach past 1.0 GHz)} min 0}
    lock_band {{band_cross_temperature (band chosen here)} none}
    search_fail {{lock, count (band search count within 107 to 154)} max 0}
    lock_vctrl_v {{ramp_headroom (lock point inside the control window)} window}
    kvco_mhz_per_v {{bandwidth, phase_margin (oscillator gain)} none}
    vco_power_mw {{power (stated at typical only)} none}
    bandwidth_mhz {bandwidth within {1.0 2.5}}
    phase_margin_deg {phase_margin min 55}
    r2_for_bandwidth_kohm {{bandwidth_typical (R2 for 1.5 MHz here)} none}
    spur_dbc {spur max -35}
    spur_code {spur none}
    icp_ua {{bandwidth (pump gain)} none}
    dnl_predicted_lsb {{dnl (predicted from the segment ends after the trim pick)} max 0.5}
    trim_predicted {dnl none}
    offset_*_ps {{dnl, phase_drift (locked offset at trim 7)} none}
    capture_margin_ps {capture_margin min 150}
    retimer_setup_ps {capture_margin none}
    retimer_hold_ps {capture_margin none}
    retimer_clk_to_q_ps {phase_drift none}
    retimer_power_uw {{power (stated at typical only)} none}
    fdiv_spacing_ps {{dnl (coarse step of one period)} none}
    clock_frequency_ghz {{capture_margin (ring tuned to 1.0 GHz)} none}
    clock_period_ps {capture_margin none}
    clock_skew_ps {phase_drift none}
    buffer_delay_ps {phase_drift none}
    buffer_rise_ps {jitter none}
    buffer_fall_ps {jitter none}
    buffer_power_mw {{power (stated at typical only)} none}
    divider_delay_ps {{phase_drift, capture_margin} none}
    divider_fall_delay_ps {capture_margin none}
    divider_power_uw {{power (stated at typical only)} none}
    divider_fmax_ghz {{count (divides at the ring's highest frequency)} above range_high_ghz}
    divider_states {count none}
    divider_wrong_states {count max 0}
    divider_settle_steps {{count (illegal states leave within one output period)} max 10}
    refbuf_delay_ps {phase_drift none}
    refbuf_rise_ps {jitter none}
    refbuf_power_uw {{power (stated at typical only)} none}
    filter_r2_kohm {{bandwidth, phase_margin} none}
    filter_c1_pf {{bandwidth, phase_margin, spur} none}
    filter_c2_pf {{bandwidth, phase_margin} none}
    filter_ratio {phase_margin none}
    filter_r2_*_kohm {{bandwidth_cold, bandwidth_hot} none}
    filter_c2_*_pf {{bandwidth_cold, bandwidth_hot} none}
    preset_settle_us {{lock (start from preset)} none}
    preset_v {{lock (start from preset)} none}
    ibias_ua {{bandwidth (pump current)} none}
    ibias_cold_ua {{bandwidth (pump current at -40 C)} none}
    ibias_hot_ua {{bandwidth (pump current at 125 C)} none}
    ibias_supply_pct {{bandwidth (pump current against supply)} none}
    ibias_off_na {{lock (bias off while disabled)} none}
    bias_startup_ns {{lock (bias starts from a slow supply ramp within the 4 us run)} max 4000}
    bias_power_uw {{power (stated at typical only)} none}
    pfd_reset_ps {{dnl, spur (detector reset pulse)} none}
    pfd_skew_ps {dnl none}
    pfd_delay_ps {phase_drift none}
    pfd_cross_ps {dnl none}
    *_run_s {{none (run time)} none}
}

proc crossing_row {name} {
    global crossing_rows
    dict for {pattern row} $crossing_rows {
        if {[string match $pattern $name]} {
            return $row
        }
    }
    return {}
}

# limit of one figure in words
proc crossing_limit {name figures} {
    global vdd window_low window_margin
    lassign [crossing_row $name] rows kind limit
    switch -- $kind {
        min {
            set words "at least $limit"
        }
        max {
            set words "at most $limit"
        }
        within {
            set words "[lindex $limit 0] to [lindex $limit 1]"
        }
        window {
            set words "$window_low to [expr {$vdd - $window_margin}]"
        }
        above {
            set words "at least $limit"
            if {[dict exists $figures $limit]} {
                append words " ([format %.4g [dict get $figures $limit]])"
            }
        }
        none {
            set words "none of its own"
        }
        default {
            set rows "not listed"
            set words ""
        }
    }
    list $rows $words
}

# reach past 1.0 GHz of the band that the search picks, from the ring run's
# points, kept also when the lock point cannot be solved
proc crossing_reach {} {
    global work target_frequency
    set folder [file join $work vco]
    if {![file exists [file join $folder vco_points.txt]]} {
        error "the ring bench left no points"
    }
    set table [band_table [vco_curves $folder]]
    set at_preset [dict create]
    dict for {band row} $table {
        dict set at_preset $band [lindex $row 0]
    }
    lassign [dict get $table [measure::bracket_band $at_preset $target_frequency]] - bottom upper
    report target_reach_margin_pct [measure::reach_margin $bottom $upper $target_frequency]
}

# buffer, retimer and reference buffer at the crossing, and the capture margin
proc crossing_clock {band vlock kvco} {
    set point [format ".param band0=%d band1=%d band2=%d band3=%d vstart=%.6f kvco=%.6e\n" \
        [expr {$band & 1}] [expr {($band >> 1) & 1}] [expr {($band >> 2) & 1}] \
        [expr {($band >> 3) & 1}] $vlock $kvco]
    set results [drift_runs [list \
        [list buffer buffer_crossing {} [dict create clock_point.spice $point]] \
        [list retimer retimer_crossing {}] \
        [list refbuf refbuf_crossing {}]]]
    foreach {run name reported} {
        refbuf_crossing refbuf_delay_ps refbuf_delay_ps
        refbuf_crossing refbuf_rise_ps refbuf_rise_ps
        refbuf_crossing refbuf_power_uw refbuf_power_uw
        buffer_crossing buffer_delay_ps buffer_delay_ps
        buffer_crossing buffer_rise_ps buffer_rise_ps
        buffer_crossing buffer_fall_ps buffer_fall_ps
        buffer_crossing buffer_power_mw buffer_power_mw
        buffer_crossing clock_frequency_ghz clock_frequency_ghz
        buffer_crossing clock_period_ps clock_period_ps
        buffer_crossing clock_skew_ps clock_skew_ps
        buffer_crossing fdiv_spacing_ps fdiv_spacing_ps
        buffer_crossing retimer_delay_ps retimer_clk_to_q_ps
        buffer_crossing retimer_power_uw retimer_power_uw
        buffer_crossing divider_rise_ps divider_delay_ps
        buffer_crossing divider_fall_ps divider_fall_delay_ps
        buffer_crossing divider_power_uw divider_power_uw
    } {
        report $reported [drift_value $results $run $name]
    }

    set window {}
    foreach name {setup_rise hold_rise setup_fall hold_fall} {
        lappend window [expr {[drift_value $results retimer_crossing retimer_${name}_ps] * 1e-12}]
    }
    report retimer_setup_ps [expr {max([lindex $window 0], [lindex $window 2]) * 1e12}]
    report retimer_hold_ps [expr {max([lindex $window 1], [lindex $window 3]) * 1e12}]
    set margin [measure::capture_margin \
        [expr {[drift_value $results buffer_crossing clock_period_ps] * 1e-12}] \
        [expr {[drift_value $results buffer_crossing divider_rise_ps] * 1e-12}] \
        [expr {[drift_value $results buffer_crossing divider_fall_ps] * 1e-12}] {*}$window]
    report capture_margin_ps [expr {$margin * 1e12}]
}

# Short pump run at the lock point in the pump bench's first-pass order, so
# that every segment end is read after a one-unit change, and the trim that
# those ends pick.
proc crossing_pump {hold} {
    global pump_first_codes pump_trim_step lock_trim code_lsb
    set short [pump_short [concat 0 $pump_first_codes] {} $hold]
    report icp_ua [expr {[dict get $short gain] * 1e6}]
    set ends [dict create]
    foreach {code offset} [lsort -integer -stride 2 -index 0 [dict get $short offsets]] {
        report [format offset_%02d_ps $code] [expr {$offset * 1e12}]
        if {$code % 8 == 0 || $code % 8 == 7} {
            dict set ends $code $offset
        }
    }
    set trims {}
    for {set trim 0} {$trim < 16} {incr trim} {
        lappend trims [expr {1 + $pump_trim_step * ($trim - 7.5)}]
    }
    lassign [measure::trim_pick $ends [lindex $trims $lock_trim] $trims \
        [expr {32 * $code_lsb}]] trim predicted
    report trim_predicted $trim
    report dnl_predicted_lsb $predicted
    return $short
}

proc crossing_main {crossing folder parts} {
    global root header netlist work vdd env crossing_parts
    if {![dict exists $corners::table $crossing]} {
        error "unknown crossing $crossing, one of [dict keys $corners::table]"
    }
    foreach part $parts {
        if {$part ni $crossing_parts} {
            error "unknown block $part, one of $crossing_parts"
        }
    }
    set settings [dict get $corners::table $crossing]
    set vdd [dict get $settings vdd]
    if {$folder eq ""} {
        set folder [file join $root build crossings $crossing]
    }
    set work [file normalize $folder]
    file delete -force $work
    file mkdir $work

    # cells as the blocks bench takes them, the drawn pump from its extraction
    set header [file join $work header.spice]
    ngspice::write_file $header [corners::header $crossing]
    set text "* cells for a crossing run\n"
    set paths {}
    foreach cell {bias pump pfd refbuf retimer divider filter vco buffer} {
        set path [file join $root circuits $cell.spice]
        if {$cell eq "pump"} {
            set path [file join $root build extracted pump.spice]
            if {![file exists $path]} {
                error "no extraction of the pump in build/extracted: run make extract first"
            }
        }
        lappend paths $path
        append text "* $cell\n" [ngspice::read_file $path] \n
    }
    set listed [file join $work netlist.spice]
    ngspice::write_file $listed $text
    ngspice::add_kit_cells $work $paths netlist.spice
    set netlist [ngspice::merged_netlist $listed $work]
    foreach {name value} [list CORNER $crossing PROCESS [dict get $settings process] VDD $vdd \
            TEMP [dict get $settings temp] SEED 1 HEADER $header NETLIST $netlist DIR $work] {
        set env(SIGNOFF_$name) $value
    }
    cd $root
    puts "crossing $crossing: [dict get $settings process], $vdd V, [dict get $settings temp] C,\
        resistors and capacitors [dict get $settings rescap]; pump extracted, other blocks schematic;\
        run folder $work"

    set failures {}
    set started [clock milliseconds]

    # bias and detector beside the ring, three runs at most
    set running {}
    foreach block {bias pfd} {
        if {$block in $parts} {
            lappend running [bench_start $block]
        }
    }
    set lock {}
    if {"ring" in $parts || "clock" in $parts || "pump" in $parts || "filter" in $parts} {
        if {[catch {oscillator} result]} {
            lappend failures ring $result
        } else {
            set lock $result
        }
        if {[catch crossing_reach message]} {
            lappend failures ring $message
        }
    }
    foreach each $running {
        set block [lindex $each 0]
        if {[catch {lassign [bench_finish $each] - log; pass_figures $block $log} message]} {
            lappend failures $block $message
        }
    }

    set filter {}
    if {"filter" in $parts || "pump" in $parts} {
        # the filter is read at the lock voltage
        if {[llength $lock] != 3} {
            lappend failures filter "no lock voltage from the ring bench"
        } elseif {[catch {filter_values [lindex $lock 1]} result]} {
            lappend failures filter $result
        } else {
            set filter $result
        }
    }
    if {"divider" in $parts && [catch divider_check message]} {
        lappend failures divider $message
    }
    if {"clock" in $parts} {
        if {$lock eq ""} {
            lappend failures clock "no lock point from the ring, so the clock path was not run"
        } elseif {[catch {crossing_clock {*}$lock} message]} {
            lappend failures clock $message
        }
    }

    # pump at the ring's lock point, then the model with this crossing's blocks
    if {"pump" in $parts} {
        set hold [expr {$lock eq "" ? "" : [lindex $lock 1]}]
        if {[catch {crossing_pump $hold} short]} {
            lappend failures pump $short
        } elseif {$lock ne "" && $filter ne ""} {
            lassign $lock - - kvco
            lassign $filter r2 c1 c2
            if {[catch {
                model_figures [dict get $short gain] $kvco $r2 $c1 $c2 {} 1.5e6
                pump_spur $kvco $r2 $c1 $c2 [dict get $short folder]
            } message]} {
                lappend failures model $message
            }
        } else {
            lappend failures model "no lock point or filter values, so the model was not run"
        }
    }
    report crossing_run_minutes [expr {([clock milliseconds] - $started) / 60000.0}]
    return $failures
}

proc crossing_summary {crossing failures} {
    set figures [ngspice::figures $printed::text]
    puts "\nfigures at $crossing with the rows they bear on"
    puts [format "%-26s %12s  %-28s %s" figure value limit rows]
    dict for {name value} $figures {
        if {[string match *_run_s $name] || $name eq "crossing_run_minutes"} {
            continue
        }
        lassign [crossing_limit $name $figures] rows limit
        puts [format "%-26s %12.6g  %-28s %s" $name $value $limit $rows]
    }
    foreach {part message} $failures {
        puts "FAILED $part: [lindex [split $message \n] 0]"
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set words {}
    set parts $crossing_parts
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "-blocks"} {
            set parts [split [lindex $argv [incr index]] ,]
        } else {
            lappend words $word
        }
    }
    if {[llength $words] < 1 || [llength $words] > 2} {
        puts stderr "usage: tclsh benches/crossings.tcl CROSSING ?FOLDER? ?-blocks [join $crossing_parts ,]?"
        exit 2
    }
    lassign $words crossing folder
    chan push stdout printed::transform
    if {[catch {crossing_main $crossing $folder $parts} failures]} {
        puts stderr "crossings.tcl: $failures"
        exit 1
    }
    crossing_summary $crossing $failures
    foreach {part message} $failures {
        puts stderr "crossings.tcl: $part: $message"
    }
    exit [expr {[llength $failures] > 0}]
}
