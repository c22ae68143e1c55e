#!/usr/bin/env tclsh
# block benches and the closed loop at one corner, for signoff:
#   tclsh benches/goshift.tcl blocks|loop|pump ?--schematics bias,pfd,...?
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

    # blocks that the configuration leaves out of its netlist
    switch -- [llength $args] {
        0 {}
        2 {
            lassign $args option blocks
            if {$option ne "--schematics"} {
                error "unknown option $option"
            }
            set netlist [ngspice::with_schematics $netlist [split $blocks ,] $work $root]
        }
        default {
            error "usage: goshift.tcl blocks|loop|pump ?--schematics block,block?"
        }
    }
    set netlist [ngspice::merged_netlist $netlist $work]

    switch -- $mode {
        blocks {
            # the pump bench runs beside the ring bench
            set running [pump_start]
            lassign [oscillator] band vlock kvco
            set ends [oscillator_ends $band]
            lassign [pump_offsets $running] gain offsets
            lassign [filter_values] r2 c1 c2
            model_figures $gain $kvco $r2 $c1 $c2
            pump_spur $kvco $r2 $c1 $c2
            jitter_estimate $band $vlock $kvco $gain $r2 $c1 $c2

            # the short pump runs at the temperature ends serve the spur, the
            # time model and the drift
            # The drift runs its own short run at an end that is the corner's
            # temperature, because the pump bench there runs at its picked
            # trim and the short runs at the default one.
            set pumps [model_ends $ends $gain]
            timeline_figures [file join $work curves_ends.csv] $gain $r2 $c1 $c2
            divider_check
            drift_figures $band $vlock $kvco $pumps
            foreach block {bias pfd} {
                lassign [bench $block] folder log
                pass_figures $block $log
            }
        }
        loop {
            lassign [oscillator] band vlock kvco
            # the start is taken from the pump's offset at the loop's own control voltage
            set pump [pump_short [list $::lock_code] {} $vlock]
            lassign [filter_values] r2 c1 c2
            loop_bench $band $vlock $kvco $pump $r2 $c1 $c2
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
    if {[catch {main {*}$argv} message]} {
        puts stderr "goshift.tcl: $message"
        exit 1
    }
}
