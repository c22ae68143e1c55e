# pump benches

set pump_bracket 50e-12
set pump_change 17e-9
set pump_quiet {16.5e-9 19.5e-9}
set pump_trim_step 0.032
set pump_first_codes {7 7 15 8 8 16 17 17 17 23 23 31 24 24}
set pump_repeat_code 17
set pump_integrator 1e-12
# The loop's small-signal gain is the charge slope at the lock lead, which
# is flatter than a chord over +-100 ps by up to 3.4%, so each code is read
# 8 ps either side of its lock lead. The charge of the first periods after a
# change of one unit settles by about a factor of four a period from some
# 0.16 fC, so two periods hold the code before it is read.
set pump_slope_span 8e-12
set pump_slope_holds 2
# Held one period at the default tolerances, readings 8 ps either side
# scattered from 67 to 112 uA over the codes at fast, so the runs that take
# them read 25 ps either side instead.
set pump_loose_span 25e-12
# With the default chgtol of 10 fC no device charge limits the time step, and
# the charge of a period scattered by 27 aC from lead to lead, about 3% of a
# slope read over 16 ps. At 1 fC it scatters by 4 to 6 aC, for 1.75 times the
# CPU time, so only the runs that bandwidth_typical judges take it.
set pump_tight_options ".options chgtol=1e-15\n"
set pump_tight_corner typical
set pump_static_lead 2e-9
set pump_window_limit 0.02
set pump_agreement_spreads 2

# One reference period a slot, each a code and the applied lead of fdiv1 over
# the reference. A pass opens with code 0 half a bracket early and half a
# bracket late, for the pump gain and code 0's zero of net charge, and every
# other code follows at its ideal lead.
proc pump_slots {codes} {
    global code_lsb pump_bracket
    set slots [list [list 0 [expr {-$pump_bracket}]] [list 0 $pump_bracket]]
    foreach code $codes {
        if {$code != 0} {
            lappend slots [list $code [expr {$code * $code_lsb}]]
        }
    }
    return $slots
}

# a value that differs between the two passes of one deck, as an expression in pass
proc pump_choice {values} {
    if {[llength [lsort -unique $values]] == 1} {
        return [lindex $values 0]
    }
    lassign $values first second
    return "{$first*(2-pass)+$second*(pass-1)}"
}

# sources for the reference edges and the code lines, one list of slots a
# pass; a shorter pass holds its last slot to the end
proc pump_stimulus {passes} {
    global vdd reference_period pump_change
    if {[llength $passes] < 1 || [llength $passes] > 2} {
        error "the pump stimulus takes one or two passes"
    }
    set count 0
    foreach slots $passes {
        if {[llength $slots] == 0} {
            error "a pump pass needs one slot or more"
        }
        set count [expr {max($count, [llength $slots])}]
    }
    set names {c0 c1 c2 f0 f1 f2 f3 f4 f5 f6}
    set reference "vref ref_src 0 pwl(0 {vdd}\n+ {base} {vdd} {base+50p} 0 9.5n 0 9.55n {vdd}"
    foreach name $names {
        set line($name) "v$name $name 0 pwl(0 0"
        set level($name) 0
    }

    for {set index 0} {$index < $count} {incr index} {
        set leads {}
        set levels {}
        foreach slots $passes {
            lassign [lindex $slots [expr {min($index, [llength $slots] - 1)}]] code lead
            if {![string is integer -strict $code] || $code < 0 || $code > 31} {
                error "not a phase code: $code"
            }
            if {![string is double -strict $lead] || abs($lead) > 2e-9} {
                error "not a lead: $lead"
            }
            lappend leads [format %.6e $lead]
            set values {}
            for {set bit 0} {$bit < 3} {incr bit} {
                lappend values [expr {$code / 8 > $bit ? $vdd : 0}]
            }
            for {set bit 0} {$bit < 7} {incr bit} {
                lappend values [expr {$code % 8 > $bit ? $vdd : 0}]
            }
            lappend levels $values
        }

        set change [expr {$index * $reference_period + $pump_change}]
        foreach name $names position [lsearch -all $names *] {
            set values {}
            foreach pass_levels $levels {
                lappend values [lindex $pass_levels $position]
            }
            set value [pump_choice $values]
            if {$value ne $level($name)} {
                append line($name) [format "\n+ %.6e %s %.6e %s" $change $level($name) [expr {$change + 50e-12}] $value]
                set level($name) $value
            }
        }

        set period [format %.6e [expr {($index + 1) * $reference_period}]]
        set edge "base+$period+[string trim [pump_choice $leads] {{}}]"
        set fall [format %.6e [expr {($index + 1) * $reference_period + 9.5e-9}]]
        append reference "\n+ {$edge} {vdd} {$edge+50p} 0 $fall 0 [format %.6e [expr {$fall + 50e-12}]] {vdd}"
    }

    set text "$reference)\n"
    foreach name $names {
        append text "$line($name))\n"
    }
    set index 1
    foreach slots $passes {
        set stop [expr {([llength $slots] + 1) * $reference_period}]
        append text ".csparam pass${index}_stop=[format %.6e $stop]\n"
        incr index
    }
    return $text
}

# Each slot's window runs from just after its code change to just before the
# next, so no switching of the code lines falls inside. The 0.6 ns left out
# carry the quiet current measured at the end of the window. Codes change
# 10 ns after the divider edge, so that the tails of the pump pulses and of
# the code change have both decayed where a window starts.
proc pump_windows {slots} {
    global reference_period pump_change pump_quiet
    set windows {}
    set index 0
    foreach slot $slots {
        set change [expr {$index * $reference_period + $pump_change}]
        lappend windows [list $index [expr {$change + 0.5e-9}] [expr {$change + $reference_period - 0.1e-9}] \
            [expr {$change + [lindex $pump_quiet 0]}] [expr {$change + [lindex $pump_quiet 1]}]]
        incr index
    }
    return $windows
}

