#!/usr/bin/env tclsh
# block benches and the closed loop at one corner, for signoff:
#   tclsh benches/goshift.tcl blocks|loop|pump
# reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ngspice.tcl]
source [file join $root benches measure.tcl]

set target_frequency 1.0e9
set reference_period 20e-9
set divide_ratio 20
set lock_code 19
set lock_trim 7
set lock_cycles 100
set settled_cycles 16
set phase_error 0.5e-9
set code_lsb 31.25e-12
set loop_conditions [file join $root benches loop_ic.spice]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc bench_start {name} {
    global root header netlist work
    set folder [file join $work $name]
    ngspice::prepare $folder $header $netlist
    ngspice::add_kit_cells $folder [list [file join $root benches $name.sp]]
    list $name $folder [clock milliseconds] [ngspice::start $folder [file join $root benches $name.sp]]
}

proc bench_finish {running} {
    lassign $running name folder started handle
    set log [ngspice::finish $handle]
    # the log's last write marks the end, also for a run collected late
    set finished [file mtime [lindex $handle 2]]
    report ${name}_run_s [expr {max($finished - $started / 1000, 0)}]
    return [list $folder $log]
}

proc bench {name} {
    bench_finish [bench_start $name]
}

# figures a deck measures itself, as the deck names them and as reported
set deck_figures {
    bias {ibias_ua ibias_ua ibias_cold_ua ibias_cold_ua ibias_hot_ua ibias_hot_ua
        ibias_supply_pct ibias_supply_pct ibias_off_na ibias_off_na startup_ns bias_startup_ns
        power_uw bias_power_uw}
    pfd {pfd_reset_ps pfd_reset_ps pfd_skew_ps pfd_skew_ps pfd_delay_ps pfd_delay_ps
        pfd_cross_ps pfd_cross_ps}
    retimer {fdiv_spacing_ps fdiv_spacing_ps retimer_clk_to_q_ps retimer_clk_to_q_ps
        setup_ps retimer_setup_ps hold_ps retimer_hold_ps retimer_power_uw retimer_power_uw}
    refbuf {refbuf_delay_ps refbuf_delay_ps refbuf_rise_ps refbuf_rise_ps refbuf_power_uw refbuf_power_uw}
    buffer {buffer_delay_ps buffer_delay_ps buffer_rise_ps buffer_rise_ps buffer_fall_ps buffer_fall_ps
        buffer_power_mw buffer_power_mw}
    divider {divider_delay_ps divider_delay_ps divider_power_uw divider_power_uw
        divider_fmax_ghz divider_fmax_ghz}
    vco {vco_power_mw vco_power_mw}
    pump {}
}

proc pass_figures {name log} {
    global deck_figures
    set figures [ngspice::figures $log]
    foreach {printed reported} [dict get $deck_figures $name] {
        if {![dict exists $figures $printed]} {
            error "the $name bench printed no $printed"
        }
        report $reported [dict get $figures $printed]
    }
}

proc rising_edges {path column level} {
    set columns [measure::read_columns $path]
    measure::crossings [lindex $columns 0] [lindex $columns $column] $level rise
}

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

# pump bench: every code's locked offset, the pump gain and the steps

proc pump_offsets {{running {}}} {
    global vdd code_lsb
    if {$running eq ""} {
        set running [bench_start pump]
    }
    lassign [bench_finish $running] folder log
    pass_figures pump $log
    lassign [measure::read_columns [file join $folder pump_current.dat]] time current
    lassign [measure::read_columns [file join $folder pump_edges.dat]] edge_time reference divider
    set reference_edges [measure::crossings $edge_time $reference [expr {$vdd / 2}] rise]
    set divider_edges [measure::crossings $edge_time $divider [expr {$vdd / 2}] rise]

    set codes [dict create]
    set gain_points {}
    foreach line [split [string trim [ngspice::read_file [file join $folder pump_schedule.txt]]] \n] {
        set kind [lindex $line 0]
        lassign [lrange $line 1 2] start stop
        set charge [measure::integral $time $current $start $stop]
        set inside {}
        foreach edge $reference_edges {
            if {$edge >= $start && $edge < $stop} {
                lappend inside $edge
            }
        }
        if {[llength $inside] != 1} {
            error "period $start to $stop holds [llength $inside] reference edges"
        }
        set lead [lindex [measure::phase_errors $inside $divider_edges 20e-9] 0]
        if {$kind eq "GAIN"} {
            lappend gain_points [list $lead $charge]
        } elseif {[string is integer -strict $kind]} {
            dict set codes $kind [list $lead $charge]
        } else {
            error "unreadable line in pump_schedule.txt: $line"
        }
    }
    set gain [measure::pump_gain $gain_points]
    report icp_ua [expr {$gain * 1e6}]

    set offsets {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $codes $code]} {
            error "the pump bench has no period for code $code"
        }
        lassign [dict get $codes $code] lead charge
        set offset [measure::locked_offset $lead $charge $gain]
        report [format offset_%02d_ps $code] [expr {$offset * 1e12}]
        lappend offsets $offset
    }
    set dnl [measure::dnl $offsets [expr {32 * $code_lsb}]]
    report dnl_lsb [expr {abs([measure::worst $dnl])}]
    return [list $gain $offsets]
}

