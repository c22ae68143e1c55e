#!/usr/bin/env tclsh
# the closed loop with the named blocks as transistors and the rest from
# benches/behavioural.spice, for the swap from models to circuits:
#   tclsh benches/swap.tcl CORNER ?CELL ...?
# with the vco behavioural the loop starts at its model's 0.9 V, and the
# expected offsets are the ideal ones

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0_saved $argv0
set argv0 library
source [file join $root benches goshift.tcl]
source [file join $root benches corners.tcl]
set argv0 $argv0_saved

set blocks {bias pump pfd refbuf retimer divider filter vco buffer}
set corner [lindex $argv 0]
if {$corner eq ""} {
    puts stderr "usage: tclsh benches/swap.tcl CORNER ?CELL ...?"
    exit 2
}
set transistors [lrange $argv 1 end]

# behavioural subcircuits by name
set behavioural [dict create]
set text [ngspice::read_file [file join $root benches behavioural.spice]]
set models {}
set current {}
foreach line [split $text \n] {
    if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
        set current $name
        dict set behavioural $name "$line\n"
    } elseif {$current ne ""} {
        dict append behavioural $current "$line\n"
        if {[regexp {^\.ends} $line]} {
            set current {}
        }
    } elseif {[regexp {^\.model} $line]} {
        append models "$line\n"
    }
}

set work [file join $root build swap $corner-[join [lsort $transistors] -]]
file delete -force $work
file mkdir $work
set netlist "* [join $transistors {, }] as transistors\n"
append netlist ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
append netlist $models
foreach block $blocks {
    if {$block in $transistors} {
        append netlist [ngspice::read_file [file join $root circuits $block.spice]] \n
    } else {
        append netlist [dict get $behavioural $block]
    }
}
set netlist_file [file join $work cells.in]
ngspice::write_file $netlist_file $netlist
set header_file [file join $work header.in]
ngspice::write_file $header_file [corners::header $corner]

# initial conditions only for the blocks on transistors
set conditions {}
foreach line [split [ngspice::read_file [file join $root benches loop_ic.spice]] \n] {
    if {[regexp {xdut\.x([a-z]+)\.} $line -> block] && $block ni $transistors && $block ne "filter"} {
        continue
    }
    append conditions $line \n
}
set loop_conditions [file join $work loop_ic.in]
ngspice::write_file $loop_conditions $conditions

set header $header_file
set netlist $netlist_file
set vdd [dict get [dict get $corners::table $corner] vdd]
cd $root
if {[catch {
    if {"vco" in $transistors} {
        lassign [oscillator] band vlock kvco
    } else {
        set band 0
        set vlock 0.9
    }
    set offsets {}
    set fine_step [expr {$reference_period / 640.0 * (1 + 0.032 * 8 - 0.24)}]
    for {set code 0} {$code < 32} {incr code} {
        lappend offsets [expr {($code % 8) * $fine_step + ($code / 8) * 0.25e-9}]
    }
    closed_loop $band $vlock [list list 0 $offsets]
} message]} {
    puts stderr "swap.tcl: $message"
    exit 1
}