# code, lead, net charge of a whole period, window, reference edge and quiet
# current of every slot of a pass, from its wrdata file of time, pump current,
# reference, fdiv1 and the charge integrator
proc pump_periods {path slots} {
    global vdd reference_period pump_integrator
    lassign [measure::read_columns $path] time current reference divider delivered
    if {$delivered eq ""} {
        error "$path holds fewer than five columns"
    }
    if {abs([lindex $current 0]) > 1e-6} {
        error "$path starts from an operating point with [format %.3g [lindex $current 0]] A into vctrl"
    }
    set reference_edges [measure::crossings $time $reference [expr {$vdd / 2}] rise]
    set divider_edges [measure::crossings $time $divider [expr {$vdd / 2}] rise]
    set marks {}
    foreach window [pump_windows $slots] {
        lappend marks {*}[lrange $window 1 end]
    }
    set levels [measure::sample $time $delivered $marks]
    set result {}
    foreach window [pump_windows $slots] {level_start level_stop level_quiet level_end} $levels {
        lassign $window index start stop quiet_start quiet_stop
        set inside {}
        foreach edge $reference_edges {
            if {$edge >= $start && $edge < $stop} {
                lappend inside $edge
            }
        }
        if {[llength $inside] != 1} {
            error "the period from [format %.4g $start] s holds [llength $inside] reference edges"
        }
        set lead [lindex [measure::phase_errors $inside $divider_edges $reference_period] 0]
        set quiet [expr {($level_end - $level_quiet) * $pump_integrator / ($quiet_stop - $quiet_start)}]
        set charge [expr {($level_stop - $level_start) * $pump_integrator + $quiet * ($reference_period - ($stop - $start))}]
        lappend result [list [lindex $slots $index 0] $lead $charge $start $stop [lindex $inside 0] $quiet]
    }
    return $result
}

# gain from the two code 0 periods that open a pass, and the locked offset
# of every code, as code offset pairs in slot order
proc pump_locked {periods} {
    lassign [lrange $periods 0 1] low high
    if {[lindex $low 0] != 0 || [lindex $high 0] != 0} {
        error "a pump pass must open with two periods of code 0"
    }
    set gain [measure::pump_gain [list [lrange $low 1 2] [lrange $high 1 2]]]
    set offsets [list 0 [measure::zero_charge_lead [list [lrange $low 1 2] [lrange $high 1 2]]]]
    foreach period [lrange $periods 2 end] {
        lassign $period code lead charge
        lappend offsets $code [measure::locked_offset $lead $charge $gain]
    }
    list $gain $offsets
}

# header at another temperature, for a run of the short bench
proc pump_header {folder temperature} {
    global header
    set text [ngspice::read_file $header]
    if {$temperature ne ""} {
        if {![string is double -strict $temperature]} {
            error "not a temperature: $temperature"
        }
        if {[regsub -all -line {^\.temp\s+\S+\s*$} $text ".temp $temperature" text] != 1} {
            error "the header holds no single .temp line"
        }
    }
    set path [file join $folder header.in]
    ngspice::write_file $path $text
    return $path
}

proc pump_prepare {name deck passes temperature hold {trim {}} {tight 0}} {
    global root work netlist lock_trim vdd pump_tight_options
    if {![string is double -strict $hold] || $hold <= 0 || $hold >= $vdd} {
        error "not a control voltage for the pump: '$hold'"
    }
    if {$trim eq ""} {
        set trim [pump_trim]
    }
    set folder [file join $work $name]
    file mkdir $folder
    set header [pump_header $folder $temperature]
    ngspice::prepare $folder $header $netlist
    set deck [file join $root benches $deck.sp]
    ngspice::add_kit_cells $folder [list $deck]
    ngspice::write_file [file join $folder pump_stimulus.spice] [pump_stimulus $passes]
    ngspice::write_file [file join $folder pump_trim.spice] ".param trim=$trim vctrl_hold=$hold\n"
    ngspice::write_file [file join $folder pump_options.spice] \
        [expr {$tight ? $pump_tight_options : "* default tolerances\n"}]
    ngspice::write_file [file join $folder bias_point.spice] ".ic v(xbias.vn)=[pump_bias_point $folder $header]\n"
    return [list $folder $deck]
}

# A mismatch sample's header loads the kit's mismatch section, which sets
# MC_MM_SWITCH to 1. A sample is judged on its dnl alone, so it leaves out
# the control window, which serves only the nominal run's figures.
proc pump_sample {} {
    global header
    set switches [regexp -all -inline -nocase -line {^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$} \
        [ngspice::read_file $header]]
    if {[llength $switches] == 0} {
        return 0
    }
    set values [lsort -unique [lmap {- value} $switches {set value}]]
    if {[llength $values] != 1 || $values ni {0 1}} {
        error "the header sets MC_MM_SWITCH to [join $values { and }]"
    }
    return $values
}

# the trim that the pump bench picked, where it has run
proc pump_trim {} {
    global lock_trim pump_picked_trim
    expr {[info exists pump_picked_trim] ? $pump_picked_trim : $lock_trim}
}

