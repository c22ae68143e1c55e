package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a decaying tail: 40 ps at the start, falling by 5% a cycle
proc tail {count} {
    set result {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend result [expr {40e-12 * pow(0.95, $cycle)}]
    }
    return $result
}

# means and windows

test mean-1 {mean of three values} {
    measure::mean {1.0 2.0 6.0}
} 3.0

test mean-2 {an empty list fails} -body {
    measure::mean {}
} -returnCodes error -match glob -result {mean of an empty list}

test window-move-1 {the last window less the one before, with its sign} {
    measure::window_move {0 0 1 1 4 4} 2
} 3.0

test window-move-2 {a falling list gives a negative move} {
    measure::window_move {9 9 5 5} 2
} -4.0

test window-move-3 {too few values fail} -body {
    measure::window_move {1 2 3} 2
} -returnCodes error -match glob -result {a window move needs two windows*}

# settling test

test settled-at-1 {a tail settles where 16-cycle means move under 3.125 ps} {
    set values [tail 160]
    set count [measure::settled_at $values 16 3.125e-12]
    set move [measure::window_move [lrange $values 0 [expr {$count - 1}]] 16]
    set earlier [measure::window_move [lrange $values 0 [expr {$count - 2}]] 16]
    list [expr {abs($move) < 3.125e-12}] [expr {abs($earlier) >= 3.125e-12}] $count
} {1 1 64}

test settled-at-2 {a tail still moving at the end fails} -body {
    measure::settled_at [tail 40] 16 3.125e-12
} -returnCodes error -match glob -result {*not settled*}

test settled-at-3 {a turning point that passes once is not settled} {
    # undershoot symmetric about cycle 30, then a slow climb to zero
    set values {}
    for {set cycle 0} {$cycle < 120} {incr cycle} {
        if {$cycle < 60} {
            lappend values [expr {-30e-12 * sin(3.141592653589793 * $cycle / 60.0)}]
        } else {
            lappend values 0.0
        }
    }
    set once [expr {abs([measure::window_move [lrange $values 0 45] 16]) < 3.125e-12}]
    list $once [expr {[measure::settled_at $values 16 3.125e-12] > 60}]
} {1 1}

test settled-at-4 {a constant list settles at its first two windows} {
    measure::settled_at [lrepeat 40 5e-10] 16 3.125e-12
} 32

# correction

test correction-1 {a lead that falls back by most of a positive step} {
    measure::correction_sign 630e-12 603e-12 31.25e-12
} 1

test correction-2 {a lead that grows further is the wrong sign} {
    measure::correction_sign 630e-12 680e-12 31.25e-12
} 0

test correction-3 {a negative step corrected upward} {
    measure::correction_sign 570e-12 601e-12 -31.25e-12
} 1

test correction-4 {a move of under a quarter of the step does not count} {
    measure::correction_sign 630e-12 623e-12 31.25e-12
} 0

test correction-5 {a move of just over a quarter of the step counts} {
    measure::correction_sign 630e-12 622e-12 31.25e-12
} 1

test correction-6 {no step fails} -body {
    measure::correction_sign 630e-12 620e-12 0
} -returnCodes error -match glob -result {a correction needs a step}

test correction-step-1 {a step of 38 ps is judged as taken} {
    near [measure::correction_step 38e-12 31.25e-12] 38e-12 1e-18
} 1

test correction-step-2 {a step of 25 ps is judged as a whole LSB} {
    near [measure::correction_step 25e-12 31.25e-12] 31.25e-12 1e-18
} 1

test correction-step-3 {a small negative step keeps its sign} {
    near [measure::correction_step -10e-12 31.25e-12] -31.25e-12 1e-18
} 1

test correction-step-4 {a 38 ps step needs 9.5 ps back, not 7.8 ps} {
    list [measure::correction_sign 668e-12 659e-12 [measure::correction_step 38e-12 31.25e-12]] \
        [measure::correction_sign 668e-12 658e-12 [measure::correction_step 38e-12 31.25e-12]]
} {0 1}

test correction-step-5 {a garbled step fails} -body {
    measure::correction_step 38ps 31.25e-12
} -returnCodes error -match glob -result {not a step*}

test correction-step-6 {no least step fails} -body {
    measure::correction_step 38e-12 0
} -returnCodes error -result {the least step must be positive}

cleanupTests
