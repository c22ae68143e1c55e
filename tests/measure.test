package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches measure.tcl]
set cases [file join $here cases]

proc sine {frequency phase span points} {
    set times {}
    set values {}
    for {set index 0} {$index <= $points} {incr index} {
        set time [expr {$span * $index / double($points)}]
        lappend times $time
        lappend values [expr {sin(2 * 3.141592653589793 * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# data files

test read-columns-1 {three columns with a header} {
    lassign [measure::read_columns [file join $cases three_rows.dat]] time a b
    list [llength $time] [lindex $a 1] [lindex $b 2]
} {3 0.5 2.0}

test read-columns-2 {a garbled number fails} -body {
    measure::read_columns [file join $cases garbled.dat]
} -returnCodes error -match glob -result {not a number*}

test read-columns-3 {a ragged row fails} -body {
    measure::read_columns [file join $cases ragged.dat]
} -returnCodes error -match glob -result {ragged row*}

test read-columns-4 {a missing file fails} -body {
    measure::read_columns [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {no data file*}

test read-columns-5 {a header alone fails} -body {
    measure::read_columns [file join $cases header_only.dat]
} -returnCodes error -match glob -result {no data*}

# crossings

test crossings-1 {rising crossings of -cos at 1 GHz fall a quarter period in} {
    lassign [sine 1e9 -1.5707963267948966 10e-9 5000] times values
    set edges [measure::crossings $times $values 0.0 rise]
    list [llength $edges] [near [lindex $edges 0] 0.25e-9 1e-13] [near [lindex $edges 1] 1.25e-9 1e-13]
} {10 1 1}

test crossings-2 {falling crossings of the same wave sit half a period later} {
    lassign [sine 1e9 -1.5707963267948966 10e-9 5000] times values
    set edges [measure::crossings $times $values 0.0 fall]
    near [lindex $edges 0] 0.75e-9 1e-13
} 1

test crossings-3 {a ramp crosses where it is interpolated} {
    measure::crossings {0 1 2 3} {0 0 1 1} 0.25 rise
} 1.25

test crossings-4 {an unknown edge name fails} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {edge must be*}

test crossings-5 {lists of unequal length fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*differ in length}

# frequency

test frequency-1 {a 1 GHz sine reads 1 GHz} {
    lassign [sine 1e9 0.3 20e-9 10000] times values
    near [measure::frequency [measure::crossings $times $values 0.0]] 1e9 1e3
} 1

test frequency-2 {a 500 MHz sine is told from 1 GHz} {
    lassign [sine 0.5e9 0.3 20e-9 10000] times values
    near [measure::frequency [measure::crossings $times $values 0.0]] 0.5e9 1e3
} 1

test frequency-3 {two edges are too few} -body {
    measure::frequency {1e-9 2e-9}
} -returnCodes error -match glob -result {*three edges*}

test frequency-4 {edges out of order fail} -body {
    measure::frequency {3e-9 2e-9 1e-9}
} -returnCodes error -match glob -result {*time order*}

# phase error

test phase-errors-1 {a divider edge 0.5 ns early reads as a lead of 0.5 ns} {
    set errors [measure::phase_errors {20e-9 40e-9} {19.5e-9 39.5e-9} 20e-9]
    list [near [lindex $errors 0] 0.5e-9 1e-15] [near [lindex $errors 1] 0.5e-9 1e-15]
} {1 1}

test phase-errors-2 {a late divider edge reads negative} {
    set errors [measure::phase_errors {20e-9} {20.25e-9 40.25e-9} 20e-9]
    near [lindex $errors 0] -0.25e-9 1e-15
} 1

test phase-errors-3 {a reference edge with no divider edge near it fails} -body {
    measure::phase_errors {20e-9 40e-9} {19.5e-9} 20e-9
} -returnCodes error -match glob -result {no divider edge*}

test phase-errors-4 {no divider edges fail} -body {
    measure::phase_errors {20e-9} {} 20e-9
} -returnCodes error -match glob -result {*edges on both*}

# cycle count

proc edges {start step count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$start + $step * $index}]
    }
    return $result
}

test count-1 {20 clock edges a reference period count right} {
    measure::count_error [edges 0.3e-9 1e-9 400] [edges 0 20e-9 19] 16 20
} 0

test count-2 {21 clock edges a period miss by 16 over 16 periods} {
    measure::count_error [edges 0.3e-9 [expr {20e-9 / 21}] 420] [edges 0 20e-9 19] 16 20
} 16

test count-3 {19 clock edges a period miss by 16 too} {
    measure::count_error [edges 0.3e-9 [expr {20e-9 / 19}] 400] [edges 0 20e-9 19] 16 20
} 16

test count-4 {too few reference edges fail} -body {
    measure::count_error [edges 0 1e-9 100] [edges 0 20e-9 5] 16 20
} -returnCodes error -match glob -result {count needs*}

# wander

test wander-1 {spread of three values} {
    measure::wander {1.0 3.0 2.0}
} 2.0

test wander-2 {the same spread in the other order} {
    measure::wander {3.0 1.0 -1.0}
} 4.0

test wander-3 {the same spread with the extremes swapped} {
    measure::wander {-1.0 1.0 3.0}
} 4.0

test wander-4 {one value fails} -body {
    measure::wander {1.0}
} -returnCodes error -match glob -result {*two values*}

# charge and offset

test integral-1 {2 A for 1 s is 2 C} {
    measure::integral {0 0.5 1} {2 2 2} 0 1
} 2.0

test integral-2 {a window inside one sample of a ramp} {
    near [measure::integral {0 2} {0 2} 0.5 1.5] 1.0 1e-12
} 1

test integral-3 {a window past the data fails} -body {
    measure::integral {0 1} {1 1} 0 2
} -returnCodes error -match glob -result {*outside the data}

test offset-1 {charge delivered to the filter adds to the lead} {
    near [measure::locked_offset 500e-12 1e-15 100e-6] 510e-12 1e-18
} 1

test offset-2 {charge drawn from the filter takes from the lead} {
    near [measure::locked_offset 500e-12 -1e-15 100e-6] 490e-12 1e-18
} 1

test offset-3 {a zero gain fails} -body {
    measure::locked_offset 0 1e-15 0
} -returnCodes error -match glob -result {pump gain*}

# dnl

proc ideal_offsets {count period} {
    set result {}
    for {set code 0} {$code < $count} {incr code} {
        lappend result [expr {$period * $code / double($count)}]
    }
    return $result
}

test dnl-1 {ideal steps have no dnl} {
    near [measure::worst [measure::dnl [ideal_offsets 32 1e-9] 1e-9]] 0.0 1e-9
} 1

test dnl-2 {one code half a step late gives +0.5 then -0.5} {
    set offsets [ideal_offsets 32 1e-9]
    lset offsets 9 [expr {[lindex $offsets 9] + 0.5 * 1e-9 / 32}]
    set result [measure::dnl $offsets 1e-9]
    list [near [lindex $result 8] 0.5 1e-9] [near [lindex $result 9] -0.5 1e-9]
} {1 1}

test dnl-3 {a short wrap step shows on the last code} {
    set offsets [ideal_offsets 32 1e-9]
    lset offsets 31 [expr {[lindex $offsets 31] + 0.25 * 1e-9 / 32}]
    near [lindex [measure::dnl $offsets 1e-9] 31] -0.25 1e-9
} 1

test dnl-4 {one code fails} -body {
    measure::dnl {0} 1e-9
} -returnCodes error -match glob -result {dnl needs*}

# worst

test worst-1 {largest magnitude negative first} {
    measure::worst {-3 2}
} -3

test worst-2 {largest magnitude negative last} {
    measure::worst {2 -3}
} -3

test worst-3 {largest magnitude positive} {
    measure::worst {-2 3 1}
} 3

test worst-4 {an empty list fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {worst of an empty*}

# settling

test settle-1 {a step settles at its last excursion} {
    measure::settle_time {0 1 2 3 4} {0 0.5 0.95 1.0 1.0} 1.0 0.02
} 2

test settle-2 {an unsettled signal fails} -body {
    measure::settle_time {0 1 2} {0 0.5 0.7} 1.0 0.02
} -returnCodes error -match glob -result {*not settled*}

# curves and bands

test solve-curve-1 {a straight line is solved exactly} {
    lassign [measure::solve_curve {0.5 0.9 1.3} {0.8e9 1.0e9 1.2e9} 1.1e9] vctrl slope
    list [near $vctrl 1.1 1e-12] [near $slope 0.5e9 1]
} {1 1}

test solve-curve-2 {a falling curve is solved too, with a negative slope} {
    lassign [measure::solve_curve {0.5 1.5} {2.0 1.0} 1.5] x slope
    list $x $slope
} {1.0 -1.0}

test solve-curve-3 {a target beyond the curve fails} -body {
    measure::solve_curve {0.5 0.9} {0.8e9 0.9e9} 1.0e9
} -returnCodes error -match glob -result {*does not reach*}

test solve-curve-4 {abscissas out of order fail} -body {
    measure::solve_curve {0.9 0.5} {0.8e9 1.0e9} 0.9e9
} -returnCodes error -match glob -result {abscissas must rise}

test interpolate-1 {a midpoint} {
    measure::interpolate {0 2} {10 20} 1
} 15.0

test interpolate-2 {outside fails} -body {
    measure::interpolate {0 2} {10 20} 3
} -returnCodes error -match glob -result {*outside the curve}

proc geometric_bands {count first ratio} {
    set result [dict create]
    for {set band 0} {$band < $count} {incr band} {
        dict set result $band [expr {$first * pow($ratio, $band)}]
    }
    return $result
}

test bracket-1 {the nearer of the bracket, the fast side here} {
    measure::bracket_band [geometric_bands 9 0.65e9 1.12] 1.0e9
} 4

test bracket-2 {the nearer of the bracket, the slow side here} {
    measure::bracket_band [dict create 0 0.9e9 1 0.99e9 2 1.05e9] 1.0e9
} 1

test bracket-3 {band order does not matter} {
    measure::bracket_band [dict create 2 1.05e9 0 0.9e9 1 0.99e9] 1.0e9
} 1

test bracket-4 {every band slow gives the fastest} {
    measure::bracket_band [dict create 0 0.7e9 1 0.8e9 2 0.9e9] 1.0e9
} 2

test bracket-5 {every band fast gives the slowest, band 0 included} {
    measure::bracket_band [dict create 3 1.3e9 0 1.1e9 1 1.2e9] 1.0e9
} 0

test bracket-6 {a band with no frequency fails} -body {
    measure::bracket_band [dict create 0 0 1 1.1e9] 1.0e9
} -returnCodes error -match glob -result {band 0 has no frequency}

# divider periods

test period-counts-1 {a divide-by-20 counts 20 a period} {
    measure::period_counts [edges 0.5e-9 1e-9 60] {1e-9 21e-9 41e-9}
} {20 20}

test period-counts-2 {a short first period shows first} {
    measure::period_counts [edges 0.5e-9 1e-9 60] {9e-9 21e-9 41e-9}
} {12 20}

test period-counts-3 {a divide-by-10 counts 10} {
    measure::period_counts [edges 0.5e-9 1e-9 60] {1e-9 11e-9 21e-9}
} {10 10}

test period-counts-4 {one output edge fails} -body {
    measure::period_counts [edges 0.5e-9 1e-9 60] {1e-9}
} -returnCodes error -match glob -result {*two output edges*}

# bands and pump gain

test overlap-1 {the least overlap of three bands} {
    set reach [dict create 0 {0.8 1.2} 1 {0.9 1.3} 2 {1.1 1.5}]
    set preset [dict create 0 1.0 1 1.1 2 1.3]
    near [measure::band_overlap $reach $preset] [expr {100.0 * (1.3 - 1.1) / 1.1}] 1e-9
} 1

test overlap-2 {the same bands listed in the other order} {
    set reach [dict create 2 {1.1 1.5} 1 {0.9 1.3} 0 {0.8 1.2}]
    set preset [dict create 2 1.3 1 1.1 0 1.0]
    near [measure::band_overlap $reach $preset] [expr {100.0 * (1.3 - 1.1) / 1.1}] 1e-9
} 1

test overlap-3 {bands that leave a gap read negative} {
    set reach [dict create 0 {0.8 1.0} 1 {1.1 1.3}]
    set preset [dict create 0 0.9 1 1.2]
    expr {[measure::band_overlap $reach $preset] < 0}
} 1

test overlap-4 {one band fails} -body {
    measure::band_overlap [dict create 0 {0.8 1.2}] [dict create 0 1.0]
} -returnCodes error -match glob -result {overlap needs*}

test pump-gain-1 {100 uA: 50 ps more lead loses 5 fC} {
    near [measure::pump_gain {{550e-12 -5e-15} {450e-12 5e-15}}] 100e-6 1e-9
} 1

test pump-gain-2 {the same periods in the other order} {
    near [measure::pump_gain {{450e-12 5e-15} {550e-12 -5e-15}}] 100e-6 1e-9
} 1

test pump-gain-3 {one period fails} -body {
    measure::pump_gain {{450e-12 5e-15}}
} -returnCodes error -match glob -result {pump gain needs two periods*}

test pump-gain-4 {equal leads fail} -body {
    measure::pump_gain {{450e-12 5e-15} {450e-12 4e-15}}
} -returnCodes error -match glob -result {*two different leads}

# charge against lead about code 0 with 89 uA outside +-25 ps and 108 uA
# inside, as where the reference meets fdiv1 in the reset overlap
proc kinked_charge {lead} {
    expr {-89e-6 * $lead - 19e-6 * max(-25e-12, min(25e-12, $lead))}
}

proc kinked_record {leads} {
    set result {}
    foreach lead $leads {
        lappend result [list $lead [kinked_charge $lead]]
    }
    return $result
}

test charge-slope-1 {a straight record of 89 uA about code 8's lead} {
    near [measure::charge_slope {{150e-12 8.9e-15} {250e-12 0} {350e-12 -8.9e-15}}] 89e-6 1e-12
} 1

test charge-slope-2 {the kinked record over -100, 0 and +100 ps gives 93.75 uA, the +-50 ps pair 98.5 uA} {
    list [near [measure::charge_slope [kinked_record {-100e-12 0 100e-12}]] 93.75e-6 1e-11] \
        [near [measure::pump_gain [kinked_record {-50e-12 50e-12}]] 98.5e-6 1e-11]
} {1 1}

test charge-slope-3 {the kinked record at five leads is fitted by least squares, in any order} {
    list [near [measure::charge_slope [kinked_record {-100e-12 -50e-12 0 50e-12 100e-12}]] 94.7e-6 1e-11] \
        [near [measure::charge_slope [kinked_record {100e-12 0 -50e-12 50e-12 -100e-12}]] 94.7e-6 1e-11]
} {1 1}

test charge-slope-4 {charge rising with the lead fails} -body {
    measure::charge_slope {{-100e-12 -8.9e-15} {100e-12 8.9e-15}}
} -returnCodes error -match glob -result {the charge does not fall*}

test charge-slope-5 {one period fails} -body {
    measure::charge_slope {{0 1e-15}}
} -returnCodes error -match glob -result {a charge slope needs two periods*}

test charge-slope-6 {equal leads fail} -body {
    measure::charge_slope {{0 1e-15} {0 2e-15}}
} -returnCodes error -match glob -result {*two different leads}

test charge-slope-7 {a garbled period fails} -body {
    measure::charge_slope {{0 1e-15} {100e-12 x}}
} -returnCodes error -match glob -result {a period must be*}

proc in_microamps {values} {
    lmap value $values {format %.1f [expr {$value * ($value < 1 ? 1e6 : 1)}]}
}

test extremes-1 {smallest and largest with their codes} {
    in_microamps [measure::extremes {0 100.9e-6 8 88.5e-6 19 89.1e-6 31 100.1e-6}]
} {8.0 88.5 0.0 100.9}

test extremes-2 {the same values in the other order} {
    in_microamps [measure::extremes {31 100.1e-6 19 89.1e-6 8 88.5e-6 0 100.9e-6}]
} {8.0 88.5 0.0 100.9}

test extremes-3 {no values fail} -body {
    measure::extremes {}
} -returnCodes error -match glob -result {extremes of no values}

test extremes-4 {a garbled value fails} -body {
    measure::extremes {0 1e-4 8 none}
} -returnCodes error -match glob -result {not a number for code 8*}

# offsets of codes 0, 8, 16 and 24 with a skew s between the paths
proc skewed {skew {start 0}} {
    set span [expr {250e-12 + $skew / 4.0}]
    list 0 $start 8 [expr {$start + $span}] 16 [expr {$start + 2 * $span}] 24 [expr {$start + 3 * $span}]
}

test skew-1 {pfd2's path 20 ps slower: spans of 255 ps and a wrap of 235 ps} {
    near [measure::detector_skew [skewed 20e-12] 1e-9] 20e-12 1e-18
} 1

test skew-2 {pfd2's path 12 ps faster, and a common offset that changes nothing} {
    near [measure::detector_skew [skewed -12e-12 37e-12] 1e-9] -12e-12 1e-18
} 1

test skew-3 {the typical spans 251.3, 255.0, 260.2 and 233.5 ps fit 22 ps} {
    near [measure::detector_skew {0 0 8 251.3e-12 16 506.3e-12 24 766.5e-12} 1e-9] 22e-12 1e-16
} 1

test skew-4 {a missing code fails} -body {
    measure::detector_skew {0 0 8 250e-12 24 750e-12} 1e-9
} -returnCodes error -match glob -result {the skew needs the offset of code 16}

test skew-5 {a garbled offset fails} -body {
    measure::detector_skew {0 0 8 250e-12 16 x 24 750e-12} 1e-9
} -returnCodes error -match glob -result {not an offset for code 16*}

test skew-6 {offsets out of order fail} -body {
    measure::detector_skew {0 0 8 500e-12 16 250e-12 24 750e-12} 1e-9
} -returnCodes error -match glob -result {a coarse span of*}

test window-current-1 {87 uA on a quiet current of 0.2 uA} {
    near [measure::window_current {0 1e-9 2e-9 3e-9} {0.2e-6 87.2e-6 87.2e-6 0.2e-6} 1.2e-9 1.8e-9 0.2e-6] 87e-6 1e-12
} 1

test window-current-2 {a sinking pulse reads negative} {
    near [measure::window_current {0 1e-9 2e-9 3e-9} {0.2e-6 -85.8e-6 -85.8e-6 0.2e-6} 1.2e-9 1.8e-9 0.2e-6] -86e-6 1e-12
} 1

test window-current-3 {a window outside the data fails} -body {
    measure::window_current {0 1e-9} {0 0} 0.5e-9 2e-9 0
} -returnCodes error -match glob -result {the current window lies outside*}

test window-current-4 {a garbled quiet current fails} -body {
    measure::window_current {0 1e-9} {0 0} 0.2e-9 0.8e-9 x
} -returnCodes error -match glob -result {not a quiet current*}

test fine-span-1 {spans of 210, 215, 220 and 225 ps give 217.5 ps} {
    near [measure::fine_span {0 0 7 210e-12 8 250e-12 15 465e-12 16 500e-12 23 720e-12 24 750e-12 31 975e-12}] 217.5e-12 1e-18
} 1

test fine-span-2 {a missing segment end fails} -body {
    measure::fine_span {0 0 7 210e-12 8 250e-12 15 465e-12 16 500e-12 23 720e-12 24 750e-12}
} -returnCodes error -match glob -result {*offset of code 31}

test fine-span-3 {a garbled offset fails} -body {
    measure::fine_span {0 0 7 x 8 250e-12 15 465e-12 16 500e-12 23 720e-12 24 750e-12 31 975e-12}
} -returnCodes error -match glob -result {not an offset for code 7*}

test largest-difference-1 {the larger difference of either sign, in both orders} {
    list [near [measure::largest_difference {0 1e-12 7 5e-12} {0 2e-12 7 1e-12} {0 7}] 4e-12 1e-18] \
        [near [measure::largest_difference {0 2e-12 7 1e-12} {0 1e-12 7 5e-12} {0 7}] 4e-12 1e-18]
} {1 1}

test largest-difference-2 {codes left out are not compared} {
    near [measure::largest_difference {0 1e-12 7 5e-12} {0 2e-12 7 1e-12} {0}] 1e-12 1e-18
} 1

test largest-difference-3 {a code missing on either side fails} -body {
    measure::largest_difference {0 1e-12} {0 2e-12 7 1e-12} {0 7}
} -returnCodes error -match glob -result {*needs the offset of code 7}

test largest-difference-4 {a garbled offset fails} -body {
    measure::largest_difference {0 1e-12 7 y} {0 2e-12 7 1e-12} {0 7}
} -returnCodes error -match glob -result {not an offset for code 7*}

test largest-difference-5 {no codes fail} -body {
    measure::largest_difference {0 1e-12} {0 2e-12} {}
} -returnCodes error -match glob -result {no codes*}

cleanupTests
