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

test slope-slots-1 {each code is held at its centre for two periods, then read 8 ps either side} {
    lmap slot [pump_slope_slots {8 252e-12}] {format "%d %.0f" [lindex $slot 0] [expr {[lindex $slot 1] * 1e12}]}
} {{8 252} {8 252} {8 244} {8 260}}

test slope-slots-2 {the bench's run ends with one period of code 0 and its long up and down pulses} {
    lmap slot [lrange [pump_slope_slots {0 3e-12 1 34e-12} 1] 8 end] {format "%d %.0f" [lindex $slot 0] [expr {[lindex $slot 1] * 1e12}]}
} {{0 0} {0 -2000} {0 2000}}

test slope-slots-5 {one held period and readings 25 ps either side where given} {
    lmap slot [pump_slope_slots {8 252e-12} 0 1 25e-12] {format "%d %.0f" [lindex $slot 0] [expr {[lindex $slot 1] * 1e12}]}
} {{8 252} {8 227} {8 277}}

test slope-slots-3 {a garbled centre fails} -body {
    pump_slope_slots {8 x}
} -returnCodes error -match glob -result {not a lead for code 8*}

test slope-slots-4 {a code without its centre fails} -body {
    pump_slope_slots {8 252e-12 16}
} -returnCodes error -match glob -result {*code lead pairs}

test ideal-centres-1 {ideal centres sit a code's LSBs from code 0} {
    lmap {code lead} [pump_ideal_centres {0 19}] {format "%d %.2f" $code [expr {$lead * 1e12}]}
} {{0 0.00} {19 593.75}}

test pump-slopes-1 {the two periods that hold a code and the long pulses are left out} {
    set periods [list \
        [slope_period 0 3e-12 89e-6 3e-12 1.7e-15] [slope_period 0 3e-12 89e-6 3e-12 0.4e-15] \
        [slope_period 0 -5e-12 89e-6 3e-12] [slope_period 0 11e-12 89e-6 3e-12] \
        [slope_period 8 252e-12 88.5e-6 252e-12 -1.7e-15] [slope_period 8 252e-12 88.5e-6 252e-12 -0.4e-15] \
        [slope_period 8 244e-12 88.5e-6 252e-12] [slope_period 8 260e-12 88.5e-6 252e-12] \
        [slope_period 0 0 89e-6 3e-12 -1e-15] \
        [slope_period 0 -2e-9 89e-6 3e-12] [slope_period 0 2e-9 89e-6 3e-12 -40e-15]]
    lmap {code slope} [pump_slopes $periods] {format "%d %.2f" $code [expr {$slope * 1e6}]}
} {{0 89.00} {8 88.50}}

test pump-slopes-2 {a code read once only has no slope and fails} -body {
    pump_slopes [list [slope_period 8 252e-12 88.5e-6 252e-12] [slope_period 8 252e-12 88.5e-6 252e-12] \
        [slope_period 8 244e-12 88.5e-6 252e-12]]
} -returnCodes error -match glob -result {a charge slope needs two periods*}

test pump-readings-1 {a code read in two runs fails} -body {
    pump_readings [list [slope_period 8 252e-12 88.5e-6 252e-12] [slope_period 8 252e-12 88.5e-6 252e-12] \
        [slope_period 8 244e-12 88.5e-6 252e-12] \
        [slope_period 9 280e-12 88.5e-6 280e-12] [slope_period 9 280e-12 88.5e-6 280e-12] \
        [slope_period 8 252e-12 88.5e-6 252e-12] [slope_period 8 252e-12 88.5e-6 252e-12] \
        [slope_period 8 260e-12 88.5e-6 252e-12]]
} -returnCodes error -match glob -result {*read code 8 twice}

test pump-readings-2 {a code held again with no reading of its own is no second reading} {
    set readings [pump_readings [list [slope_period 0 0 89e-6 0] [slope_period 0 0 89e-6 0] \
        [slope_period 0 -8e-12 89e-6 0] \
        [slope_period 1 31e-12 89e-6 31e-12] [slope_period 1 31e-12 89e-6 31e-12] \
        [slope_period 1 23e-12 89e-6 31e-12] \
        [slope_period 0 0 89e-6 0] [slope_period 0 -2e-9 89e-6 0] [slope_period 0 2e-9 89e-6 0]]]
    lmap {code periods} $readings {list $code [llength $periods]}
} {{0 1} {1 1}}

