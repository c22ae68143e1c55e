package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {measure ngspice common blocks} {
    source [file join $root benches $part.tcl]
}
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# admittance of R2 = 4.36 kohm in series with C2 = 167.3 pF, beside C1 = 4.85 pF
proc admittance {omega} {
    set r2 4360.0
    set c1 4.85e-12
    set c2 167.3e-12
    set x [expr {$omega * $r2 * $c2}]
    list [expr {$omega * $x * $c2 / (1 + $x * $x)}] [expr {$omega * $c1 + $omega * $c2 / (1 + $x * $x)}]
}

proc branches_at {frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    lassign [admittance $omega] conductance susceptance
    filter_branches 172.15e-12 $omega $conductance $susceptance
}

# branches from the admittance

test branches-1 {R2, C1 and C2 come back from the admittance at 1.5 MHz} {
    lassign [branches_at 1.5e6] r2 c1 c2
    list [near $r2 4360.0 1e-6] [near $c1 4.85e-12 1e-20] [near $c2 167.3e-12 1e-20]
} {1 1 1}

test branches-2 {the same filter read at 10 MHz, where the C2 branch is nearly resistive} {
    lassign [branches_at 10e6] r2 c1 c2
    list [near $r2 4360.0 1e-6] [near $c1 4.85e-12 1e-20] [near $c2 167.3e-12 1e-20]
} {1 1 1}

test branches-3 {susceptance over the total capacitance's fails} -body {
    filter_branches 172.15e-12 1e7 2e-4 2e-3
} -returnCodes error -match glob -result {not the admittance of the loop filter*}

test branches-4 {a negative conductance fails} -body {
    filter_branches 172.15e-12 1e7 -2e-4 5e-5
} -returnCodes error -match glob -result {not the admittance of the loop filter*}

test branches-5 {a reading that leaves no C1 fails} -body {
    filter_branches 172.15e-12 1e7 2e-4 1e-6
} -returnCodes error -match glob -result {*gives C1*}

test branches-6 {a garbled value fails} -body {
    filter_branches 172.15e-12 1e7 nan 5e-5
} -returnCodes error -match glob -result {not a number*}

# Bench files, written through a 1000 H hold whose admittance is taken off. At
# 1 kHz the C2 branch already reads 3.4 fF short.

test admittance-1 {a filter read through the hold} {
    lassign [filter_admittance $cases _known 1e3] r2 c1 c2
    list [near $r2 4360.0 0.05] [near $c1 4.85e-12 0.5e-15] [near $c2 167.3e-12 10e-15]
} {1 1 1}

test admittance-2 {the hold read at the wrong size misses C2} {
    lassign [filter_admittance $cases _known 1e6] - - c2
    expr {$c2 < 150e-12}
} 1

test admittance-3 {the hold read with the wrong sign misses C2} {
    lassign [filter_admittance $cases _known -1e3] - - c2
    expr {$c2 < 150e-12}
} 1

test admittance-4 {a missing reading fails} -body {
    filter_admittance $cases _none 1e3
} -returnCodes error -match glob -result {no data file*}

test admittance-5 {a garbled reading fails} -body {
    filter_admittance $cases _garbled 1e3
} -returnCodes error -match glob -result {not a number*}

test admittance-6 {a reading of one frequency fails} -body {
    filter_admittance $cases _one 1e3
} -returnCodes error -match glob -result {*holds no low and high frequency*}

test admittance-7 {the loop's frequency read first fails} -body {
    filter_admittance $cases _swapped 1e3
} -returnCodes error -match glob -result {*holds no low and high frequency*}

# operating point

test point-1 {vctrl at the lock voltage with the dump node on it gives the hold's current} {
    near [filter_operating_point $cases _known 0.903] 4.0352695420e-07 1e-18
} 1

test point-2 {vctrl away from the lock voltage fails} -body {
    filter_operating_point $cases _known 0.8
} -returnCodes error -match glob -result {vctrl sat at 0.9030 V*}

test point-3 {a dump node far from vctrl fails} -body {
    filter_operating_point $cases _bias_off 0.903
} -returnCodes error -match glob -result {*dump node sat 847.0 mV off vctrl*}

test point-4 {a missing operating point fails} -body {
    filter_operating_point $cases _none 0.903
} -returnCodes error -match glob -result {no data file*}

test point-5 {a garbled operating point fails} -body {
    filter_operating_point $cases _garbled 0.903
} -returnCodes error -match glob -result {not a number in *filter_op_garbled.dat: nan}

# C1 at a code

test c1-at-1 {C1 runs from the reading with no IDAC unit on to the one with all seven, by fine code} {
    set filter_fine_c1 {4.801e-12 4.904e-12}
    lmap code {0 19 24 31} {format %.4f [expr {[filter_c1_at $code] * 1e12}]}
} {4.8010 4.8451 4.8010 4.9040}

test c1-at-2 {a code outside the 32 fails} -body {
    set filter_fine_c1 {4.801e-12 4.904e-12}
    filter_c1_at 32
} -returnCodes error -match glob -result {not a phase code: 32}

test c1-at-3 {no readings fail} -body {
    unset -nocomplain filter_fine_c1
    filter_c1_at 19
} -returnCodes error -match glob -result {*not been read*}

cleanupTests
