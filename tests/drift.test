package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches measure.tcl]

set root [file dirname $here]
foreach part {ngspice common drift} {
    source [file join $root benches $part.tcl]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# capture margin

test capture-margin-1 {hold of the rising edge limits a typical window} {
    near [measure::capture_margin 1e-9 490e-12 478e-12 12e-12 51e-12 28e-12 9e-12] 439e-12 1e-15
} 1

test capture-margin-2 {a late rising edge is limited by its own setup} {
    near [measure::capture_margin 1e-9 900e-12 478e-12 30e-12 5e-12 10e-12 40e-12] 70e-12 1e-15
} 1

test capture-margin-3 {an early falling edge is limited by its own hold, not the rising edge's} {
    near [measure::capture_margin 1e-9 900e-12 100e-12 30e-12 5e-12 10e-12 40e-12] 60e-12 1e-15
} 1

test capture-margin-4 {the same edges with rise and fall swapped} {
    near [measure::capture_margin 1e-9 100e-12 900e-12 10e-12 40e-12 30e-12 5e-12] 60e-12 1e-15
} 1

test capture-margin-5 {a shorter period takes the setup margin with it} {
    near [measure::capture_margin 0.8e-9 490e-12 478e-12 12e-12 51e-12 28e-12 9e-12] 294e-12 1e-15
} 1

test capture-margin-6 {a delay beyond one period fails} -body {
    measure::capture_margin 1e-9 1.2e-9 478e-12 12e-12 51e-12 28e-12 9e-12
} -returnCodes error -match glob -result {*outside one period}

test capture-margin-7 {a garbled setup fails} -body {
    measure::capture_margin 1e-9 490e-12 478e-12 nan(ind) 51e-12 28e-12 9e-12
} -returnCodes error -match glob -result {*setup_rise is not a number*}

# logic levels

test logic-levels-1 {rails read as bits} {
    measure::logic_levels {1.79 0.01 -0.02 1.81} 1.8
} {1 0 0 1}

test logic-levels-2 {a level near half supply fails} -body {
    measure::logic_levels {1.79 0.9} 1.8
} -returnCodes error -match glob -result {*no logic level*}

test logic-levels-3 {a garbled level fails} -body {
    measure::logic_levels {1.79 x} 1.8
} -returnCodes error -match glob -result {not a voltage*}

# counter state map

set map [dict create a b b c c d d a e a f e g g]

test settling-1 {steps into a cycle of four} {
    set steps [measure::settling_steps $map a 4]
    list [dict get $steps a] [dict get $steps d] [dict get $steps e] [dict get $steps f] [dict get $steps g]
} {0 0 1 2 -1}

test settling-2 {a cycle of another length fails} -body {
    measure::settling_steps $map a 5
} -returnCodes error -match glob -result {*holds 4 states, not 5}

test settling-3 {a start outside every cycle fails} -body {
    measure::settling_steps [dict create a b b c c b] a 2
} -returnCodes error -match glob -result {*never returns}

test settling-4 {a state with no successor fails} -body {
    measure::settling_steps [dict create a b b a c x] a 2
} -returnCodes error -match glob -result {*no successor for x}

test settling-5 {a start missing from the map fails} -body {
    measure::settling_steps [dict create a b b a] z 2
} -returnCodes error -match glob -result {*no state z}

# measured window against the plan's

test window-spare-1 {the cold low edge 0.1 V inside the plan's sets the spare} {
    near [window_spare 0.5 1.35 {{0.6 1.5} {0.2 1.6}}] -0.1 1e-12
} 1

test window-spare-2 {the ends in the other order give the same spare} {
    near [window_spare 0.5 1.35 {{0.2 1.6} {0.6 1.5}}] -0.1 1e-12
} 1

test window-spare-3 {a high edge 30 mV past the plan's is the least margin} {
    near [window_spare 0.5 1.35 {{0.3 1.38} {0.25 1.5}}] 0.03 1e-12
} 1

test window-spare-4 {a window with its edges swapped fails} -body {
    window_spare 0.5 1.35 {{1.5 0.3}}
} -returnCodes error -match glob -result {not a window*}

test window-spare-5 {a garbled edge fails} -body {
    window_spare 0.5 1.35 {{0.3 high}}
} -returnCodes error -match glob -result {not a window*}

test window-spare-6 {no window fails} -body {
    window_spare 0.5 1.35 {}
} -returnCodes error -result {no measured window}

# window both ends share, for the time model

test window-shared-1 {the higher low edge and the lower high edge are kept} {
    window_shared {{0.30 1.52} {0.18 1.49}}
} {0.30 1.49}

test window-shared-2 {the ends in the other order give the same window} {
    window_shared {{0.18 1.49} {0.30 1.52}}
} {0.30 1.49}

test window-shared-3 {windows that share no voltage fail} -body {
    window_shared {{0.2 0.6} {0.7 1.5}}
} -returnCodes error -match glob -result {*share no voltage*}

test window-shared-4 {a garbled edge fails} -body {
    window_shared {{0.3 high}}
} -returnCodes error -match glob -result {not a window*}

test window-shared-5 {no window fails} -body {
    window_shared {}
} -returnCodes error -result {no measured window}

cleanupTests