# readings of code 8, locked at 255 ps, read 8 ps either side of centre
proc fit_of {centre slope} {
    set periods [list [slope_period 8 $centre $slope 255e-12] [slope_period 8 $centre $slope 255e-12] \
        [slope_period 8 [expr {$centre - 8e-12}] $slope 255e-12] [slope_period 8 [expr {$centre + 8e-12}] $slope 255e-12]]
    dict get [pump_slope_fits [pump_readings $periods]] 8
}

test slope-fits-1 {slope and zero of a straight charge, the zero inside the readings} {
    set fit [fit_of 252e-12 84e-6]
    list [format %.2f [expr {[dict get $fit slope] * 1e6}]] [format %.2f [expr {[dict get $fit zero] * 1e12}]] \
        [format %.0f [expr {[lindex [dict get $fit nearest] 1] * 1e12}]]
} {84.00 255.00 260}

test slope-fits-2 {a zero beyond the readings is reached along their line} {
    set fit [fit_of 270e-12 42e-6]
    list [format %.2f [expr {[dict get $fit slope] * 1e6}]] [format %.2f [expr {[dict get $fit zero] * 1e12}]] \
        [format %.0f [expr {[lindex [dict get $fit nearest] 1] * 1e12}]]
} {42.00 255.00 262}

test slope-fits-3 {a charge that rises with the lead fails} -body {
    fit_of 252e-12 -84e-6
} -returnCodes error -match glob -result {the charge does not fall*}

test centre-miss-1 {the largest distance of a zero from its centre, in either order} {
    set fits [dict create 8 [fit_of 252e-12 84e-6] 9 [dict create zero 290e-12]]
    list [format %.2f [expr {[pump_centre_miss $fits {8 252e-12 9 281e-12}] * 1e12}]] \
        [format %.2f [expr {[pump_centre_miss $fits {9 281e-12 8 252e-12}] * 1e12}]]
} {9.00 9.00}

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

proc slope_run {periods slopes} {
    dict create slopes $slopes \
        parts [list [dict create path [file join $::here cases pump_static.dat] periods $periods]]
}

