#!/usr/bin/env tclsh
# reference spur from ripple on the ring's own supply, outside the sign-off:
#   tclsh benches/ripple.tcl CORNER --values VALUES ?--extracted? ?--out FOLDER?
# The ring sits at its lock band and lock voltage with vctrl held, since the
# loop's bandwidth is far below the ripple. VALUES is the values.csv of a
# sign-off run of the blocks bench, whose pump spur at the same corner sets
# the ripple allowance. The run folder is build/ripple/CORNER unless FOLDER
# is given.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice corners measure common oscillator} {
    source [file join $root benches $part.tcl]
}

namespace eval ripple {
    variable amplitude 0.01
    variable frequency 50e6
    variable settle 10e-9
    variable window 100e-9
}

# edge times, one a line
proc ripple::read_edges {path} {
    if {![file exists $path]} {
        error "no edge file $path"
    }
    set edges {}
    foreach line [split [ngspice::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is double -strict $line]} {
            error "unreadable line in $path: $line"
        }
        lappend edges $line
    }
    return $edges
}

# Edge times fitted to a line plus a sine at the modulation frequency, by
# least squares on the normal equations. The phase deviation is that of the
# edges' time deviation at the carrier, and each sideband of a small phase
# modulation stands beta/2 below the carrier.
proc ripple::fit {edges modulation} {
    set count [llength $edges]
    if {$count < 8} {
        error "the ripple fit needs eight edges or more, got $count"
    }
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "not an edge time: $edge"
        }
    }
    set origin [lindex $edges 0]
    set period [expr {([lindex $edges end] - $origin) / ($count - 1)}]
    if {$period <= 0} {
        error "edges are not in time order"
    }
    if {($count - 1) * $period * $modulation < 1} {
        error "the edges span less than one modulation period"
    }

    # unknowns: offset, period and the two parts of the sine
    set omega [expr {2 * acos(-1) * $modulation}]
    set normal [lrepeat 4 [lrepeat 4 0.0]]
    set right [lrepeat 4 0.0]
    set index 0
    foreach edge $edges {
        set time [expr {$edge - $origin}]
        set row [list 1.0 [expr {double($index)}] \
            [expr {sin($omega * $edge)}] [expr {cos($omega * $edge)}]]
        for {set i 0} {$i < 4} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $time}]
            for {set j 0} {$j < 4} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
        incr index
    }
    lassign [solve $normal $right] offset fitted_period sine cosine

    set deviation [expr {hypot($sine, $cosine)}]
    set beta [expr {2 * acos(-1) * $deviation / $fitted_period}]
    if {$beta <= 0} {
        error "no phase modulation found"
    }
    dict create period $fitted_period deviation $deviation beta $beta \
        spur_dbc [expr {20 * log10($beta / 2)}]
}

# Gaussian elimination with partial pivoting
proc ripple::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / double([lindex $matrix $row $row])}]
    }
    return $result
}

# lines that model.spur prints, run from the project's root
proc ripple::model {arguments} {
    global root
    set here [pwd]
    cd $root
    set status [catch {exec python3 -m model.spur {*}$arguments 2>@1} output]
    cd $here
    if {$status} {
        error [regsub {\s*child process exited abnormally$} $output ""]
    }
    return [split $output \n]
}

proc ripple::figure {lines name} {
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && $key eq $name} {
            if {![string is double -strict $value]} {
                error "model.spur printed $name = $value"
            }
            return $value
        }
    }
    error "model.spur printed no $name"
}

# worse of the pump's spurs at -40 and 125 C at the corner, from a sign-off
# run's values; its lines are printed with the run's
proc ripple::pump_spur {values corner} {
    set lines [model [list pump --values $values --corner $corner]]
    list [figure $lines pump_spur_dbc] $lines
}

# ripple allowance and phase shift from the spur at the run's ripple
proc ripple::allowance {spur amplitude ring pump} {
    model [list allowance --ring-dbc $spur --ripple-mv [expr {1000 * $amplitude}] \
        --ring-ghz [expr {1e-9 * $ring}] --pump-dbc $pump]
}