# The pump decks hold the bias cell's vn at its own operating point while
# ngspice finds theirs. At the fast corner the extracted pump's operating
# point otherwise settled by gmin stepping with the bias cell off.
proc pump_bias_point {folder header} {
    global root netlist
    set bias [file join $folder bias_point]
    ngspice::prepare $bias $header $netlist
    set deck [file join $root benches bias_point.sp]
    ngspice::add_kit_cells $bias [list $deck]

    # An operating point of a few seconds takes no slot. Queued behind the
    # pump runs that hold every slot, it held up the start of each one.
    set slotted $ngspice::slotted
    set ngspice::slotted 0
    try {
        set figures [ngspice::figures [ngspice::run $bias $deck]]
    } finally {
        set ngspice::slotted $slotted
    }
    foreach name {bias_vn bias_supply_a} {
        if {![dict exists $figures $name]} {
            error "the bias operating point printed no $name"
        }
    }
    set vn [dict get $figures bias_vn]
    if {$vn < 0.3 || $vn > 0.9 || [dict get $figures bias_supply_a] < 5e-6} {
        error "the bias cell is off at its operating point (vn [format %.3f $vn] V)"
    }
    format %.6f $vn
}

# Slots that read the charge slope at each code's lock lead, from centres of
# code lead pairs: the code held at its centre, then read a span either side
# of it. A run with static ends with a long up and a long
# down pulse of code 0, whose flat part gives the static current of the four
# units, after one period of code 0. They come last because the slopes of the
# next codes moved by up to 0.3% after them, and the period before them
# because a long pulse right after the change from code 31 read 2.4 uA low.
proc pump_slope_slots {centres {static 0} {holds {}} {span {}}} {
    global pump_slope_span pump_slope_holds pump_static_lead
    if {$holds eq ""} {
        set holds $pump_slope_holds
    }
    if {$span eq ""} {
        set span $pump_slope_span
    }
    if {[llength $centres] % 2} {
        error "slope slots need code lead pairs"
    }
    set slots {}
    foreach {code centre} $centres {
        if {![string is double -strict $centre]} {
            error "not a lead for code $code: $centre"
        }
        lappend slots {*}[lrepeat $holds [list $code $centre]]
        lappend slots [list $code [expr {$centre - $span}]] [list $code [expr {$centre + $span}]]
    }
    if {$static} {
        lappend slots {0 0} [list 0 [expr {-$pump_static_lead}]] [list 0 $pump_static_lead]
    }
    return $slots
}

# code lead pairs at each code's ideal lead, for runs with no estimate
proc pump_ideal_centres {codes} {
    global code_lsb
    set centres {}
    foreach code $codes {
        lappend centres $code [expr {$code * $code_lsb}]
    }
    return $centres
}

# the periods read in slope slots, by code: every period of a run of one
# code after its holds, the long pulses left out
proc pump_readings {periods {holds {}}} {
    global code_lsb pump_slope_holds
    if {$holds eq ""} {
        set holds $pump_slope_holds
    }
    set readings [dict create]
    set run {}
    set previous {}
    set count 0
    foreach period [concat $periods {{}}] {
        lassign $period code lead
        if {$code ne $previous} {
            if {[llength $run] > 0} {
                if {[dict exists $readings $previous]} {
                    error "the slope slots read code $previous twice"
                }
                dict set readings $previous $run
            }
            set run {}
            set previous $code
            set count 0
        }
        incr count
        if {$count > $holds && abs($lead - $code * $code_lsb) < 0.5e-9} {
            lappend run $period
        }
    }
    return $readings
}

# slope, zero of net charge and the period read nearest to it, of each code
# in a readings dict
proc pump_slope_fits {readings} {
    set fits [dict create]
    dict for {code periods} $readings {
        set points [lmap period $periods {lrange $period 1 2}]
        set nearest [lindex [lsort -real -command {apply {{first second} {
            expr {abs([lindex $first 2]) < abs([lindex $second 2]) ? -1 : 1}
        }}} $periods] 0]
        dict set fits $code [dict create slope [measure::charge_slope $points] \
            zero [measure::zero_charge_lead $points] nearest $nearest]
    }
    return $fits
}

# one field of every fit, by code
proc pump_fit_field {fits field} {
    set result [dict create]
    dict for {code fit} $fits {
        dict set result $code [dict get $fit $field]
    }
    return $result
}

# slope of each code (A) from the periods of pump_slope_slots
proc pump_slopes {periods} {
    pump_fit_field [pump_slope_fits [pump_readings $periods]] slope
}

# largest distance of a code's zero of net charge from the centre of its
# slope slots
proc pump_centre_miss {fits centres} {
    set miss 0.0
    foreach {code centre} $centres {
        if {[dict exists $fits $code]} {
            set miss [expr {max($miss, abs([dict get $fits $code zero] - $centre))}]
        }
    }
    return $miss
}

# Lock lead estimates of the 32 codes at trim pick from the periods of the
# pump bench's first pass at trim present: code 0 from the opening pair, the
# last reading of every other code, and each segment's fine codes spaced
# evenly between its ends, scaled by the trims' fine currents.
proc pump_lead_estimates {periods present pick} {
    global pump_trim_step
    lassign [pump_locked $periods] - locked
    set read [dict create {*}$locked]
    set scale [expr {(1 + $pump_trim_step * ($pick - 7.5)) / (1 + $pump_trim_step * ($present - 7.5))}]
    set centres {}
    foreach segment {0 1 2 3} {
        set first [expr {8 * $segment}]
        set last [expr {$first + 7}]
        foreach code [list $first $last] {
            if {![dict exists $read $code]} {
                error "the first pass read no code $code for the lead estimates"
            }
        }
        set fine [expr {([dict get $read $last] - [dict get $read $first]) * $scale / 7.0}]
        for {set step 0} {$step < 8} {incr step} {
            lappend centres [expr {$first + $step}] [expr {[dict get $read $first] + $step * $fine}]
        }
    }
    return $centres
}

