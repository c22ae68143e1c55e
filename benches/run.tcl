#!/usr/bin/env tclsh
# design run of a whole bench at one corner, outside the sign-off:
#   tclsh benches/run.tcl blocks|loop|pump|slope ?CORNER? ?CODES?
# the run folder is build/run/BENCH-CORNER, with the codes after it for a
# slope run; the bench prints its figures and exits non-zero only when a
# simulation or a measurement fails

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ngspice.tcl]
source [file join $root benches corners.tcl]

lassign $argv bench corner codes
if {$bench ni {blocks loop pump slope}} {
    puts stderr "usage: tclsh benches/run.tcl blocks|loop|pump|slope ?CORNER? ?CODES?"
    exit 2
}
if {$corner eq ""} {
    set corner typical
}
set settings [dict get $corners::table $corner]

set name $bench-$corner
if {$codes ne ""} {
    append name -[string map {, -} $codes]
}
set folder [file join $root build run $name]
file delete -force $folder
file mkdir $folder
set header [file join $folder header.spice]
ngspice::write_file $header [corners::header $corner]

# the bench's cells, as signoff lists them, and the kit cells they use; the
# drawn pump comes from its extraction (make extract)
set cells {bias pump pfd refbuf retimer divider filter vco buffer}
set drawn {pump}
set paths {}
set netlist "* cells for a design run\n"
foreach cell $cells {
    set path [file join $root circuits $cell.spice]
    if {$cell in $drawn} {
        set path [file join $root build extracted $cell.spice]
        if {![file exists $path]} {
            puts stderr "no extraction of $cell in build/extracted: run make extract first"
            exit 1
        }
    }
    lappend paths $path
    append netlist "* $cell\n" [ngspice::read_file $path] \n
}
ngspice::write_file [file join $folder netlist.spice] $netlist
ngspice::add_kit_cells $folder $paths netlist.spice

set env(SIGNOFF_HEADER) $header
set env(SIGNOFF_NETLIST) [file join $folder netlist.spice]
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_CORNER) $corner
set env(SIGNOFF_PROCESS) [dict get $settings process]
set env(SIGNOFF_VDD) [dict get $settings vdd]
set env(SIGNOFF_TEMP) [dict get $settings temp]
set env(SIGNOFF_SEED) 1

cd $root
set options {}
if {$bench eq "slope" && $codes ne ""} {
    set options [list --codes $codes]
}
set status [catch {exec tclsh [file join $root benches goshift.tcl] $bench {*}$options >@ stdout 2>@ stderr}]
puts "run folder: $folder"
exit $status
