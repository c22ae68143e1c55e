#!/usr/bin/env tclsh
# tuning curves of every band at a corner's own temperature and at both
# temperature ends, outside signoff:
#   tclsh benches/curves.tcl CORNER
# writes tests/cases/curves_CORNER.csv; the runs are under build/curves/CORNER

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice corners measure common oscillator} {
    source [file join $root benches $part.tcl]
}

proc curves_main {corner} {
    global root header netlist work vdd env cold_temperature hot_temperature band_zero_guess
    set settings [dict get $corners::table $corner]
    set vdd [dict get $settings vdd]
    set work [file join $root build curves $corner]
    file mkdir $work

    set header [file join $work header.in]
    ngspice::write_file $header [corners::header $corner]
    set netlist [file join $work cells.in]
    set text "* cells for the ring bench\n"
    foreach cell {vco divider retimer buffer} {
        append text [ngspice::read_file [file join $root circuits $cell.spice]] \n
    }
    ngspice::write_file $netlist $text

    lassign [window_levels] low preset top
    set levels [list $low 0.65 0.8 $preset 1.0 1.15 $top]
    set temperatures [lsort -unique -real [list [dict get $settings temp] $cold_temperature $hot_temperature]]

    # two runs at once, each on one thread
    set points {}
    set running {}
    foreach temperature $temperatures {
        set plan {}
        for {set band 0} {$band < 16} {incr band} {
            foreach vctrl $levels {
                lappend plan [list $temperature $band $vctrl]
            }
        }
        if {[llength $running] == 2} {
            lassign [bench_finish [lindex $running 0]] folder -
            lappend points {*}[ring_points $folder]
            set running [lrange $running 1 end]
        }
        lappend running [ring_start ring_$temperature $plan $band_zero_guess]
    }
    foreach each $running {
        lassign [bench_finish $each] folder -
        lappend points {*}[ring_points $folder]
    }

    set path [file join $root tests cases curves_$corner.csv]
    write_curves $path $points \
        "benches/curves.tcl $corner: ring bench (benches/vco.sp) on the schematic, [dict get $settings process] at [dict get $settings vdd] V"
    puts "wrote $path"
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/curves.tcl CORNER"
    exit 2
}
if {[catch {curves_main [lindex $argv 0]} message]} {
    puts stderr "curves.tcl: $message"
    exit 1
}
