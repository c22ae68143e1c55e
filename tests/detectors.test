package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches detectors.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case_skew {name} {
    global cases
    detectors::skew [file join $cases detectors_$name.dat] 1.8 9e-9
}

# skew and short-pulse difference from waveforms

# pfd2's up pulse ends 10 ps late on its true line
test skew-1 {a late up end on pfd2 reads +10 ps of skew and no short-pulse difference} {
    lassign [case_skew up_late] skew first second difference up1 dn2
    list [near $skew 10e-12 0.05e-12] [near $first 0 0.05e-12] [near $second 10e-12 0.05e-12] \
        [near $difference 0 0.05e-12] [near $up1 400e-12 0.05e-12] [near $dn2 400e-12 0.05e-12]
} {1 1 1 1 1 1}

test skew-2 {a late dn end on pfd2 reads -10 ps of skew and +10 ps of short-pulse difference} {
    lassign [case_skew dn_late] skew - - difference
    list [near $skew -10e-12 0.05e-12] [near $difference 10e-12 0.05e-12]
} {1 1}

test skew-2b {a late reset on pfd2 moves the short-pulse difference alone} {
    lassign [case_skew reset_late] skew - - difference
    list [near $skew 0 0.05e-12] [near $difference 15e-12 0.05e-12]
} {1 1}

test skew-2c {a late short up on pfd1 reads -10 ps of both} {
    lassign [case_skew up1_late] skew - - difference
    list [near $skew -10e-12 0.05e-12] [near $difference -10e-12 0.05e-12]
} {1 1}

test skew-2d {pfd1 with its long pulse on up fails} -body {
    case_skew swapped
} -returnCodes error -match glob -result {the short pulses are not*}

test skew-3 {a supply read at twice its value finds no crossing} -body {
    detectors::skew [file join $cases detectors_up_late.dat] 3.6 9e-9
} -returnCodes error -match glob -result {no * crossing*}

test skew-4 {a detector that never resets fails} -body {
    case_skew no_reset
} -returnCodes error -match glob -result {no fall crossing of up1*}

test skew-5 {a garbled number fails} -body {
    case_skew garbled
} -returnCodes error -match glob -result {not a number*}

test skew-6 {a missing column fails} -body {
    case_skew short
} -returnCodes error -match glob -result {*holds 7 columns, not 8}

test skew-7 {a missing file fails} -body {
    case_skew absent
} -returnCodes error -match glob -result {no data file*}

test skew-8 {a supply that is no number fails} -body {
    detectors::skew [file join $cases detectors_up_late.dat] 1.8V 9e-9
} -returnCodes error -match glob -result {supply must be*}

test skew-9 {no input edge after the start fails} -body {
    detectors::skew [file join $cases detectors_up_late.dat] 1.8 11e-9
} -returnCodes error -match glob -result {no rising input edge*}

# spread over the draws

test summary-1 {mean and sample sigma} {
    lassign [detectors::summary {1 1.0 2 2.0 3 3.0 4 4.0}] mean sigma
    list [near $mean 2.5 1e-12] [near $sigma [expr {sqrt(5.0 / 3.0)}] 1e-12]
} {1 1}

test summary-2 {the largest magnitude is picked, negative last} {
    lrange [detectors::summary {1 2.0 2 -5.0 3 1.0}] 2 3
} {2 -5.0}

test summary-3 {the largest magnitude is picked, negative first} {
    lrange [detectors::summary {1 -5.0 2 2.0 3 1.0}] 2 3
} {1 -5.0}

test summary-4 {the largest magnitude is picked, positive against a smaller negative} {
    lrange [detectors::summary {4 -3.0 7 4.0}] 2 3
} {7 4.0}

test summary-5 {one draw has no spread} -body {
    detectors::summary {1 2.0}
} -returnCodes error -match glob -result {a spread needs*}

test summary-6 {a garbled value fails} -body {
    detectors::summary {1 2.0 2 nan3}
} -returnCodes error -match glob -result {not a number*}

# model header

test header-1 {a seed turns the kit's mismatch on at that seed} {
    set text [detectors::header typical 17]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.option seed=17$} $text] \
        [regexp -line {^\.param MC_MM_SWITCH=0$} $text]
} {1 1 0}

test header-2 {no seed leaves the corner without mismatch} {
    regexp -line {^\.param MC_MM_SWITCH=0$} [detectors::header typical {}]
} 1

test header-3 {a seed that is no positive integer fails} -body {
    detectors::header typical 0
} -returnCodes error -match glob -result {a seed is*}

cleanupTests
