package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {ngspice measure common oscillator} {
    source [file join $root benches $part.tcl]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# slope of a tuning curve

test curve-slope-1 {the slope of a parabola at a point between samples} {
    set vctrls {0.5 0.7 0.9 1.1 1.35}
    set frequencies {}
    foreach v $vctrls {
        lappend frequencies [expr {0.6e9 + 500e6 * $v - 100e6 * $v * $v}]
    }
    near [measure::curve_slope $vctrls $frequencies 0.83] [expr {500e6 - 200e6 * 0.83}] 1e3
} 1

test curve-slope-2 {a falling line gives a negative slope, in any point order} {
    near [measure::curve_slope {1.0 0.5 0.75} {2.0 3.0 2.5} 0.6] -2.0 1e-9
} 1

test curve-slope-3 {two points fail} -body {
    measure::curve_slope {0.5 1.0} {1e9 1.2e9} 0.7
} -returnCodes error -match glob -result {*three points*}

test curve-slope-4 {a point outside the curve fails} -body {
    measure::curve_slope {0.5 0.9 1.35} {0.8e9 1e9 1.2e9} 1.4
} -returnCodes error -match glob -result {*outside the curve*}

test curve-slope-5 {a garbled frequency fails} -body {
    measure::curve_slope {0.5 0.9 1.35} {0.8e9 x 1.2e9} 0.7
} -returnCodes error -match glob -result {not a number*}

# bracket of a partial band set

test check-bracket-1 {a target between two simulated bands passes} {
    measure::check_bracket {4 1.05e9 5 1.01e9 6 0.97e9} 1e9
} {}

test check-bracket-2 {every band fast short of band 15 fails} -body {
    measure::check_bracket {4 1.15e9 5 1.1e9 6 1.05e9} 1e9
} -returnCodes error -match glob -result {*fast*}

test check-bracket-3 {every band slow short of band 0 fails} -body {
    measure::check_bracket {4 0.95e9 5 0.92e9 6 0.9e9} 1e9
} -returnCodes error -match glob -result {*slow*}

test check-bracket-4 {every band fast up to band 15 passes} {
    measure::check_bracket {13 1.1e9 14 1.06e9 15 1.02e9} 1e9
} {}

# margin to the window edges

test reach-margin-1 {the nearer edge sets the margin} {
    list [near [measure::reach_margin 0.8e9 1.25e9 1e9] 20.0 1e-9] \
        [near [measure::reach_margin 0.95e9 1.3e9 1e9] 5.0 1e-9]
} {1 1}

test reach-margin-2 {a band that cannot reach the target is negative} {
    near [measure::reach_margin 1.03e9 1.4e9 1e9] -3.0 1e-9
} 1

test reach-margin-3 {a reversed reach fails} -body {
    measure::reach_margin 1.2e9 0.8e9 1e9
} -returnCodes error -match glob -result {reach from*}

# cross-temperature margin

# cold: band 5 is chosen (1.01 GHz against 0.97 for band 6); hot: band 4
# (1.02 GHz against 0.965 for band 5)
set cold {4 {1.07e9 0.86e9 1.35e9} 5 {1.01e9 0.81e9 1.28e9} 6 {0.97e9 0.78e9 1.23e9}}
set hot {3 {1.06e9 0.87e9 1.30e9} 4 {1.02e9 0.84e9 1.26e9} 5 {0.965e9 0.80e9 1.19e9}}

test cross-temp-1 {hot band 4 at cold is the worse direction} {
    list [near [measure::cross_temp_margin $cold $hot 1e9] 14.0 1e-9] \
        [near [measure::cross_temp_margin $hot $cold 1e9] 14.0 1e-9]
} {1 1}

test cross-temp-2 {cold band 5 at hot is the worse direction} {
    set low_hot [dict replace $hot 5 {0.965e9 0.80e9 1.05e9}]
    list [near [measure::cross_temp_margin $cold $low_hot 1e9] 5.0 1e-9] \
        [near [measure::cross_temp_margin $low_hot $cold 1e9] 5.0 1e-9]
} {1 1}

test cross-temp-3 {a hot band short of the target at cold is negative} {
    set short_cold [dict replace $cold 4 {1.07e9 1.04e9 1.35e9}]
    near [measure::cross_temp_margin $short_cold $hot 1e9] -4.0 1e-9
} 1

test cross-temp-4 {a band missing at the other end fails} -body {
    measure::cross_temp_margin [dict remove $cold 4] $hot 1e9
} -returnCodes error -match glob -result {*no curve at the other*}

test cross-temp-5 {a row short of a frequency fails} -body {
    measure::cross_temp_margin [dict replace $cold 5 {1.01e9 0.81e9}] $hot 1e9
} -returnCodes error -match glob -result {*three frequencies*}

# lock voltage and gain from a chord

test lock-chord-1 {a chord around the target gives its crossing and slope} {
    lassign [measure::lock_chord {0.86 0.98e9} {0.94 1.02e9} 1e9] vlock kvco
    list [near $vlock 0.90 1e-9] [near $kvco 500e6 1e-3]
} {1 1}

test lock-chord-2 {the points may come in either order} {
    lassign [measure::lock_chord {0.94 1.02e9} {0.86 0.98e9} 1e9] vlock kvco
    list [near $vlock 0.90 1e-9] [near $kvco 500e6 1e-3]
} {1 1}

test lock-chord-3 {a target a little outside the points is reached on the chord} {
    lassign [measure::lock_chord {0.86 0.98e9} {0.94 1.02e9} 1.03e9] vlock kvco
    list [near $vlock 0.96 1e-9] [near $kvco 500e6 1e-3]
} {1 1}

test lock-chord-4 {a target far outside the points fails} -body {
    measure::lock_chord {0.86 0.98e9} {0.94 1.02e9} 1.05e9
} -returnCodes error -match glob -result {*too far outside*}

test lock-chord-5 {a falling chord fails} -body {
    measure::lock_chord {0.86 1.02e9} {0.94 0.98e9} 1e9
} -returnCodes error -match glob -result {*does not rise*}

test lock-chord-6 {a garbled frequency fails} -body {
    measure::lock_chord {0.86 x} {0.94 1.02e9} 1e9
} -returnCodes error -match glob -result {unreadable curve point*}

test lock-chord-7 {one control voltage twice fails} -body {
    measure::lock_chord {0.9 0.98e9} {0.9 1.02e9} 1e9
} -returnCodes error -match glob -result {*two control voltages*}

# the ring plan's window

test ring-plan-1 {a plan of short windows asks for no settle and no periods} {
    set text [ring_plan {{27 6 0.5} {27 6 0.9}} 1.1e9]
    list [regexp -line {^let plan_settle = 0$} $text] [regexp -line {^let plan_periods = 0$} $text] \
        [regexp -line {^let plan_steps = 0$} $text] [plan_periods $text]
} {1 1 1 0}

test ring-plan-2 {a steady plan writes its settle, count of periods and steps} {
    set text [ring_plan {{27 6 0.86} {27 6 0.94}} 0.9e9 0 {20e-9 40 130}]
    list [regexp -line {^let plan_settle = 2e-08$} $text] [regexp -line {^let plan_periods = 40$} $text] \
        [regexp -line {^let plan_steps = 130$} $text] [plan_periods $text]
} {1 1 1 40}

test ring-plan-3 {a garbled count of periods fails} -body {
    ring_plan {{27 6 0.86}} 0.9e9 0 {20e-9 forty 130}
} -returnCodes error -match glob -result {unreadable steady window*}

test ring-plan-4 {a steady window short of a field fails} -body {
    ring_plan {{27 6 0.86}} 0.9e9 0 {20e-9 40}
} -returnCodes error -match glob -result {unreadable steady window*}

test ring-plan-5 {a negative settle fails} -body {
    ring_plan {{27 6 0.86}} 0.9e9 0 {-20e-9 40 130}
} -returnCodes error -match glob -result {unreadable steady window*}

test ring-plan-6 {a steady plan without a first guess fails} -body {
    ring_plan {{27 6 0.86}} 0 0 {20e-9 40 130}
} -returnCodes error -match glob -result {*needs a first guess}

test ring-plan-7 {a plan without a count of periods fails} -body {
    plan_periods ".control\nlet plan_settle = 2e-08\n.endc\n"
} -returnCodes error -match glob -result {*no count of periods*}

test ring-plan-8 {a garbled count of periods in a plan fails} -body {
    plan_periods ".control\nlet plan_periods = 4x\n.endc\n"
} -returnCodes error -match glob -result {*no count of periods*}

# points of a finished ring run; the case holds 40 periods of 1.01 and
# 0.99 ns in turn, then 5 of 2 ns

proc ring_case {name plan} {
    set folder [makeDirectory $name]
    foreach file {vco_points.txt vco_p1.dat} {
        file copy -force [file join $::here cases ring_steady $file] $folder
    }
    ngspice::write_file [file join $folder vco_plan.spice] $plan
    return $folder
}

test ring-points-1 {a steady point counts its own periods alone} {
    set vdd 1.8
    set folder [ring_case ring_steady [ring_plan {{27 6 0.86}} 0.9e9 0 {20e-9 40 130}]]
    lassign [lindex [ring_points $folder] 0] temperature band vctrl frequency
    list $temperature $band $vctrl [near $frequency 1e9 1e3]
} {27 6 0.86 1}

test ring-points-2 {a short point takes every whole period} {
    set vdd 1.8
    set folder [ring_case ring_short [ring_plan {{27 6 0.86}} 0.9e9]]
    near [lindex [ring_points $folder] 0 3] [expr {45 / 50e-9}] 1e3
} 1

test ring-points-3 {a run short of the planned periods fails} -body {
    set vdd 1.8
    ring_points [ring_case ring_long [ring_plan {{27 6 0.86}} 0.9e9 0 {20e-9 60 130}]]
} -returnCodes error -match glob -result {ring point 1 spans 45 periods of the 60 planned}

test ring-points-4 {a run with an empty plan fails} -body {
    set vdd 1.8
    ring_points [ring_case ring_empty_plan {}]
} -returnCodes error -match glob -result {*no count of periods*}

# lock points in a curve

test with-lock-points-1 {the lock points replace their band's points between them} {
    set points {{27 6 0.5 0.81e9} {27 6 0.9 0.997e9} {27 6 1.35 1.217e9} {27 5 0.9 1.05e9} {-40 6 0.9 1.0e9}}
    set lock {{27 6 0.946 1.022e9} {27 6 0.866 0.981e9}}
    lsort -real [lmap point [with_lock_points $points $lock] {
        if {[lindex $point 0] != 27 || [lindex $point 1] != 6} continue
        lindex $point 2
    }]
} {0.5 0.866 0.946 1.35}

test with-lock-points-2 {a lock point at a window edge takes the edge point's place} {
    set points {{27 0 0.5 0.7e9} {27 0 0.9 0.9e9} {27 0 1.35 1.1e9} {27 1 0.5 0.75e9}}
    set lock {{27 0 0.5 0.701e9} {27 0 0.58 0.741e9}}
    lsort [lmap point [with_lock_points $points $lock] {format %g/%g/%.3g [lindex $point 1] [lindex $point 2] [lindex $point 3]}]
} {0/0.5/7.01e+08 0/0.58/7.41e+08 0/0.9/9e+08 0/1.35/1.1e+09 1/0.5/7.5e+08}

test with-lock-points-3 {one lock point fails} -body {
    with_lock_points {{27 6 0.5 0.81e9}} {{27 6 0.866 0.981e9}}
} -returnCodes error -match glob -result {*two points, not 1}

# lock points

test lock-plan-1 {the lock points lie 40 mV either side of the estimate} {
    set vdd 1.8
    lmap point [lock_plan 27 6 0.9] {format %.3f [lindex $point 2]}
} {0.860 0.940}

test lock-plan-2 {an estimate near an edge moves the pair inside the window} {
    set vdd 1.8
    list [lmap point [lock_plan 27 0 0.51] {format %.3f [lindex $point 2]}] \
        [lmap point [lock_plan 27 9 1.34] {format %.3f [lindex $point 2]}]
} {{0.500 0.580} {1.270 1.350}}

cleanupTests
