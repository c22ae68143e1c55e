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

# allowance beside the pump's spur

set values [file join $here cases ripple_values.csv]

test ripple-allowance-1 {the pump's spur at typical is the hot end's} {
    lassign [ripple::pump_spur $values typical] pump lines
    list $pump [lindex $lines 1]
} [list -43.5 "pump spur from the hot end, $values"]

test ripple-allowance-2 {the pump's spur at fast is the cold end's} {
    lindex [ripple::pump_spur $values fast] 0
} -40.8

test ripple-allowance-3 {-24.2 dBc at 10 mV beside -43.5 dBc allows 1.80 mV and shifts 19.6 ps} {
    set lines [ripple::allowance -24.2 0.01 1e9 -43.5]
    list [near [ripple::figure $lines ripple_allowance_mv] 1.800 0.002] \
        [near [ripple::figure $lines ripple_shift_ps] 19.63 0.01] \
        [near [ripple::figure $lines ripple_allowance_shift_ps] [expr {19.63 * 0.18}] 0.01]
} {1 1 1}

test ripple-allowance-4 {the model's phase shift repeats the fit's deviation} -body {
    set fit [ripple::fit [modulated 1e9 0.1] 50e6]
    set lines [ripple::allowance [dict get $fit spur_dbc] 0.01 [expr {1 / [dict get $fit period]}] -43.5]
    ripple::agree [ripple::figure $lines ripple_shift_ps] [expr {1e12 * [dict get $fit deviation]}]
} -result {}

test ripple-allowance-5 {a shift twice the deviation fails} -body {
    ripple::agree 31.8 15.9
} -returnCodes error -match glob -result {*differs from the fitted deviation*}

# inputs that must fail

test ripple-input-7 {a pump spur over the limit gives no allowance} -body {
    ripple::allowance -24.2 0.01 1e9 -34.5
} -returnCodes error -match glob -result {*no ripple is allowed*}

test ripple-input-8 {a missing values file fails} -body {
    ripple::pump_spur [file join $here cases ripple_missing.csv] typical
} -returnCodes error -match glob -result {*no values file*}

test ripple-input-9 {a corner without the pump's spurs fails} -body {
    ripple::pump_spur $values slow_cold
} -returnCodes error -match glob -result {*no spur_cold or spur_hot at slow_cold*}

test ripple-input-10 {a garbled values file fails} -body {
    ripple::pump_spur [file join $here cases datasheet_garbled.csv] typical
} -returnCodes error -match glob -result {*not a number*}

test ripple-input-11 {a run without a values file stops before simulating} -body {
    ripple::main {typical --out /nonexistent/ripple}
} -returnCodes error -match glob -result {usage:*--values VALUES*}

test ripple-input-12 {a run whose values lack the corner stops before simulating} -body {
    ripple::main [list slow_cold --values $values --out /nonexistent/ripple]
} -returnCodes error -match glob -result {*no spur_cold or spur_hot at slow_cold*}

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