# divider from every start state

proc divider_check {} {
    global vdd divide_ratio
    lassign [bench divider] folder log
    pass_figures divider $log
    set bad 0
    set states [split [string trim [ngspice::read_file [file join $folder divider_states.txt]]] \n]
    if {[llength $states] == 0} {
        error "the divider bench ran no states"
    }
    set states [lsearch -all -inline -regexp $states {^\s*[01]+\s*$}]
    if {[llength $states] == 0} {
        error "the divider bench listed no states"
    }
    foreach state $states {
        set state [string trim $state]
        set columns [measure::read_columns [file join $folder divider_s$state.dat]]
        lassign $columns time out clock
        set output_edges [measure::crossings $time $out [expr {$vdd / 2}] rise]
        set clock_edges [measure::crossings $time $clock [expr {$vdd / 2}] rise]
        # the first period may still be wrong, every later one must not
        if {[llength $output_edges] < 2} {
            incr bad
            continue
        }
        set counts [measure::period_counts $clock_edges $output_edges]
        if {[llength $counts] > 1} {
            set counts [lrange $counts 1 end]
        }
        foreach count $counts {
            if {$count != $divide_ratio} {
                incr bad
                break
            }
        }
    }
    report divider_states [llength $states]
    report divider_wrong_states $bad
}

# filter values at the corner, loaded by the ring

proc filter_values {} {
    global vdd
    lassign [bench filter] folder log
    lassign [measure::read_columns [file join $folder filter_low.dat]] - real_low imaginary_low omega_low
    lassign [measure::read_columns [file join $folder filter_high.dat]] - real_high imaginary_high omega_high
    set total [expr {[lindex $imaginary_low 0] / [lindex $omega_low 0]}]
    set c1 [expr {[lindex $imaginary_high 0] / [lindex $omega_high 0]}]
    set r2 [expr {1.0 / [lindex $real_high 0]}]
    set c2 [expr {$total - $c1}]
    report filter_r2_kohm [expr {$r2 / 1e3}]
    report filter_c1_pf [expr {$c1 * 1e12}]
    report filter_c2_pf [expr {$c2 * 1e12}]
    report filter_ratio [expr {$c2 / $c1}]

    lassign [measure::read_columns [file join $folder filter_preset.dat]] time vctrl zero
    set settled [measure::settle_time $time $zero [lindex $zero end] 0.005]
    report preset_settle_us [expr {($settled - 100e-9) * 1e6}]
    report preset_v [lindex $zero end]
    return [list $r2 $c1 $c2]
}

proc model_figures {gain kvco r2 c1 c2} {
    global root
    set output [exec python3 -m model.loop --icp $gain --kvco $kvco --r2 $r2 --c1 $c1 --c2 $c2 \
        --bandwidth 1.5e6 2>@ stderr]
    foreach line [split $output \n] {
        puts $line
    }
}

# closed loop on transistors

proc loop_params {folder band vlock pumps_on ref_delay release tstop} {
    global lock_code lock_trim
    set text ".param band0=[expr {$band & 1}] band1=[expr {($band >> 1) & 1}]"
    append text " band2=[expr {($band >> 2) & 1}] band3=[expr {($band >> 3) & 1}]\n"
    append text ".param coarse=[expr {$lock_code / 8}] fine=[expr {$lock_code % 8}]\n"
    append text ".param trim0=[expr {$lock_trim & 1}] trim1=[expr {($lock_trim >> 1) & 1}]"
    append text " trim2=[expr {($lock_trim >> 2) & 1}] trim3=[expr {($lock_trim >> 3) & 1}]\n"
    append text ".param vlock=$vlock pumps_on=$pumps_on\n"
    append text ".param ref_delay=$ref_delay release=$release tstop=$tstop\n"
    ngspice::write_file [file join $folder loop_params.spice] $text
}