# Static up and down current of the four units (A) from the two long pulses
# of code 0, less the quiet current of each period. The current follows the
# detector edges by about 0.7 ns at typical and rings for 0.3 ns after it
# turns on, so the window runs from 1.4 ns after the earlier edge to 0.3 ns
# after the later one.
proc pump_static {path periods} {
    global pump_static_lead
    lassign [measure::read_columns $path] time current reference divider
    set divider_edges [measure::crossings $time $divider [expr {$::vdd / 2}] rise]
    set currents {}
    foreach period $periods {
        lassign $period code lead charge start stop edge quiet
        if {$code != 0 || abs(abs($lead) - $pump_static_lead) > 0.2e-9} {
            continue
        }
        set other {}
        foreach each $divider_edges {
            if {$other eq "" || abs($each - $edge) < abs($other - $edge)} {
                set other $each
            }
        }
        set first [expr {min($edge, $other)}]
        set last [expr {max($edge, $other)}]
        lappend currents [measure::window_current $time $current \
            [expr {$first + 1.4e-9}] [expr {$last + 0.3e-9}] $quiet]
    }
    if {[llength $currents] != 2} {
        error "the slope run holds [llength $currents] long pulses of code 0, not 2"
    }
    lassign $currents first second
    if {$first * $second >= 0} {
        error "the long up and down pulses gave currents of one sign"
    }
    list [expr {abs($first)}] [expr {abs($second)}]
}

# pump gain (A) and the locked offset (s) of each code, pump fed by the bias
# cell, at the corner or at another temperature (C), vctrl held at hold;
# each code of slope_codes is read 8 ps either side of its ideal lead for its
# slope and zero of net charge
proc pump_short {codes temperature hold {slope_codes {}}} {
    pump_short_finish [pump_short_start $codes $temperature $hold $slope_codes]
}

# pump_short in two halves, so that another run can share the wall clock
proc pump_short_start {codes temperature hold {slope_codes {}}} {
    if {[llength $codes] == 0} {
        error "pump_short needs one code or more"
    }
    set name pump_short
    if {$temperature ne ""} {
        append name _[string map {- m . p} $temperature]
    }
    set base [pump_slots $codes]
    set slots [concat $base [pump_slope_slots [pump_ideal_centres $slope_codes]]]
    lassign [pump_prepare $name pump_short [list $slots] $temperature $hold] folder deck
    list $name $folder [clock milliseconds] [ngspice::start $folder $deck] $codes $hold $slots [llength $base]
}

proc pump_short_finish {running} {
    lassign $running name folder started handle codes hold slots count
    ngspice::finish $handle
    set finished [file mtime [lindex $handle 2]]
    report ${name}_run_s [expr {max($finished - $started / 1000, 0)}]

    set periods [pump_periods [file join $folder pump_short.dat] $slots]
    set base_periods [lrange $periods 0 [expr {$count - 1}]]
    lassign [pump_locked $base_periods] gain locked
    set fits [pump_slope_fits [pump_readings [lrange $periods $count end]]]
    set slopes [pump_fit_field $fits slope]

    # A code with slope slots takes its zero of net charge from them. Any
    # other code's charge is taken back over the smallest slope, which gives
    # the larger correction of each residual charge.
    if {[dict size $slopes] > 0} {
        set smallest [lindex [measure::extremes $slopes] 1]
        set locked [lrange $locked 0 1]
        foreach period [lrange $base_periods 2 end] {
            lassign $period code lead charge
            if {[dict exists $fits $code]} {
                lappend locked $code [dict get $fits $code zero]
            } else {
                lappend locked $code [measure::locked_offset $lead $charge $smallest]
            }
        }
    }
    set offsets [dict create]
    foreach {code offset} $locked {
        if {$code in $codes} {
            dict set offsets $code $offset
        }
    }
    pump_spur_windows [file join $folder spur_windows.txt] [lrange $base_periods 1 end]
    dict create gain $gain offsets $offsets folder $folder slopes $slopes hold $hold
}

# Slots of a settled run: the pair of code 0 that opens every pass, then
# the slope slots of each code of codes in order, at its centre, a dict of
# code to lead estimate. The walk changes one unit a code, and the periods
# that hold each code also cover the first period after a change of seven
# IDAC units, which reads low (failure note "Short pump runs read the fine
# codes after a jump").
proc pump_settled_slots {codes centres {static 0} {holds {}} {span {}}} {
    global pump_bracket
    set pairs {}
    foreach code $codes {
        if {![dict exists $centres $code]} {
            error "no lead estimate for code $code"
        }
        lappend pairs $code [dict get $centres $code]
    }
    concat [list [list 0 [expr {-$pump_bracket}]] [list 0 $pump_bracket]] [pump_slope_slots $pairs $static $holds $span]
}

# Offsets, slopes and the period read nearest to each code's zero, from the
# periods of a settled run that must read every code of codes. Each code's
# offset is the zero of net charge on the line through its two readings.
proc pump_settled_offsets {periods codes {holds {}}} {
    lassign [lrange $periods 0 1] low high
    if {[lindex $low 0] != 0 || [lindex $high 0] != 0} {
        error "a pump pass must open with two periods of code 0"
    }
    set fits [pump_slope_fits [pump_readings [lrange $periods 2 end] $holds]]
    foreach code $codes {
        if {![dict exists $fits $code]} {
            error "a settled run holds no reading of code $code"
        }
    }
    set fits [dict filter $fits script {code -} {expr {$code in $codes}}]
    list [pump_fit_field $fits zero] [pump_fit_field $fits slope] [dict values [pump_fit_field $fits nearest]] $fits
}

