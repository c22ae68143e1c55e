#!/usr/bin/env tclsh
# block benches and the closed loop at one corner, for signoff:
#   tclsh benches/goshift.tcl blocks|loop|pump
# reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice measure common oscillator pump blocks loop} {
    source [file join $root benches $part.tcl]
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