proc ripple::start {name band vlock amplitude} {
    global root header netlist work vdd target_frequency
    variable frequency
    variable settle
    variable window
    set folder [file join $work $name]
    set deck [file join $root benches ripple.sp]
    ngspice::prepare $folder $header $netlist
    ngspice::add_kit_cells $folder [list $deck]
    set text ".param vlock=$vlock ripple=$amplitude ripple_frequency=$frequency\n"
    append text ".param guess=$target_frequency settle=$settle window=$window\n"
    foreach bit {0 1 2 3} {
        append text ".param band$bit=[expr {($band >> $bit) & 1 ? $vdd : 0}]\n"
    }
    ngspice::write_file [file join $folder ripple_point.spice] $text
    list $name $folder [clock milliseconds] [ngspice::start $folder $deck]
}

# spur of one finished run, with its edges kept beside the waveform
proc ripple::finish {running} {
    global vdd
    variable frequency
    lassign [bench_finish $running] folder -
    set edges [rising_edges [file join $folder ripple_clk_div.dat] 1 [expr {$vdd / 2.0}]]
    set path [file join $folder edges.txt]
    ngspice::write_file $path [join $edges \n]\n
    fit [read_edges $path] $frequency
}

proc ripple::main {arguments} {
    global root header netlist work vdd
    variable amplitude
    set corner ""
    set drawn {}
    set work ""
    set values ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            --extracted {
                lappend drawn vco
            }
            --out {
                if {[llength $arguments] == 0} {
                    error "--out needs a folder"
                }
                set arguments [lassign $arguments work]
                set work [file normalize $work]
            }
            --values {
                if {[llength $arguments] == 0} {
                    error "--values needs a file"
                }
                set arguments [lassign $arguments values]
                set values [file normalize $values]
            }
            -* {
                error "unknown option $word"
            }
            default {
                set corner $word
            }
        }
    }
    if {$corner eq "" || $values eq ""} {
        error "usage: tclsh benches/ripple.tcl CORNER --values VALUES ?--extracted? ?--out FOLDER?"
    }
    set settings [dict get $corners::table $corner]

    # the pump's spur first, so that a run without it stops before simulating
    lassign [ripple::pump_spur $values $corner] pump pump_lines
    set vdd [dict get $settings vdd]
    if {$work eq ""} {
        set work [file join $root build ripple $corner]
    }
    file delete -force $work
    file mkdir $work
    cd $root

    set header [file join $work header.in]
    ngspice::write_file $header [corners::header $corner]
    set netlist [file join $work cells.in]
    set text "* cells for the ripple run\n"
    set view schematic
    foreach cell {vco divider retimer buffer} {
        set path [file join $root circuits $cell.spice]
        if {$cell in $drawn} {
            set path [file join $root build extracted $cell.spice]
            set view extracted
            if {![file exists $path]} {
                error "no extraction of $cell ($path): extract it first"
            }
        }
        append text [ngspice::read_file $path] \n
    }
    ngspice::write_file $netlist $text
    set netlist [ngspice::merged_netlist $netlist $work]
    puts "ripple run at $corner, ring from its $view"

    lassign [ring_lock] band vlock

    # the run without ripple gives the fit's own floor
    set result [ripple::finish [ripple::start ripple $band $vlock $amplitude]]
    set floor [ripple::finish [ripple::start still $band $vlock 0]]
    report ripple_mv [expr {1000 * $amplitude}]
    report ripple_beta_mrad [expr {1000 * [dict get $result beta]}]
    report ripple_spur_dbc [dict get $result spur_dbc]
    report ripple_floor_dbc [dict get $floor spur_dbc]
    report ripple_ring_ghz [expr {1e-9 / [dict get $result period]}]

    # allowance beside the pump's spur at the worse end
    puts [join $pump_lines \n]
    set lines [ripple::allowance [dict get $result spur_dbc] $amplitude [expr {1 / [dict get $result period]}] $pump]
    puts [join $lines \n]
    ripple::agree [ripple::figure $lines ripple_shift_ps] [expr {1e12 * [dict get $result deviation]}]
}

# The phase shift of ripple locked to the reference is the fit's own peak
# time deviation, so the model's figure from the spur must repeat it.
proc ripple::agree {shift deviation} {
    if {abs($shift - $deviation) > 1e-3 * abs($deviation)} {
        error "the phase shift from the spur, $shift ps, differs from the fitted deviation, $deviation ps"
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {ripple::main $argv} message]} {
        puts stderr "ripple.tcl: $message"
        exit 1
    }
}