# A settled run at the trim given, vctrl held at hold, at the corner or at
# another temperature, each code held for holds periods, at the tight
# tolerances and read 8 ps either side where tight is set, else 25 ps; name
# is its folder.
proc pump_settled_start {name codes temperature hold trim centres {static 0} {holds {}} {tight 0}} {
    global pump_slope_holds pump_slope_span pump_loose_span
    if {$holds eq ""} {
        set holds $pump_slope_holds
    }
    set span [expr {$tight ? $pump_slope_span : $pump_loose_span}]
    set slots [pump_settled_slots $codes $centres $static $holds $span]
    lassign [pump_prepare $name pump_short [list $slots] $temperature $hold $trim $tight] folder deck
    list $name $folder [clock milliseconds] [ngspice::start $folder $deck] \
        [dict create codes $codes temperature $temperature hold $hold trim $trim \
            centres $centres static $static holds $holds tight $tight slots $slots]
}

# whether the settled runs at the corner's temperature are the ones that
# bandwidth_typical judges
proc pump_tight_corner {} {
    global pump_tight_corner
    expr {[setting SIGNOFF_CORNER] eq $pump_tight_corner}
}

proc pump_settled_finish {running} {
    lassign $running name folder started handle plan
    ngspice::finish $handle
    report ${name}_run_s [expr {max([file mtime [lindex $handle 2]] - $started / 1000, 0)}]

    set path [file join $folder pump_short.dat]
    set periods [pump_periods $path [dict get $plan slots]]
    dict merge $plan [dict create name $name folder $folder path $path periods $periods]
}

# One result from the parts of a settled run, which run side by side, with
# the largest distance of a code's zero from the centre of its slots
proc pump_settled_join {parts} {
    if {[llength $parts] == 0} {
        error "a settled run needs one part or more"
    }
    set trims [lsort -unique [lmap part $parts {dict get $part trim}]]
    if {[llength $trims] != 1} {
        error "the parts of a settled run ran at trims [join $trims { and }]"
    }
    set offsets [dict create]
    set slopes [dict create]
    set miss 0.0
    foreach part $parts {
        set codes [dict get $part codes]
        lassign [pump_settled_offsets [dict get $part periods] $codes [dict get $part holds]] \
            read part_slopes readings fits
        foreach code $codes {
            if {[dict exists $offsets $code]} {
                error "code $code is in two parts of a settled run"
            }
            dict set offsets $code [dict get $read $code]
            dict set slopes $code [dict get $part_slopes $code]
        }
        set centres [dict filter [dict get $part centres] script {code -} {expr {$code in $codes}}]
        set miss [expr {max($miss, [pump_centre_miss $fits $centres])}]
        pump_spur_windows [file join [dict get $part folder] spur_windows.txt] $readings
    }
    dict create offsets $offsets slopes $slopes trim [lindex $trims 0] parts $parts \
        folders [lmap part $parts {dict get $part folder}] centre_miss $miss
}

# Waits for the first pass of the pump deck, which is whole once its file
# spans the pass and has not changed for a second.
proc pump_first_pass {running slots} {
    lassign $running - folder - handle
    set path [file join $folder pump_pass1.dat]
    set processes [pid [lindex $handle 0]]
    while 1 {
        if {[file exists $path] && [clock seconds] - [file mtime $path] > 1
                && ![catch {pump_periods $path $slots} periods]} {
            return $periods
        }
        set alive 0
        foreach process $processes {
            if {[file exists /proc/$process]} {
                set alive 1
            }
        }
        if {!$alive && ![file exists $path]} {
            error "the pump deck ended before its first pass was written"
        }
        if {!$alive && [catch {pump_periods $path $slots} message]} {
            error "the first pump pass is unreadable: $message"
        }
        after 2000
    }
}

# trim pick from the segment ends of the first pass, as the deck makes it
proc pump_pick {periods present} {
    global code_lsb pump_trim_step
    lassign [pump_locked $periods] gain locked
    set ends [dict create]
    foreach {code offset} $locked {
        if {$code % 8 == 0 || $code % 8 == 7} {
            dict set ends $code $offset
        }
    }
    set trims {}
    for {set trim 0} {$trim < 16} {incr trim} {
        lappend trims [expr {1 + $pump_trim_step * ($trim - 7.5)}]
    }
    lindex [measure::trim_pick $ends [lindex $trims $present] $trims [expr {32 * $code_lsb}]] 0
}

