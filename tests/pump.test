package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# offsets of codes 0 and 7 of each of four segments, with fine steps of
# fine seconds and coarse steps listed (the wrap closes the period)
proc segment_ends {fine coarse_steps} {
    set result {}
    set start 0.0
    foreach coarse $coarse_steps segment {0 1 2 3} {
        lappend result [expr {8 * $segment}] $start [expr {8 * $segment + 7}] [expr {$start + 7 * $fine}]
        set start [expr {$start + $coarse}]
    }
    return $result
}

proc trims {} {
    set result {}
    for {set trim 0} {$trim < 16} {incr trim} {
        lappend result [expr {1 + 0.032 * ($trim - 7.5)}]
    }
    return $result
}

# zero charge

test zero-charge-1 {charge falling 100 uA a second of lead crosses zero where expected} {
    near [measure::zero_charge_lead {{500e-12 2e-15} {600e-12 -8e-15}}] 520e-12 1e-18
} 1

test zero-charge-2 {the same periods in the other order} {
    near [measure::zero_charge_lead {{600e-12 -8e-15} {500e-12 2e-15}}] 520e-12 1e-18
} 1

test zero-charge-3 {a crossing outside the two leads is extrapolated} {
    near [measure::zero_charge_lead {{0 -1e-15} {100e-12 -11e-15}}] -10e-12 1e-18
} 1

test zero-charge-4 {equal charges fail} -body {
    measure::zero_charge_lead {{0 1e-15} {100e-12 1e-15}}
} -returnCodes error -match glob -result {*different charges}

test zero-charge-5 {one period fails} -body {
    measure::zero_charge_lead {{0 1e-15}}
} -returnCodes error -match glob -result {zero charge needs two*}

test zero-charge-6 {a garbled period fails} -body {
    measure::zero_charge_lead {{0 1e-15} {100e-12 x}}
} -returnCodes error -match glob -result {a period must be*}

# trim pick

test trim-pick-1 {ideal steps measured at trim 7 keep trim 7} {
    set present [lindex [trims] 7]
    lindex [measure::trim_pick [segment_ends 31.25e-12 {250e-12 250e-12 250e-12 250e-12}] $present [trims] 1e-9] 0
} 7

test trim-pick-2 {fine steps 6.4% short at trim 7 want two codes more} {
    set present [lindex [trims] 7]
    set fine [expr {31.25e-12 * (1 - 0.064 / (1 + 0.032 * 1.5))}]
    lindex [measure::trim_pick [segment_ends $fine {250e-12 250e-12 250e-12 250e-12}] $present [trims] 1e-9] 0
} 9

test trim-pick-3 {fine steps 9.6% long at trim 7 want three codes fewer} {
    set present [lindex [trims] 7]
    set fine [expr {31.25e-12 * (1 + 0.096 / (1 - 0.032 * 3.5))}]
    lindex [measure::trim_pick [segment_ends $fine {250e-12 250e-12 250e-12 250e-12}] $present [trims] 1e-9] 0
} 4

test trim-pick-4 {ideal steps predict no dnl} {
    set present [lindex [trims] 7]
    near [lindex [measure::trim_pick [segment_ends 31.25e-12 {250e-12 250e-12 250e-12 250e-12}] $present [trims] 1e-9] 1] 0.0 1e-9
} 1

test trim-pick-5 {a short coarse step sets the worst dnl in either order} {
    set present [lindex [trims] 7]
    set first [measure::trim_pick [segment_ends 31.25e-12 {240e-12 250e-12 250e-12 260e-12}] $present [list $present] 1e-9]
    set second [measure::trim_pick [segment_ends 31.25e-12 {260e-12 250e-12 250e-12 240e-12}] $present [list $present] 1e-9]
    list [near [lindex $first 1] 0.32 1e-9] [near [lindex $second 1] 0.32 1e-9]
} {1 1}

test trim-pick-6 {the trim is picked from the steps, not from the order of the gains} {
    set present [lindex [trims] 7]
    set fine [expr {31.25e-12 * (1 - 0.064 / (1 + 0.032 * 1.5))}]
    lindex [measure::trim_pick [segment_ends $fine {250e-12 250e-12 250e-12 250e-12}] $present [lreverse [trims]] 1e-9] 0
} 6

test trim-pick-7 {a missing segment end fails} -body {
    measure::trim_pick {0 0 7 218e-12 8 250e-12 16 500e-12 23 718e-12 24 750e-12 31 968e-12 30 900e-12} 1.0 {1.0} 1e-9
} -returnCodes error -match glob -result {*no offset for code 15}

test trim-pick-8 {an odd list of offsets fails} -body {
    measure::trim_pick {0 0 7} 1.0 {1.0} 1e-9
} -returnCodes error -match glob -result {the trim pick needs code*}

test trim-pick-9 {no trim codes fail} -body {
    measure::trim_pick [segment_ends 31.25e-12 {250e-12 250e-12 250e-12 250e-12}] 1.0 {} 1e-9
} -returnCodes error -match glob -result {*one trim code or more}

# sample

test sample-1 {a ramp read at times in any order} {
    set result [measure::sample {0 1 2 4} {0 10 20 40} {3.5 0.25 2}]
    list [near [lindex $result 0] 35.0 1e-12] [near [lindex $result 1] 2.5 1e-12] [near [lindex $result 2] 20.0 1e-12]
} {1 1 1}

test sample-2 {the ends of the data are inside} {
    measure::sample {0 1} {3 5} {0 1}
} {3.0 5.0}

test sample-3 {a time past the data fails} -body {
    measure::sample {0 1} {3 5} {0.5 1.5}
} -returnCodes error -match glob -result {*outside the data}

test sample-4 {a garbled time fails} -body {
    measure::sample {0 1} {3 5} {x}
} -returnCodes error -match glob -result {not a time*}

test sample-5 {times out of order fail} -body {
    measure::sample {0 2 1 3} {0 1 2 3} {1.5}
} -returnCodes error -match glob -result {times must rise}

cleanupTests
