#!/usr/bin/env tclsh
# hand run of one block deck at one corner, outside signoff:
#   tclsh benches/sim.tcl DECK ?CORNER? ?CELL ...? ?-temp T? ?-vdd V?
# cells come from circuits/CELL.spice (default: the deck's own block) with
# the kit's standard cells; the run folder is build/sim/DECK-CORNER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ngspice.tcl]
source [file join $root benches corners.tcl]

set temp {}
set vdd {}
set words {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -temp {set temp [lindex $argv [incr index]]}
        -vdd {set vdd [lindex $argv [incr index]]}
        default {lappend words $word}
    }
}
lassign $words deck corner
if {$deck eq ""} {
    puts stderr "usage: tclsh benches/sim.tcl DECK ?CORNER? ?CELL ...? ?-temp T? ?-vdd V?"
    exit 2
}
if {$corner eq ""} {
    set corner typical
}
set cells [lrange $words 2 end]
if {[llength $cells] == 0} {
    set cells [list $deck]
}

set folder [file join $root build sim $deck-$corner]
file mkdir $folder
set header [file join $folder header.in]
ngspice::write_file $header [corners::header $corner $temp $vdd]
set netlist "* cells for a hand run\n"
append netlist ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
foreach cell $cells {
    append netlist [ngspice::read_file [file join $root circuits $cell.spice]] \n
}
set cells_file [file join $folder cells.in]
ngspice::write_file $cells_file $netlist
ngspice::prepare $folder $header $cells_file
ngspice::add_kit_cells $folder [list [file join $root benches $deck.sp]]

if {[catch {ngspice::run $folder [file join $root benches $deck.sp]} log]} {
    puts stderr $log
    exit 1
}
dict for {name value} [ngspice::figures $log] {
    puts "$name = $value"
}
puts "log: [file join $folder $deck.log]"