# every code at the trim picked from a first pass, with the repeatability,
# the gain and the skew; returns the gain and the 32 offsets
proc pump_offsets {running} {
    global code_lsb pump_repeat_code pump_trim_step pump_picked_trim pump_repeat_spread pump_first_readings
    lassign [pump_passes] first second
    lassign $running - folder started - hold
    if {![file exists [file join $folder pump_stimulus.spice]] || $hold eq ""} {
        error "the pump bench must be started by pump_start"
    }

    lassign [bench_finish [lrange $running 0 3]] folder log
    set figures [ngspice::figures $log]
    foreach name {trim_first trim_picked} {
        if {![dict exists $figures $name]} {
            error "the pump bench printed no $name"
        }
    }
    set first_written [file mtime [file join $folder pump_pass1.dat]]
    report pump_pass1_run_s [expr {$first_written - $started / 1000}]
    report pump_pass2_run_s [expr {[file mtime [file join $folder pump_pass2.dat]] - $first_written}]

    # first pass: repeatability and the trim pick
    set periods [pump_periods [file join $folder pump_pass1.dat] $first]
    lassign [pump_locked $periods] gain locked
    set repeats {}
    set ends [dict create]
    foreach {code offset} $locked {
        if {$code == $pump_repeat_code} {
            lappend repeats $offset
        } elseif {$code % 8 == 0 || $code % 8 == 7} {
            dict set ends $code $offset
        }
    }
    if {[llength $repeats] < 2} {
        error "the first pump pass holds [llength $repeats] periods of code $pump_repeat_code"
    }
    set pump_repeat_spread [measure::wander $repeats]
    report repeat_spread_ps [expr {$pump_repeat_spread * 1e12}]
    set trims {}
    for {set trim 0} {$trim < 16} {incr trim} {
        lappend trims [expr {1 + $pump_trim_step * ($trim - 7.5)}]
    }
    set deck_trim [dict get $figures trim_picked]
    set present [lindex $trims [dict get $figures trim_first]]
    set period [expr {32 * $code_lsb}]
    lassign [measure::trim_pick $ends $present $trims $period] trim predicted
    lassign [measure::trim_pick $ends $present [list [lindex $trims $deck_trim]] $period] - deck_predicted
    if {$trim != $deck_trim && $deck_predicted - $predicted > 1e-3} {
        error "the pump deck picked trim $deck_trim, the measured steps give $trim"
    }
    report trim_picked $deck_trim
    report dnl_predicted_lsb $deck_predicted
    set pump_picked_trim $deck_trim

    # a fine code other than 0 moves with the trim
    set pump_first_readings [pump_first_settled $locked]
    if {$deck_trim != [dict get $figures trim_first]} {
        set pump_first_readings [dict filter $pump_first_readings script {code offset} {
            expr {$code % 8 == 0}
        }]
    }

    # second pass at that trim
    set periods [pump_periods [file join $folder pump_pass2.dat] $second]
    lassign [pump_locked $periods] gain locked
    report icp_ua [expr {$gain * 1e6}]
    set offsets {}
    foreach {code offset} [lsort -integer -stride 2 -index 0 $locked] {
        report [format offset_%02d_ps $code] [expr {$offset * 1e12}]
        lappend offsets $offset
    }
    if {[llength $offsets] != 32} {
        error "the second pump pass gives [llength $offsets] codes, not 32"
    }
    set dnl [measure::dnl $offsets $period]
    report dnl_lsb [expr {abs([measure::worst $dnl])}]
    set coarse [dict create]
    foreach code {0 8 16 24} {
        dict set coarse $code [lindex $offsets $code]
    }
    report skew_ps [expr {[measure::detector_skew $coarse $period] * 1e12}]
    pump_spur_windows [file join $folder spur_windows.txt] [lrange $periods 1 end]
    list $gain $offsets
}

# the trim that the first pass of a running pump bench picks, as the deck
# will pick it, and the lock lead estimates of every code at that trim; the
# first pass stays in pump_first_periods
proc pump_early_plan {running} {
    global lock_trim pump_first_periods
    set pump_first_periods [pump_first_pass $running [lindex [pump_passes] 0]]
    set trim [pump_pick $pump_first_periods $lock_trim]
    list $trim [pump_lead_estimates $pump_first_periods $lock_trim $trim]
}

# slope at each code's lock lead and the static current of the four units,
# from the settled run at the corner's temperature, whose first part ends
# with the long pulses; leaves the slopes in pump_slope
proc pump_slope_figures {run} {
    global pump_slope
    set slopes [dict get $run slopes]
    dict for {code slope} $slopes {
        report [format slope_%02d_ua $code] [expr {$slope * 1e6}]
    }
    lassign [measure::extremes $slopes] low_code low high_code high
    report slope_min_ua [expr {$low * 1e6}]
    report slope_max_ua [expr {$high * 1e6}]
    report slope_min_code $low_code
    report slope_max_code $high_code
    set part [lindex [dict get $run parts] 0]
    lassign [pump_static [dict get $part path] [dict get $part periods]] up down
    report icp_static_up_ua [expr {$up * 1e6}]
    report icp_static_down_ua [expr {$down * 1e6}]
    report icp_static_ua [expr {($up + $down) * 0.5e6}]
    set pump_slope [dict create slopes $slopes min $low max $high min_code $low_code max_code $high_code]
}

# Design run of the slope about the ideal leads of a few codes, vctrl at
# mid-supply and the lock trim, with the static current after them.
proc pump_slope_deck {codes} {
    global vdd lock_trim pump_slope
    set slots [pump_slope_slots [pump_ideal_centres $codes] 1]
    lassign [pump_prepare pump_slope pump_short [list $slots] {} [expr {$vdd / 2.0}] $lock_trim] folder deck
    set started [clock milliseconds]
    ngspice::run $folder $deck
    report pump_slope_run_s [expr {([clock milliseconds] - $started) / 1000.0}]
    set path [file join $folder pump_short.dat]
    set periods [pump_periods $path $slots]
    pump_slope_figures [dict create slopes [pump_slopes $periods] \
        parts [list [dict create path $path periods $periods]]]
    report slope_ratio [expr {[dict get $pump_slope max] / [dict get $pump_slope min]}]
}

# largest |DNL| of the 32 circular steps, fine span and detector skew (s) of
# a code offset dict
proc pump_steps {offsets} {
    global code_lsb
    set period [expr {32 * $code_lsb}]
    set list {}
    for {set code 0} {$code < 32} {incr code} {
        lappend list [measure::code_offset $offsets $code {the steps}]
    }
    list [expr {abs([measure::worst [measure::dnl $list $period]])}] \
        [measure::fine_span $offsets] [measure::detector_skew $offsets $period]
}

# steps of each temperature end, a dict of end to code offset dict, and the
# largest |DNL| of the worse end
proc pump_end_steps {ends} {
    if {[dict size $ends] == 0} {
        error "no temperature end to judge"
    }
    set steps [dict create]
    set worst 0.0
    dict for {end offsets} $ends {
        set values [pump_steps $offsets]
        dict set steps $end $values
        set worst [expr {max($worst, [lindex $values 0])}]
    }
    list $worst $steps
}

# code offset dict of a list of offsets by code
proc pump_code_dict {offsets} {
    set result [dict create]
    foreach offset $offsets code [lsearch -all $offsets *] {
        dict set result $code $offset
    }
    return $result
}

