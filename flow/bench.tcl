#!/usr/bin/env tclsh
# the logic from RTL to routed layout with the stock flow, then its slack and
# route figures; in signoff the run lands in SIGNOFF_DIR, by hand in build/flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common.tcl]
source [file join $root flow figures.tcl]

proc main {} {
    global root env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # the flow's own output stays in its log, away from the figures
    set started [clock milliseconds]
    if {[catch {exec make -f [file join $root flow Makefile] WORK=$work all >& $log}]} {
        puts stderr "flow failed, the end of $log:"
        puts stderr [exec tail -n 30 $log]
        exit 1
    }
    report flow_run_s [expr {([clock milliseconds] - $started) / 1000.0}]

    set design [file join sky130hd ctrl base]
    set reports [file join $work reports $design]
    set logs [file join $work logs $design]
    dict for {name value} [flowfigures::collect $reports $logs {slow fast}] {
        report $name $value
    }

    set final [file join $logs 6_report.json]
    set instances [flowfigures::metric $final finish__design__instance__count__stdcell]
    set taps [flowfigures::metric $final finish__design__instance__count__class:tap_cell]
    report cells [expr {$instances - $taps}]
    report die_area_um2 [flowfigures::metric $final finish__design__die__area]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