proc loop_run {name band vlock pumps_on ref_delay release tstop} {
    global root header netlist work loop_conditions
    set folder [file join $work $name]
    ngspice::prepare $folder $header $netlist
    file copy -force [file join $root circuits goshift.spice] [file join $folder goshift.spice]
    file copy -force $loop_conditions [file join $folder loop_ic.spice]
    ngspice::add_kit_cells $folder [list [file join $root benches loop.sp] [file join $root circuits goshift.spice]]
    loop_params $folder $band $vlock $pumps_on $ref_delay $release $tstop
    set started [clock milliseconds]
    ngspice::run $folder [file join $root benches loop.sp]
    report ${name}_run_s [expr {([clock milliseconds] - $started) / 1000.0}]
    return $folder
}

# the reference is placed from the ideal offset of the lock code, and the
# settled offset is compared with the pump bench's afterwards
proc closed_loop {band vlock pump_result} {
    global vdd lock_code lock_cycles settled_cycles phase_error reference_period divide_ratio
    set locked [expr {($lock_code % 8) * $reference_period / 640.0 + ($lock_code / 8) * 0.25e-9}]

    # free run with the detectors held, to find the first divider edge
    set trial_delay 2e-9
    set folder [loop_run loop_start $band $vlock 0 $trial_delay 0 45e-9]
    set path [file join $folder loop_edges.dat]
    set reference_edges [rising_edges $path 1 [expr {$vdd / 2}]]
    set divider_edges [rising_edges $path 2 [expr {$vdd / 2}]]
    if {[llength $reference_edges] == 0 || [llength $divider_edges] == 0} {
        error "no reference or divider edge in the first 45 ns"
    }
    set input_delay [expr {[lindex $reference_edges 0] - $trial_delay - 250e-12}]
    set first [lindex $divider_edges 0]
    set ref_delay [expr {$first + $locked + $phase_error - $input_delay - 250e-12}]
    set release [expr {max($first - 3e-9, 0.2e-9)}]
    set tstop [expr {$ref_delay + $lock_cycles * $reference_period}]

    set folder [loop_run loop $band $vlock 1 $ref_delay $release $tstop]
    set path [file join $folder loop_edges.dat]
    set columns [measure::read_columns $path]
    lassign $columns time reference divider clock
    set reference_edges [measure::crossings $time $reference [expr {$vdd / 2}] rise]
    set divider_edges [measure::crossings $time $divider [expr {$vdd / 2}] rise]
    set clock_edges [measure::crossings $time $clock [expr {$vdd / 2}] rise]
    set errors [measure::phase_errors $reference_edges $divider_edges $reference_period]
    set table "time_s lead_s\n"
    foreach edge $reference_edges error $errors {
        append table "$edge $error\n"
    }
    ngspice::write_file [file join $folder loop_phase.txt] $table
    set last [lrange $errors end-[expr {$settled_cycles - 1}] end]
    report first_error_ps [expr {[lindex $errors 0] * 1e12}]
    report lock_wander_ps [expr {[measure::wander $last] * 1e12}]
    report count_error [measure::count_error $clock_edges $reference_edges $settled_cycles $divide_ratio]
    set mean 0.0
    foreach value $last {
        set mean [expr {$mean + $value / [llength $last]}]
    }
    report static_offset_ps [expr {$mean * 1e12}]

    lassign [measure::read_columns [file join $folder loop_supply.dat]] time vctrl supply
    set start [lindex $reference_edges end-$settled_cycles]
    set stop [lindex $reference_edges end]
    set charge [measure::integral $time $supply $start $stop]
    report power_mw [expr {-$vdd * $charge / ($stop - $start) * 1e3}]
    report vctrl_final_v [lindex $vctrl end]

    lassign [{*}$pump_result] gain offsets
    set expected [lindex $offsets $lock_code]
    report pump_offset_ps [expr {$expected * 1e12}]
    report offset_difference_ps [expr {($mean - $expected) * 1e12}]
}

proc main {mode} {
    global root header netlist work vdd
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set work [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    cd $root
    set started [clock milliseconds]

    switch -- $mode {
        blocks {
            lassign [oscillator] band vlock kvco
            lassign [pump_offsets] gain offsets
            lassign [filter_values] r2 c1 c2
            model_figures $gain $kvco $r2 $c1 $c2
            divider_check
            foreach block {bias pfd retimer refbuf buffer} {
                lassign [bench $block] folder log
                pass_figures $block $log
            }
        }
        loop {
            lassign [oscillator] band vlock kvco
            set pump [bench_start pump]
            closed_loop $band $vlock [list pump_offsets $pump]
        }
        pump {
            pump_offsets
        }
        default {
            error "mode must be blocks, loop or pump, not $mode"
        }
    }
    report run_minutes [expr {([clock milliseconds] - $started) / 60000.0}]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr "goshift.tcl: $message"
        exit 1
    }
}