# the last reading of each code that a pass reads in two periods or more in
# a row, from pump_locked's code offset pairs; code 0 of the opening pair
# counts as read
proc pump_first_settled {locked} {
    set readings [dict create]
    set previous {}
    foreach {code offset} $locked {
        if {$code == $previous || ($previous eq "" && $code == 0)} {
            dict set readings $code $offset
        }
        set previous $code
    }
    return $readings
}

# Largest difference of a settled run's offsets over codes from the pump
# bench's own settled readings, printed beside its bound; a larger difference
# fails the bench. The bound is the larger of two repeat spreads and an
# eighth of an LSB, while a first period after a jump of seven IDAC units
# lies well outside it. The first pass reads settled only code 0, from its
# opening pair, and code 17, three periods after a change of one unit. Its
# repeats of codes 7, 8, 23 and 24 follow jumps of six and seven units and
# sat up to 4.2 ps below the settled runs at slow.
proc pump_agreement {run readings codes spread} {
    global pump_agreement_spreads code_lsb
    if {![string is double -strict $spread] || $spread <= 0} {
        error "not a repeat spread: '$spread'"
    }
    set shared [lmap code $codes {
        if {![dict exists $readings $code]} continue
        set code
    }]
    if {[llength $shared] == 0} {
        error "the pump bench read none of codes $codes in a repeat"
    }
    set difference [measure::largest_difference [dict get $run offsets] $readings $shared]
    set bound [expr {max($pump_agreement_spreads * $spread, $code_lsb / 8.0)}]
    puts "settled run against the pump bench's repeats of codes $shared"
    report short_run_agreement_ps [expr {$difference * 1e12}]
    report short_run_bound_ps [expr {$bound * 1e12}]
    if {$difference > $bound} {
        error [format "the settled run [file tail [lindex [dict get $run folders] 0]] differs from the pump bench by %.2f ps, more than %.2f ps" \
            [expr {$difference * 1e12}] [expr {$bound * 1e12}]]
    }
    return $difference
}

# Each measured code follows a change of one IDAC unit or one pump unit,
# because the first period after seven IDAC units switch reads up to 5 ps off.
# The first pass repeats a code wherever it jumps further, for the trim pick,
# and holds code 17 for three periods. The second pass walks the fine code up
# and down in turn.
proc pump_passes {} {
    global pump_first_codes
    list [pump_slots $pump_first_codes] [pump_slots [pump_walk]]
}

# the 32 codes, each one IDAC unit or one pump unit from the one before
proc pump_walk {} {
    set codes {}
    foreach coarse {0 1 2 3} {
        for {set fine 0} {$fine < 8} {incr fine} {
            lappend codes [expr {8 * $coarse + ($coarse % 2 ? 7 - $fine : $fine)}]
        }
    }
    return $codes
}

# starts the pump bench with vctrl held at hold and returns a handle for
# pump_offsets
proc pump_start {hold} {
    global lock_trim
    lassign [pump_prepare pump pump [pump_passes] {} $hold $lock_trim] folder deck
    list pump $folder [clock milliseconds] [ngspice::start $folder $deck] $hold
}

# one line a code for the spur: code, window, reference edge, the charge
# left over at the applied lead and the quiet current
proc pump_spur_windows {path periods} {
    set text ""
    set seen {}
    foreach period $periods {
        lassign $period code lead charge start stop edge quiet
        if {$code ni $seen} {
            append text [format "%d %.9e %.9e %.9e %.6e %.6e\n" $code $start $stop $edge $charge $quiet]
            lappend seen $code
        }
    }
    ngspice::write_file $path $text
}

# worst reference spur of the codes in one or more pump runs, through the
# filter and the oscillator gain; name is the figure printed
proc pump_spur {kvco r2 c1 c2 {folders {}} {name spur_dbc}} {
    global work
    if {[llength $folders] == 0} {
        set folders [list [file join $work pump]]
    }
    set spurs {}
    foreach folder $folders {
        set waveform [lindex [glob -nocomplain -directory $folder pump_pass2.dat pump_short.dat] 0]
        if {$waveform eq ""} {
            error "no pump waveform in $folder"
        }
        set figures [ngspice::figures [exec python3 -m model.spur --kvco $kvco --r2 $r2 --c1 $c1 --c2 $c2 \
            --waveform $waveform --windows [file join $folder spur_windows.txt] 2>@ stderr]]
        foreach key {spur_dbc spur_code} {
            if {![dict exists $figures $key]} {
                error "the spur model printed no $key for $folder"
            }
        }
        lappend spurs [list [dict get $figures spur_dbc] [dict get $figures spur_code]]
    }
    lassign [pump_spur_worst $spurs] value code
    report $name $value
    report [regsub {_dbc$} $name {}]_code $code
}

# the largest of a list of spur (dBc) and code pairs
proc pump_spur_worst {spurs} {
    if {[llength $spurs] == 0} {
        error "no spurs to choose from"
    }
    set worst {}
    foreach spur $spurs {
        lassign $spur value code
        if {[llength $spur] != 2 || ![string is double -strict $value] || ![string is integer -strict $code]} {
            error "not a spur and its code: '$spur'"
        }
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst $spur
        }
    }
    return $worst
}

