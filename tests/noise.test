package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches noise.tcl]

# the judged jitter code

test worse-1 {the larger estimate is judged, larger last} {
    jitter_worse {19 7.42 23 7.61}
} {23 7.61}

test worse-2 {the larger estimate is judged, larger first} {
    jitter_worse {19 7.61 23 7.42}
} {19 7.61}

test worse-3 {no estimate fails} -body {
    jitter_worse {}
} -returnCodes error -match glob -result {no jitter estimate*}

test worse-4 {a garbled estimate fails} -body {
    jitter_worse {19 7.42 23 nan}
} -returnCodes error -match glob -result {not a jitter estimate at code 23*}

test worse-5 {a zero estimate fails} -body {
    jitter_worse {19 0 23 7.42}
} -returnCodes error -match glob -result {not a jitter estimate at code 19*}

test worse-6 {an infinite estimate fails} -body {
    jitter_worse {19 7.42 23 Inf}
} -returnCodes error -match glob -result {not a jitter estimate at code 23*}

test codes-1 {the lock code and the code with every IDAC unit on} {
    set jitter_codes
} {19 23}

cleanupTests
