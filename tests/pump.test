package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches measure.tcl]
set root [file dirname $here]
foreach part {ngspice common pump} {
    source [file join $root benches $part.tcl]
}
set vdd 1.8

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

# periods of a slope run: code, lead, charge, then window, edge and quiet
# current, which pump_slopes does not read
proc slope_period {code lead slope offset {error 0}} {
    list $code $lead [expr {$slope * ($offset - $lead) + $error}] 0 0 0 0
}

test slope-slots-1 {each code is repeated once at -100 ps, then read at its ideal lead and +-100 ps} {
    lmap slot [pump_slope_slots {8}] {format "%d %.0f" [lindex $slot 0] [expr {[lindex $slot 1] * 1e12}]}
} {{8 150} {8 150} {8 250} {8 350}}

test slope-slots-2 {the bench's run ends with one period of code 0 and its long up and down pulses} {
    lmap slot [lrange [pump_slope_slots {0 1} 1] 7 end] {format "%d %.0f" [lindex $slot 0] [expr {[lindex $slot 1] * 1e12}]}
} {{1 131} {0 0} {0 -2000} {0 2000}}

test pump-slopes-1 {the first period of a code and the long pulses are left out} {
    set periods [list \
        [slope_period 0 -100e-12 89e-6 3e-12 1.7e-15] \
        [slope_period 0 -100e-12 89e-6 3e-12] [slope_period 0 0 89e-6 3e-12] [slope_period 0 100e-12 89e-6 3e-12] \
        [slope_period 0 -2e-9 89e-6 3e-12] [slope_period 0 2e-9 89e-6 3e-12 -40e-15] \
        [slope_period 8 150e-12 88.5e-6 252e-12 -1.7e-15] \
        [slope_period 8 150e-12 88.5e-6 252e-12] [slope_period 8 250e-12 88.5e-6 252e-12] \
        [slope_period 8 350e-12 88.5e-6 252e-12]]
    lmap {code slope} [pump_slopes $periods] {format "%d %.2f" $code [expr {$slope * 1e6}]}
} {{0 89.00} {8 88.50}}

test pump-slopes-2 {a code read once only has no slope and fails} -body {
    pump_slopes [list [slope_period 8 150e-12 88.5e-6 252e-12] [slope_period 8 150e-12 88.5e-6 252e-12]]
} -returnCodes error -match glob -result {a charge slope needs two periods*}

set static_periods {{0 -2e-9 0 17.5e-9 36.9e-9 24.55e-9 0.2e-6} {0 2e-9 0 37.5e-9 56.9e-9 48.55e-9 0.2e-6}}

test pump-static-1 {87 uA up and 86 uA down over the flat part of the long pulses, their ringing left out} {
    lmap current [pump_static [file join $here cases pump_static.dat] $static_periods] {
        format %.3f [expr {$current * 1e6}]
    }
} {87.000 86.000}

test pump-static-2 {one long pulse fails} -body {
    pump_static [file join $here cases pump_static.dat] [lrange $static_periods 0 0]
} -returnCodes error -match glob -result {*holds 1 long pulses*}

test pump-static-3 {two pulses of one sign fail} -body {
    pump_static [file join $here cases pump_static.dat] \
        [list [lindex $static_periods 0] {0 -2e-9 0 17.5e-9 36.9e-9 24.55e-9 0.2e-6}]
} -returnCodes error -match glob -result {*currents of one sign}

test pump-static-4 {a garbled waveform fails} -body {
    pump_static [file join $here cases garbled.dat] $static_periods
} -returnCodes error -match glob -result {*}

proc slope_figures {slopes} {
    set figures [pump_slope_figures [file join $::here cases pump_static.dat] $::static_periods $slopes]
    list [dict get $figures min_code] [format %.1f [expr {[dict get $figures min] * 1e6}]] \
        [dict get $figures max_code] [format %.1f [expr {[dict get $figures max] * 1e6}]]
}

test slope-figures-1 {the least and greatest slope keep their codes} {
    slope_figures {0 87.4e-6 24 83.9e-6 31 87.5e-6}
} {24 83.9 31 87.5}

test slope-figures-2 {the same slopes in the other order} {
    slope_figures {31 87.5e-6 24 83.9e-6 0 87.4e-6}
} {24 83.9 31 87.5}

test slope-figures-3 {a run without its long pulses fails} -body {
    pump_slope_figures [file join $here cases pump_static.dat] [lrange $static_periods 0 0] {0 87e-6 16 86e-6}
} -returnCodes error -match glob -result {*holds 1 long pulses*}

# a first pass whose codes lock at their ideal offsets, fine steps scaled
proc first_pass {fine_scale} {
    global code_lsb
    set gain 89e-6
    set periods [list [list 0 -50e-12 [expr {$gain * 50e-12}]] [list 0 50e-12 [expr {-$gain * 50e-12}]]]
    foreach code {7 7 15 8 8 16 17 17 17 23 23 31 24 24} {
        set offset [expr {(($code / 8) * 8 + ($code % 8) * $fine_scale) * $code_lsb}]
        set lead [expr {$code * $code_lsb}]
        lappend periods [list $code $lead [expr {$gain * ($offset - $lead)}]]
    }
    return $periods
}

test pump-pick-1 {ideal steps at trim 7 keep trim 7} {
    pump_pick [first_pass 1.0] 7
} 7

test pump-pick-2 {fine steps 6.4% short at trim 7 want two codes more} {
    pump_pick [first_pass 0.936] 7
} 9