# up and down currents (A, both positive) and the dump node's voltage with
# both units dumping, against vctrl, from the three sweeps of the window deck
proc pump_window_sweeps {up_path down_path idle_path} {
    lassign [measure::read_columns $up_path] voltages up
    lassign [measure::read_columns $down_path] down_voltages down
    lassign [measure::read_columns $idle_path] idle_voltages - dump
    if {$up eq "" || $down eq "" || $dump eq ""} {
        error "a window sweep lacks a column"
    }
    if {[llength $voltages] < 3 || $voltages ne $down_voltages || $voltages ne $idle_voltages} {
        error "the sweeps of the window deck do not share their control voltages"
    }
    set previous {}
    foreach voltage $voltages {
        if {$previous ne "" && $voltage <= $previous} {
            error "the window sweep's control voltage does not rise at [format %.4g $voltage] V"
        }
        set previous $voltage
    }
    set middle [expr {[llength $voltages] / 2}]
    if {[lindex $up $middle] <= 0 || [lindex $down $middle] >= 0} {
        error "the window sweeps do not source up and sink down at mid-sweep"
    }
    set sink {}
    foreach current $down {
        lappend sink [expr {-$current}]
    }
    list $voltages $up $sink $dump
}

# up/down mismatch at each control voltage, relative to the mean of the two
proc pump_mismatch {up down} {
    set result {}
    foreach source $up sink $down {
        set mean [expr {($source + $sink) / 2.0}]
        lappend result [expr {$mean > 0 ? ($source - $sink) / $mean : 1e9}]
    }
    return $result
}

# |mismatch| at the preset voltage, interpolated between sweep points
proc pump_preset_mismatch {voltages mismatches preset} {
    if {[llength $voltages] != [llength $mismatches] || [llength $voltages] < 3} {
        error "the window needs equal voltage and mismatch lists of three points or more"
    }
    if {$preset <= [lindex $voltages 0] || $preset >= [lindex $voltages end]} {
        error "the preset voltage lies outside the sweep"
    }
    expr {abs([measure::interpolate $voltages $mismatches $preset])}
}

# Control window about preset in which |mismatch| stays under limit, its
# edges interpolated between the sweep points either side of the limit.
proc pump_window_edges {voltages mismatches preset limit} {
    set size [pump_preset_mismatch $voltages $mismatches $preset]
    if {$size >= $limit} {
        error "the mismatch at the preset voltage is [format %.2f [expr {100 * $size}]]%, so the pump has no window"
    }
    set above 0
    while {[lindex $voltages $above] <= $preset} {
        incr above
    }
    set edges {}
    foreach start [list [expr {$above - 1}] $above] step {-1 1} {
        set edge {}
        set inner_size $size
        set inner_voltage $preset
        for {set index $start} {$index >= 0 && $index < [llength $voltages]} {incr index $step} {
            set voltage [lindex $voltages $index]
            set point [expr {abs([lindex $mismatches $index])}]
            if {$point >= $limit} {
                set edge [expr {$inner_voltage + ($voltage - $inner_voltage) * ($limit - $inner_size) / ($point - $inner_size)}]
                break
            }
            set inner_size $point
            set inner_voltage $voltage
        }
        if {$edge eq ""} {
            error "the mismatch stays under [format %g [expr {100 * $limit}]]% to the [expr {$step < 0 ? {low} : {high}}] end of the sweep"
        }
        lappend edges $edge
    }
    return $edges
}

# measured control window (V) at the corner or at another temperature (C),
# printed with suffix; the dump node's largest distance from vctrl inside
# it, both units dumping, comes with it. Where the mismatch at the preset
# voltage is over the limit already, the pump has no window: that is said,
# and the empty list returned, so that the rows which take the window get no
# value and fail while the bench measures the rest.
proc pump_window {temperature {suffix {}}} {
    global root work netlist vdd pump_window_limit
    set name pump_window
    if {$temperature ne ""} {
        append name _[string map {- m . p} $temperature]
    }
    set folder [file join $work $name]
    file mkdir $folder
    set header [pump_header $folder $temperature]
    ngspice::prepare $folder $header $netlist
    set deck [file join $root benches window.sp]
    ngspice::add_kit_cells $folder [list $deck]
    ngspice::write_file [file join $folder pump_trim.spice] ".param trim=[pump_trim] vctrl_hold=[expr {$vdd / 2.0}]\n"
    ngspice::write_file [file join $folder bias_point.spice] ".nodeset v(xbias.vn)=[pump_bias_point $folder $header]\n"
    set started [clock milliseconds]
    ngspice::run $folder $deck
    report ${name}_run_s [expr {([clock milliseconds] - $started) / 1000.0}]

    lassign [pump_window_sweeps {*}[lmap part {up down idle} {file join $folder window_$part.dat}]] \
        voltages up down dump
    set preset [expr {$vdd / 2.0}]
    set mismatches [pump_mismatch $up $down]
    set size [pump_preset_mismatch $voltages $mismatches $preset]
    if {$size >= $pump_window_limit} {
        puts [format "no control window%s: the up/down mismatch at the preset voltage is %.2f%%, over the %g%% that bounds the window" \
            [expr {$temperature eq "" ? "" : " at $temperature C"}] [expr {100 * $size}] [expr {100 * $pump_window_limit}]]
        return {}
    }
    lassign [pump_window_edges $voltages $mismatches $preset $pump_window_limit] low high
    report window_low${suffix}_v $low
    report window_high${suffix}_v $high
    report icp_up${suffix}_ua [expr {[measure::interpolate $voltages $up $preset] * 1e6}]
    report icp_down${suffix}_ua [expr {[measure::interpolate $voltages $down $preset] * 1e6}]
    report dump_error${suffix}_mv [expr {[pump_dump_error $voltages $dump $low $high] * 1e3}]
    list $low $high
}

# largest distance of the dump node from vctrl between low and high
proc pump_dump_error {voltages dump low high} {
    set distance {}
    foreach voltage $voltages level $dump {
        if {$voltage >= $low && $voltage <= $high} {
            set distance [expr {max([expr {$distance eq "" ? 0 : $distance}], abs($level - $voltage))}]
        }
    }
    if {$distance eq ""} {
        error "no sweep point lies inside the window"
    }
    return $distance
}
