package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches measure.tcl]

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

cleanupTests