proc slope_figures {slopes} {
    set figures [pump_slope_figures [slope_run $::static_periods $slopes]]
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
    pump_slope_figures [slope_run [lrange $static_periods 0 0] {0 87e-6 16 86e-6}]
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

test lead-estimates-1 {ideal steps at the trim they were read at give the ideal leads} {
    set centres [pump_lead_estimates [first_pass 1.0] 7 7]
    list [llength $centres] [format %.2f [expr {[dict get $centres 19] * 1e12}]] \
        [format %.2f [expr {[dict get $centres 31] * 1e12}]]
} {64 593.75 968.75}

test lead-estimates-2 {fine steps 6.4% short at trim 7 grow by the fine current of trim 9} {
    set centres [pump_lead_estimates [first_pass 0.936] 7 9]
    lmap code {0 3 8 19} {format %.3f [expr {[dict get $centres $code] * 1e12}]}
} {0.000 93.457 250.000 593.457}

test lead-estimates-3 {a first pass without a segment's last code fails} -body {
    set periods [lmap period [first_pass 1.0] {
        if {[lindex $period 0] == 31} continue
        set period
    }]
    pump_lead_estimates $periods 7 7
} -returnCodes error -match glob -result {*no code 31*}

test tight-corner-1 {only the typical corner's settled runs take the tight tolerances} -body {
    set saved [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
    set result {}
    foreach corner {typical slow fast} {
        set env(SIGNOFF_CORNER) $corner
        lappend result [pump_tight_corner]
    }
    set result
} -cleanup {
    if {$saved eq ""} {unset -nocomplain env(SIGNOFF_CORNER)} else {set env(SIGNOFF_CORNER) $saved}
} -result {1 0 0}

test tight-corner-2 {no corner set fails} -body {
    set saved [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
    unset -nocomplain env(SIGNOFF_CORNER)
    pump_tight_corner
} -cleanup {
    if {$saved ne ""} {set env(SIGNOFF_CORNER) $saved}
} -returnCodes error -match glob -result {SIGNOFF_CORNER is not set}

test pump-prepare-1 {a pump run given no lock voltage fails} -body {
    pump_prepare pump_none pump_short {{{0 0}}} {} {}
} -returnCodes error -match glob -result {not a control voltage*}

test pump-prepare-2 {a lock voltage outside the supply fails} -body {
    pump_prepare pump_none pump_short {{{0 0}}} {} 2.1
} -returnCodes error -match glob -result {not a control voltage*}

# settled runs

proc slot_text {slots} {
    lmap slot $slots {format "%d %.2f" [lindex $slot 0] [expr {[lindex $slot 1] * 1e12}]}
}

test settled-slots-1 {after the opening pair each code is held at its centre and read either side} {
    slot_text [pump_settled_slots {0 7} {0 2e-12 7 220e-12 8 250e-12}]
} {{0 -50.00} {0 50.00} {0 2.00} {0 2.00} {0 -6.00} {0 10.00} {7 220.00} {7 220.00} {7 212.00} {7 228.00}}

test settled-slots-2 {the long pulses follow the codes} {
    slot_text [lrange [pump_settled_slots {1} {1 31.25e-12} 1] 6 end]
} {{0 0.00} {0 -2000.00} {0 2000.00}}

test settled-slots-3 {a code without a lead estimate fails} -body {
    pump_settled_slots {0 9} {0 0 8 250e-12}
} -returnCodes error -match glob -result {no lead estimate for code 9}

test settled-slots-4 {the walk changes one unit a step and holds every code once} {
    set walk [pump_walk]
    set far 0
    foreach code [lrange $walk 0 end-1] next [lrange $walk 1 end] {
        if {abs($next % 8 - $code % 8) + abs($next / 8 - $code / 8) != 1} {
            incr far
        }
    }
    list [lsort -integer $walk] $far
} [list [lsort -integer [lsearch -all [lrepeat 32 x] x]] 0]

# Periods of a settled run over codes, each code settling at offset
# 8 * coarse + fine_scale * fine LSB with the slope in slopes (A a second,
# 89 uA where none is given). Centres sit 3 ps early. The first period after
# each change carries jump more charge, as a first period after seven IDAC
# units does.
proc settled_periods {codes slopes fine_scale jump {static 0} {holds 2}} {
    global code_lsb
    set gain 89e-6
    set centres {}
    foreach code $codes {
        lappend centres $code [expr {(($code / 8) * 8 + ($code % 8) * $fine_scale) * $code_lsb - 3e-12}]
    }
    set periods {}
    set previous {}
    foreach slot [pump_settled_slots $codes $centres $static $holds] {
        lassign $slot code lead
        set offset [expr {(($code / 8) * 8 + ($code % 8) * $fine_scale) * $code_lsb}]
        set slope [expr {[dict exists $slopes $code] ? [dict get $slopes $code] : $gain}]
        set charge [expr {$slope * ($offset - $lead) + ($code == $previous ? 0 : $jump)}]
        lappend periods [list $code $lead $charge 0 0 0 0]
        set previous $code
    }
    list $periods $centres
}

proc offset_text {offsets} {
    lmap {code offset} $offsets {format "%d %.3f" $code [expr {$offset * 1e12}]}
}

test settled-offsets-1 {first periods 2 fC off are left out and each code reads its own zero and slope} {
    lassign [settled_periods {0 7 8 15} {7 40e-6 8 80e-6} 0.96 2e-15] periods
    lassign [pump_settled_offsets $periods {0 7 8 15}] offsets slopes
    list [offset_text $offsets] [lmap {code slope} $slopes {format "%d %.2f" $code [expr {$slope * 1e6}]}]
} {{{0 0.000} {7 210.000} {8 250.000} {15 460.000}} {{0 89.00} {7 40.00} {8 80.00} {15 89.00}}}

test settled-offsets-2 {the period read for the spur is each code's reading nearer its zero} {
    lassign [settled_periods {0 7 8} {} 1.0 2e-15] periods
    lmap period [lindex [pump_settled_offsets $periods {0 7 8}] 2] {
        format "%d %.2f" [lindex $period 0] [expr {[lindex $period 1] * 1e12}]
    }
} {{0 5.00} {7 223.75} {8 255.00}}

test settled-offsets-3 {the long pulses after the codes are no reading} {
    lassign [settled_periods {0 7} {} 1.0 2e-15 1] periods
    offset_text [lindex [pump_settled_offsets $periods {0 7}] 0]
} {{0 0.000} {7 218.750}}

test settled-offsets-4 {a code with no reading fails} -body {
    lassign [settled_periods {0 7} {} 1.0 0] periods
    pump_settled_offsets [lrange $periods 0 end-2] {0 7}
} -returnCodes error -match glob -result {*no reading of code 7}

test settled-offsets-5 {a code read twice fails} -body {
    lassign [settled_periods {0 7} {} 1.0 0] periods
    pump_settled_offsets [concat $periods [lrange $periods 2 5]] {0 7}
} -returnCodes error -match glob -result {*read code 0 twice}

test settled-offsets-6 {a run that opens without code 0 fails} -body {
    lassign [settled_periods {7 8} {} 1.0 0] periods
    pump_settled_offsets [lrange $periods 2 end] {7 8}
} -returnCodes error -match glob -result {a pump pass must open*}

# a part of a settled run over codes
proc settled_part {name codes slopes {trim 7} {holds 2}} {
    set folder [makeDirectory settled_$name]
    lassign [settled_periods $codes $slopes 0.96 2e-15 0 $holds] periods centres
    dict create codes $codes trim $trim folder $folder centres $centres periods $periods holds $holds
}

test settled-join-1 {both parts' zeros and slopes are joined, with the centres' largest miss} {
    set slopes {7 80e-6 16 40e-6}
    set joined [pump_settled_join [list [settled_part one {0 7 8} $slopes] [settled_part two {16 15} $slopes]]]
    list [offset_text [dict get $joined offsets]] [format %.2f [expr {[dict get $joined slopes 16] * 1e6}]] \
        [format %.2f [expr {[dict get $joined centre_miss] * 1e12}]]
} {{{0 0.000} {7 210.000} {8 250.000} {16 500.000} {15 460.000}} 40.00 3.00}

test settled-join-2 {each part lists its own codes for the spur} {
    set slopes {7 80e-6 16 40e-6}
    pump_settled_join [list [settled_part one {0 7 8} $slopes] [settled_part two {16 15} $slopes]]
    lmap line [split [string trim [ngspice::read_file [file join [temporaryDirectory] settled_two spur_windows.txt]]] \n] {lindex $line 0}
} {16 15}

test settled-join-6 {a part that holds each code one period is read after that period} {
    set slopes {7 80e-6 16 40e-6}
    set joined [pump_settled_join [list [settled_part one {0 7 8} $slopes 7 1] [settled_part two {16 15} $slopes 7 2]]]
    list [offset_text [dict get $joined offsets]] [format %.2f [expr {[dict get $joined slopes 7] * 1e6}]]
} {{{0 0.000} {7 210.000} {8 250.000} {16 500.000} {15 460.000}} 80.00}

test settled-join-3 {parts at two trims fail} -body {
    set slopes {7 80e-6 16 40e-6}
    pump_settled_join [list [settled_part one {0 7} $slopes 7] [settled_part two {16} $slopes 9]]
} -returnCodes error -match glob -result {*ran at trims 7 and 9}

test settled-join-4 {a code in two parts fails} -body {
    set slopes {7 80e-6 16 40e-6}
    pump_settled_join [list [settled_part one {0 7} $slopes] [settled_part two {7 16} $slopes]]
} -returnCodes error -match glob -result {code 7 is in two parts*}

test settled-join-5 {no part fails} -body {
    pump_settled_join {}
} -returnCodes error -match glob -result {*one part or more}

# worst spur of several runs

test spur-worst-1 {the largest spur is taken in either order} {
    list [pump_spur_worst {{-47.4 15} {-44.8 23}}] [pump_spur_worst {{-44.8 23} {-47.4 15}}]
} {{-44.8 23} {-44.8 23}}

test spur-worst-2 {a garbled spur fails} -body {
    pump_spur_worst {{-47.4 15} {x 23}}
} -returnCodes error -match glob -result {not a spur*}

test spur-worst-3 {a spur without its code fails} -body {
    pump_spur_worst {{-47.4}}
} -returnCodes error -match glob -result {not a spur*}

test spur-worst-4 {no spurs fail} -body {
    pump_spur_worst {}
} -returnCodes error -match glob -result {no spurs*}

# steps at the temperature ends

# 32 offsets with fine steps of fine_scale LSB and a detector skew s (s)
proc skewed_offsets {fine_scale skew} {
    global code_lsb
    set offsets [dict create]
    for {set code 0} {$code < 32} {incr code} {
        set coarse [expr {$code / 8}]
        dict set offsets $code [expr {$coarse * (8 * $code_lsb + $skew / 4.0) + ($code % 8) * $fine_scale * $code_lsb}]
    }
    return $offsets
}

proc steps_text {values} {
    lassign $values dnl span skew
    format "%.4f %.3f %.3f" $dnl [expr {$span * 1e12}] [expr {$skew * 1e12}]
}

test pump-steps-1 {ideal offsets have no dnl, a fine span of seven LSB and no skew} {
    steps_text [pump_steps [skewed_offsets 1.0 0]]
} {0.0000 218.750 0.000}

test pump-steps-2 {8 ps of skew takes 6 ps off the wrap, 0.192 LSB} {
    steps_text [pump_steps [skewed_offsets 1.0 8e-12]]
} {0.1920 218.750 8.000}

test pump-steps-3 {fine steps 6% short and -4 ps of skew leave 0.516 LSB on the wrap} {
    steps_text [pump_steps [skewed_offsets 0.94 -4e-12]]
} {0.5160 205.625 -4.000}

test pump-steps-4 {a missing code fails} -body {
    pump_steps [dict remove [skewed_offsets 1.0 0] 13]
} -returnCodes error -match glob -result {*offset of code 13}

test end-steps-1 {the worse end is taken, cold worse} {
    format %.4f [lindex [pump_end_steps [dict create cold [skewed_offsets 1.0 8e-12] hot [skewed_offsets 1.0 2e-12]]] 0]
} 0.1920

test end-steps-2 {the worse end is taken, hot worse} {
    format %.4f [lindex [pump_end_steps [dict create cold [skewed_offsets 1.0 2e-12] hot [skewed_offsets 1.0 8e-12]]] 0]
} 0.1920

test end-steps-3 {each end keeps its own steps} {
    set steps [lindex [pump_end_steps [dict create cold [skewed_offsets 0.94 -4e-12] hot [skewed_offsets 1.0 8e-12]]] 1]
    list [steps_text [dict get $steps cold]] [steps_text [dict get $steps hot]]
} {{0.5160 205.625 -4.000} {0.1920 218.750 8.000}}

test end-steps-4 {no end fails} -body {
    pump_end_steps {}
} -returnCodes error -match glob -result {no temperature end*}

# agreement of a settled run with the pump bench

# the first pass's settled readings at the ideal offsets
proc bench_readings {} {
    global code_lsb
    set readings [dict create]
    foreach code {0 7 8 17 23 24} {
        dict set readings $code [expr {$code * $code_lsb}]
    }
    return $readings
}

proc settled_run {moves} {
    global code_lsb
    set offsets [dict create]
    foreach code {0 7 8 15 16 17 23 24 31} {
        dict set offsets $code [expr {$code * $code_lsb + ([dict exists $moves $code] ? [dict get $moves $code] : 0)}]
    }
    dict create offsets $offsets folders /runs/pump_settled
}

set drift {0 7 8 15 16 23 24 31}

test first-settled-1 {the last repeat of each code and code 0 of the opening pair} {
    lmap {code offset} [pump_first_settled {0 1e-12 7 200e-12 7 220e-12 15 480e-12 8 262e-12 8 265e-12 17 550e-12 17 549e-12 17 548e-12}] {
        format "%d %.0f" $code [expr {$offset * 1e12}]
    }
} {{0 1} {7 220} {8 265} {17 548}}

test first-settled-2 {a pass that repeats nothing gives code 0 alone} {
    dict keys [pump_first_settled {0 1e-12 7 200e-12 15 480e-12}]
} 0

test code-dict-1 {offsets by code} {
    pump_code_dict {5e-12 36e-12 68e-12}
} {0 5e-12 1 36e-12 2 68e-12}

test agreement-1 {the largest difference of either sign is taken} -body {
    list [format %.3f [expr {[pump_agreement [settled_run {7 -1.2e-12 23 0.8e-12}] [bench_readings] $drift 1e-12] * 1e12}]] \
        [format %.3f [expr {[pump_agreement [settled_run {7 0.8e-12 23 -1.2e-12}] [bench_readings] $drift 1e-12] * 1e12}]]
} -result {1.200 1.200} -match glob -output {*short_run_agreement_ps = 1.2*}

test agreement-2 {a first-period reading 21 ps low fails} -body {
    pump_agreement [settled_run {7 -21e-12}] [bench_readings] $drift 1e-12
} -returnCodes error -match glob -result {*differs from the pump bench by 21.00 ps*} -output *

test agreement-3 {codes that the pump bench did not repeat are not compared} -body {
    format %.3f [expr {[pump_agreement [settled_run {15 -21e-12 31 9e-12}] [bench_readings] $drift 1e-12] * 1e12}]
} -result 0.000 -match glob -output {*repeats of codes 0 7 8 23 24*}

test agreement-4 {no code in common fails} -body {
    pump_agreement [settled_run {}] [bench_readings] {15 16 31} 1e-12
} -returnCodes error -match glob -result {*read none of codes 15 16 31*}

test agreement-5 {a garbled repeat spread fails} -body {
    pump_agreement [settled_run {}] [bench_readings] $drift 0.3ps
} -returnCodes error -match glob -result {not a repeat spread*}

test agreement-6 {4.5 ps passes two spreads of 2.5 ps and fails an eighth of an LSB} -body {
    set run [settled_run {23 4.5e-12}]
    list [format %.2f [expr {[pump_agreement $run [bench_readings] $drift 2.5e-12] * 1e12}]] \
        [catch {pump_agreement $run [bench_readings] $drift 1e-12} message] $message
} -match glob -result {4.50 1 {*by 4.50 ps, more than 3.91 ps}} -output *

test agreement-7 {3.5 ps passes an eighth of an LSB where two spreads are 2 ps} -body {
    format %.2f [expr {[pump_agreement [settled_run {23 -3.5e-12}] [bench_readings] $drift 1e-12] * 1e12}]
} -result 3.50 -output {*short_run_bound_ps = 3.90625*} -match glob

test agreement-8 {a garbled reading of the pump bench fails} -body {
    pump_agreement [settled_run {}] [dict replace [bench_readings] 8 x] $drift 1e-12
} -returnCodes error -match glob -result {not an offset for code 8*}

test agreement-9 {over codes 0 and 17 a move of code 24 is not compared, and one of code 17 is} -body {
    list [format %.3f [expr {[pump_agreement [settled_run {24 4.2e-12 17 -1.5e-12}] [bench_readings] {0 17} 1e-12] * 1e12}]] \
        [catch {pump_agreement [settled_run {17 5e-12}] [bench_readings] {0 17} 1e-12}]
} -result {1.500 1} -match glob -output {*repeats of codes 0 17*}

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

test preset-mismatch-1 {3.31% at 0.9 V is read between the points either side, whatever its sign} {
    set voltages {0.8 0.85 0.95 1.0}
    list [near [pump_preset_mismatch $voltages {0 0.0331 0.0331 0} 0.9] 0.0331 1e-12] \
        [near [pump_preset_mismatch $voltages {0 -0.02 -0.0462 0} 0.9] 0.0331 1e-12]
} {1 1}

test preset-mismatch-2 {the mismatch is taken at the preset, not at either sweep end} {
    near [pump_preset_mismatch {0.5 0.9 1.3} {0.08 0.01 0.05} 0.9] 0.01 1e-12
} 1

test preset-mismatch-3 {a preset outside the sweep fails} -body {
    pump_preset_mismatch {0.5 0.9 1.3} {0 0 0} 1.4
} -returnCodes error -match glob -result {*outside the sweep}

test preset-mismatch-4 {lists of unequal length fail} -body {
    pump_preset_mismatch {0.5 0.9 1.3} {0 0} 0.9
} -returnCodes error -match glob -result {*equal voltage and mismatch lists*}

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
