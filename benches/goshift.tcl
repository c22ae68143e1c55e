#!/usr/bin/env tclsh
# block benches and the closed loop at one corner, for signoff:
#   tclsh benches/goshift.tcl blocks|loop|pump|slope ?--schematics bias,pfd,...? ?--codes 0,16,31?
# reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice measure common oscillator pump blocks loop timeline noise drift} {
    source [file join $root benches $part.tcl]
}

proc main {mode args} {
    global root header netlist work vdd
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set work [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    cd $root
    set started [clock milliseconds]

    # blocks that the configuration leaves out of its netlist, and the codes
    # of a slope run
    if {[llength $args] % 2} {
        error "usage: goshift.tcl blocks|loop|pump|slope ?--schematics block,block? ?--codes code,code?"
    }
    set codes {0 16 31}
    foreach {option value} $args {
        switch -- $option {
            --schematics {
                set netlist [ngspice::with_schematics $netlist [split $value ,] $work $root]
            }
            --codes {
                set codes [split $value ,]
            }
            default {
                error "unknown option $option"
            }
        }
    }
    set netlist [ngspice::merged_netlist $netlist $work]

    switch -- $mode {
        blocks {
            # The settled pump runs make this the longest bench for its
            # minutes, so its runs go ahead of the pump samples'. The bias
            # and detector benches run beside the ring bench, and the pump,
            # held at the ring's lock voltage, beside the ends.
            set ngspice::first 1
            set side {}
            foreach block {bias pfd} {
                lappend side [bench_start $block]
            }
            lassign [oscillator] band vlock kvco
            foreach running $side {
                lassign [bench_finish $running] folder log
                pass_figures [lindex $running 0] $log
            }
            set running [pump_start $vlock]
            set ends [oscillator_ends $band]

            # The clock path decks run beside the pump bench's first pass,
            # since behind the settled runs they waited minutes for slots.
            # The settled runs at the corner's temperature and at the ends
            # start at the trim of that first pass, the divider runs beside
            # them and the second pass, and the noise runs, which take the
            # second pass's offsets, beside the settled runs.
            set decks [drift_decks $band $vlock $kvco]
            set settled [settled_start $vlock $ends {*}[pump_early_plan $running]]
            divider_check
            lassign [pump_offsets $running] gain offsets
            set noise [jitter_runs $band $vlock $offsets]
            set settled [settled_finish $settled]
            pump_slope_figures [dict get $settled corner]
            set corner [dict get $settled corner]
            pump_agreement $corner $::pump_first_readings {0 17} $::pump_repeat_spread

            # The second pass reads each code in its first period after a
            # change of one unit, so it is compared but not bounded.
            report short_run_second_pass_ps [expr {1e12 * [measure::largest_difference \
                [dict get $corner offsets] [pump_code_dict $offsets] $::drift_codes]}]
            lassign [filter_values $vlock $ends] r2 c1 c2
            model_slopes $kvco $r2 $c1 $c2
            pump_spur $kvco $r2 $c1 $c2
            # the jitter takes each of its codes' slope and offset
            jitter_models $noise $kvco $r2 $c1 $c2

            # the settled runs serve the spur, the steps, the time model and
            # the drift at the ends, each at its end's lock voltage
            set pumps [model_ends $ends $offsets $settled]
            set window [drift_window]
            if {$window eq ""} {
                puts "the time model is not run without a control window, so ramp_headroom_mv and ramp_unlocks get no value and their rows fail"
            } else {
                timeline_figures [file join $work curves_ends.csv] $r2 $c1 $c2 $window
            }
            drift_figures $decks $pumps
        }
        loop {
            # the loop's runs follow one another and set the length of the
            # whole sign-off, so they take no slot
            set ngspice::slotted 0
            lassign [oscillator] band vlock kvco
            # the start is taken from the pump's offset at the loop's own
            # control voltage, and the gain from the slope about the lock code;
            # the pump run shares the wall clock with the trial run
            set running [pump_short_start [list $::lock_code] {} $vlock [list $::lock_code]]
            set trial [loop_trial $band $vlock]
            set pump [pump_short_finish $running]
            lassign [filter_values $vlock] r2 c1 c2
            loop_bench $band $vlock $kvco $pump $trial $r2 $c1 $c2
        }
        pump {
            # no row of this bench takes the slopes, which the blocks bench
            # measures for the model
            lassign [ring_lock] band vlock
            pump_offsets [pump_start $vlock]
            if {![pump_sample]} {
                pump_window {}
                lassign [window_levels] low - high
                report window_plan_low_v $low
                report window_plan_high_v $high
            }
        }
        slope {
            pump_slope_deck $codes
        }
        default {
            error "mode must be blocks, loop, pump or slope, not $mode"
        }
    }
    report run_minutes [expr {([clock milliseconds] - $started) / 60000.0}]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {main {*}$argv} message]} {
        puts stderr "goshift.tcl: $message"
        exit 1
    }
}