test pump-pick-3 {a first pass that opens without code 0 fails} -body {
    pump_pick [lrange [first_pass 1.0] 2 end] 7
} -returnCodes error -match glob -result {a pump pass must open*}

test pump-prepare-1 {a pump run given no lock voltage fails} -body {
    pump_prepare pump_none pump_short {{{0 0}}} {} {}
} -returnCodes error -match glob -result {not a control voltage*}

test pump-prepare-2 {a lock voltage outside the supply fails} -body {
    pump_prepare pump_none pump_short {{{0 0}}} {} 2.1
} -returnCodes error -match glob -result {not a control voltage*}

# control window

proc window_case {name} {
    file join $::here cases window_$name.dat
}

proc window_read {{up up} {down down} {idle idle}} {
    pump_window_sweeps [window_case $up] [window_case $down] [window_case $idle]
}

proc window_edges {up down {preset 0.9}} {
    lassign [window_read $up $down] voltages source sink
    pump_window_edges $voltages [pump_mismatch $source $sink] $preset 0.02
}

test window-sweeps-1 {the sink reads positive and the dump column is kept} {
    lassign [window_read] voltages up down dump
    list [llength $voltages] [near [lindex $up 9] 1e-4 1e-12] [near [lindex $down 9] 1e-4 1e-12] \
        [near [lindex $dump 0] 0.05 1e-12]
} {19 1 1 1}

test window-mismatch-1 {4 uA short of 100 uA is 4.08% of the mean, with the sign of up less down} {
    lassign [pump_mismatch {96e-6 100e-6} {100e-6 96e-6}] first second
    list [near $first -0.0408163 1e-6] [near $second 0.0408163 1e-6]
} {1 1}

test window-edges-1 {the sink fails below 0.4 V and the source above 1.4 V} {
    lassign [window_edges up down] low high
    list [near $low 0.3343333 1e-6] [near $high 1.4490000 1e-6]
} {1 1}

test window-edges-2 {source and sink swapped give the same edges} {
    lassign [window_read] voltages source sink
    lassign [pump_window_edges $voltages [pump_mismatch $sink $source] 0.9 0.02] low high
    list [near $low 0.3343333 1e-6] [near $high 1.4490000 1e-6]
} {1 1}

test window-edges-3 {the edge is the first crossing from the preset, not a later recovery} {
    lassign [window_edges up_recovers down] low high
    near $high 1.4490000 1e-6
} 1

test window-edges-4 {a preset outside the window fails} -body {
    window_edges up down 1.55
} -returnCodes error -match glob -result {*has no window}

test window-edges-5 {a mismatch under the limit to the end of the sweep fails} -body {
    pump_window_edges {0 0.5 1.0 1.5} {0 0 0 0} 0.9 0.02
} -returnCodes error -match glob -result {*to the low end of the sweep}

test window-edges-6 {a preset outside the sweep fails} -body {
    pump_window_edges {0 0.5 1.0} {0 0 0} 1.2 0.02
} -returnCodes error -match glob -result {*outside the sweep}

test window-sweeps-2 {up and down files swapped fail on the signs} -body {
    window_read down up
} -returnCodes error -match glob -result {*do not source up and sink down*}

test window-sweeps-3 {a shorter down sweep fails} -body {
    window_read up short
} -returnCodes error -match glob -result {*do not share their control voltages}

test window-sweeps-4 {a garbled sweep fails} -body {
    pump_window_sweeps [window_case up] [file join $here cases garbled.dat] [window_case idle]
} -returnCodes error -match glob -result {not a number*}

test window-sweeps-5 {a missing sweep fails} -body {
    window_read up down missing
} -returnCodes error -match glob -result {no data file*}

test window-sweeps-6 {an idle sweep without the dump column fails} -body {
    window_read up down up
} -returnCodes error -match glob -result {*lacks a column}

test dump-error-1 {inside the window the dump sits 50 mV high at 0.334 to 0.3 V} {
    lassign [window_read] voltages - - dump
    near [pump_dump_error $voltages $dump 0.3343333 1.449] 0.01 1e-9
} 1

test dump-error-2 {a window reaching 0.3 V takes the 50 mV there} {
    lassign [window_read] voltages - - dump
    near [pump_dump_error $voltages $dump 0.25 1.449] 0.05 1e-9
} 1

test dump-error-3 {a window between two sweep points fails} -body {
    pump_dump_error {0 1} {0 1} 0.2 0.8
} -returnCodes error -result {no sweep point lies inside the window}

# mismatch sample

proc sample_header {text} {
    set path [makeFile $text sample_header.spice]
    set ::header $path
    pump_sample
}

test pump-sample-1 {the kit's mismatch section marks a sample} {
    sample_header ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.temp 27"
} 1

test pump-sample-2 {the nominal section does not} {
    sample_header ".param MC_MM_SWITCH=0\n.temp 27"
} 0

test pump-sample-3 {a hand-run header with no switch is nominal} {
    sample_header ".option seed=1\n.temp 27"
} 0

test pump-sample-4 {a garbled switch fails} -body {
    sample_header ".param mc_mm_switch=on"
} -returnCodes error -match glob -result {*MC_MM_SWITCH to on}

test pump-sample-5 {two different switches fail} -body {
    sample_header ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1"
} -returnCodes error -match glob -result {*MC_MM_SWITCH to 0 and 1}

cleanupTests
