package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches ripple.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# edges of a ring at frequency with its phase modulated by beta at 50 MHz
proc modulated {frequency beta {phase 0} {count 200}} {
    set pi [expr {acos(-1)}]
    set period [expr {1.0 / $frequency}]
    set deviation [expr {$beta * $period / (2 * $pi)}]
    set edges {}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {1e-9 + $n * $period}]
        lappend edges [expr {$time + $deviation * sin(2 * $pi * 50e6 * $time + $phase)}]
    }
    return $edges
}

# spur from the phase modulation

test ripple-fit-1 {beta 0.1 at 1 GHz gives -26.0 dBc} {
    set fit [ripple::fit [modulated 1e9 0.1] 50e6]
    list [near [dict get $fit beta] 0.1 1e-4] [near [dict get $fit spur_dbc] -26.02 0.02]
} {1 1}

test ripple-fit-2 {half the beta is 6 dB lower} {
    near [dict get [ripple::fit [modulated 1e9 0.05] 50e6] spur_dbc] -32.04 0.02
} 1

test ripple-fit-3 {a cosine phase and a carrier off the reference's harmonics give the same beta} {
    set fit [ripple::fit [modulated 0.93e9 0.1 [expr {acos(-1) / 2}]] 50e6]
    list [near [dict get $fit beta] 0.1 1e-4] [near [dict get $fit period] [expr {1 / 0.93e9}] 1e-16]
} {1 1}

test ripple-fit-4 {the time deviation is the beta's share of a period} {
    set fit [ripple::fit [modulated 1e9 0.1] 50e6]
    near [dict get $fit deviation] [expr {0.1 / (2 * acos(-1) * 1e9)}] 1e-15
} 1

test ripple-fit-5 {the stored edge list, beta 0.02 at 0.98 GHz, gives -40.0 dBc} {
    set fit [ripple::fit [ripple::read_edges [file join $here cases ripple_beta.txt]] 50e6]
    list [near [dict get $fit beta] 0.02 2e-5] [near [dict get $fit spur_dbc] -39.99 0.02]
} {1 1}

test ripple-fit-6 {modulation at another frequency is not taken for the ripple} {
    set pi [expr {acos(-1)}]
    set edges {}
    foreach edge [modulated 1e9 0 0 400] {
        lappend edges [expr {$edge + 1.6e-11 * sin(2 * $pi * 130e6 * $edge)}]
    }
    expr {[dict get [ripple::fit $edges 50e6] spur_dbc] < -50}
} 1

# inputs that must fail

test ripple-input-1 {a missing edge file fails} -body {
    ripple::read_edges [file join $here cases ripple_missing.txt]
} -returnCodes error -match glob -result {no edge file*}

test ripple-input-2 {a garbled edge file fails} -body {
    ripple::read_edges [file join $here cases ripple_garbled.txt]
} -returnCodes error -match glob -result {unreadable line*}

test ripple-input-3 {too few edges fail} -body {
    ripple::fit [lrange [modulated 1e9 0.1] 0 5] 50e6
} -returnCodes error -match glob -result {*eight edges*}

test ripple-input-4 {edges in reverse order fail} -body {
    ripple::fit [lreverse [modulated 1e9 0.1]] 50e6
} -returnCodes error -match glob -result {*time order*}

test ripple-input-5 {edges spanning less than a ripple period fail} -body {
    ripple::fit [lrange [modulated 1e9 0.1] 0 9] 50e6
} -returnCodes error -match glob -result {*one modulation period*}

test ripple-input-6 {a garbled edge in a list fails} -body {
    ripple::fit [lreplace [modulated 1e9 0.1] 3 3 1.2e-9x] 50e6
} -returnCodes error -match glob -result {not an edge time*}

cleanupTests
