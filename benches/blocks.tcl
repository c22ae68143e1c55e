# divider from every start state

proc divider_check {} {
    global vdd divide_ratio
    lassign [bench divider] folder log
    set figures [ngspice::figures $log]
    if {![dict exists $figures divider_fmax_ghz]} {
        error "the divider bench printed no divider_fmax_ghz"
    }
    report divider_fmax_ghz [dict get $figures divider_fmax_ghz]

    # one ck step from each forced state, q0 the highest bit
    set lines [lrange [split [string trim [ngspice::read_file [file join $folder divider_states.txt]]] \n] 1 end]
    if {[llength $lines] != 32} {
        error "the divider bench listed [llength $lines] states, not 32"
    }
    set next [dict create]
    foreach line $lines {
        if {[llength $line] != 11 || ![string is integer -strict [lindex $line 0]]} {
            error "unreadable line in divider_states.txt: $line"
        }
        set state [format %05b [lindex $line 0]]
        set forced [join [measure::logic_levels [lrange $line 1 5] $vdd] ""]
        if {$forced ne $state} {
            error "the divider bench forced $forced in the slot of $state"
        }
        dict set next $state [join [measure::logic_levels [lrange $line 6 10] $vdd] ""]
    }

    # every state must join the count within one output period
    set cycle [expr {$divide_ratio / 2}]
    set steps [measure::settling_steps $next 00000 $cycle]
    set bad 0
    set longest 0
    dict for {state count} $steps {
        if {$count < 0 || $count > $cycle} {
            incr bad
        } else {
            set longest [expr {max($longest, $count)}]
        }
    }
    report divider_states [dict size $steps]
    report divider_wrong_states $bad
    report divider_settle_steps $longest
}

# filter values at the lock voltage, loaded as the top level loads vctrl

# inductance that holds vctrl at DC in the filter bench
set filter_hold 1e6

# R2, C1 and C2 from the total capacitance and the admittance G + jB at one
# frequency in the loop's band, where the C2 branch is still partly reactive.
# The branch's own susceptance works out as G^2 / (omega * total - B).
proc filter_branches {total omega conductance susceptance} {
    foreach value [list $total $omega $conductance $susceptance] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "not a number in the filter's admittance: '$value'"
        }
    }
    set residual [expr {$omega * $total - $susceptance}]
    if {$total <= 0 || $omega <= 0 || $conductance <= 0 || $residual <= 0} {
        error "not the admittance of the loop filter: [format {%.4g F total, %.4g + j%.4g S at %.4g rad/s} \
            $total $conductance $susceptance $omega]"
    }
    set branch [expr {$conductance ** 2 / $residual}]
    set c1 [expr {($susceptance - $branch) / $omega}]
    if {$c1 <= 0 || $c1 >= $total} {
        error "the filter's admittance gives C1 = [format %.4g $c1] F of [format %.4g $total] F"
    }
    set r2 [expr {$conductance / ($conductance ** 2 + $branch ** 2)}]
    list $r2 $c1 [expr {$total - $c1}]
}

# one reading of the filter bench, at 1 kHz and in the loop's band, with the
# hold's admittance -j/(omega L) taken off
proc filter_admittance {folder suffix inductance} {
    set path [file join $folder filter_ac$suffix.dat]
    lassign [measure::read_columns $path] - real imaginary omega
    if {[llength $omega] < 2 || [lindex $omega 0] >= [lindex $omega end]} {
        error "$path holds no low and high frequency: [join $omega {, }] rad/s"
    }
    set susceptances [lmap part $imaginary frequency $omega {
        expr {$part + 1.0 / ($frequency * $inductance)}
    }]
    set total [expr {[lindex $susceptances 0] / [lindex $omega 0]}]
    filter_branches $total [lindex $omega end] [lindex $real end] [lindex $susceptances end]
}

# The operating point of one reading: vctrl must sit at the lock voltage and
# the dump follower must track it, which it does only while the bias cell
# feeds the pump. Returns the current that the pump drives into the hold.
proc filter_operating_point {folder suffix vlock} {
    set path [file join $folder filter_op$suffix.dat]
    set columns [measure::read_columns $path]
    if {[llength $columns] < 3 || [llength [lindex $columns 0]] != 1} {
        error "$path holds no single operating point"
    }
    lassign [lrange $columns end-2 end] vctrl dump current
    foreach value [list $vctrl $dump $current] {
        if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "not a number in $path: $value"
        }
    }
    if {abs($vctrl - $vlock) > 1e-3} {
        error [format "vctrl sat at %.4f V in %s, not at the lock voltage %.4f V" $vctrl [file tail $path] $vlock]
    }
    if {abs($dump - $vctrl) > 0.05} {
        error [format "the pump's dump node sat %.1f mV off vctrl in %s: is the bias cell feeding the pump?" \
            [expr {1e3 * ($dump - $vctrl)}] [file tail $path]]
    }
    lindex $current 0
}

proc filter_values {vlock {ends {}}} {
    global root header netlist work vdd lock_code filter_hold filter_ends cold_temperature hot_temperature
    set levels [dict create {} $vlock]
    if {$ends ne ""} {
        foreach end {cold hot} {
            dict set levels $end [lindex [dict get $ends $end] 1]
        }
    }
    dict for {end level} $levels {
        if {![string is double -strict $level] || $level <= 0 || $level >= $vdd} {
            error "not a lock voltage for the filter bench[expr {$end eq "" ? "" : " at the $end end"}]: '$level'"
        }
    }

    # the lock code and the picked trim; the ends only where they are given
    set params ".param vlock=$vlock coarse=[expr {$lock_code / 8}] fine=[expr {$lock_code % 8}] trim=[pump_trim]"
    append params " hold_inductance=$filter_hold\n"
    append params ".param temp_cold=$cold_temperature temp_hot=$hot_temperature ends=[expr {$ends ne ""}]"
    foreach end {cold hot} {
        append params " vlock_$end=[expr {[dict exists $levels $end] ? [dict get $levels $end] : $vlock}]"
    }
    append params \n

    set deck [file join $root benches filter.sp]
    set folder [file join $work filter]
    ngspice::prepare $folder $header $netlist
    ngspice::add_kit_cells $folder [list $deck]
    ngspice::write_file [file join $folder filter_params.spice] $params
    ngspice::write_file [file join $folder bias_point.spice] ".nodeset v(xbias.vn)=[pump_bias_point $folder $header]\n"
    bench_finish [list filter $folder [clock milliseconds] [ngspice::start $folder $deck]]

    filter_operating_point $folder {} $vlock
    lassign [filter_admittance $folder {} $filter_hold] r2 c1 c2
    report filter_r2_kohm [expr {$r2 / 1e3}]
    report filter_c1_pf [expr {$c1 * 1e12}]
    report filter_c2_pf [expr {$c2 * 1e12}]
    report filter_ratio [expr {$c2 / $c1}]

    # An enabled IDAC unit puts its source node on vctrl while its output
    # switch is not saturated, so C1 follows the fine code. A unit passes
    # I_CP/640, about 140 nA, and a disabled pump none.
    global filter_fine_c1
    set currents {}
    set filter_fine_c1 {}
    foreach fine {0 7} {
        lappend currents [filter_operating_point $folder _fine$fine $vlock]
        lassign [filter_admittance $folder _fine$fine $filter_hold] - fine_c1
        report filter_c1_fine${fine}_pf [expr {$fine_c1 * 1e12}]
        lappend filter_fine_c1 $fine_c1
    }
    lassign $currents none all
    if {$all - $none < 7 * 50e-9} {
        error [format "the IDAC drove %.1f nA more into vctrl at fine code 7 than at 0: is the pump enabled?" \
            [expr {1e9 * ($all - $none)}]]
    }

    if {$ends ne ""} {
        set filter_ends [dict create]
        foreach end {cold hot} {
            filter_operating_point $folder _$end [dict get $levels $end]
            set values [filter_admittance $folder _$end $filter_hold]
            lassign $values end_r2 end_c1 end_c2
            report filter_r2_${end}_kohm [expr {$end_r2 / 1e3}]
            report filter_c1_${end}_pf [expr {$end_c1 * 1e12}]
            report filter_c2_${end}_pf [expr {$end_c2 * 1e12}]
            dict set filter_ends $end $values
        }
    }

    lassign [measure::read_columns [file join $folder filter_preset.dat]] time vctrl zero
    set settled [measure::settle_time $time $zero [lindex $zero end] 0.005]
    report preset_settle_us [expr {($settled - 100e-9) * 1e6}]
    report preset_v [lindex $zero end]
    return [list $r2 $c1 $c2]
}

# C1 at a code, between the readings with every IDAC unit off and on
proc filter_c1_at {code} {
    global filter_fine_c1
    if {![info exists filter_fine_c1] || [llength $filter_fine_c1] != 2} {
        error "the filter has not been read at fine codes 0 and 7"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "not a phase code: $code"
    }
    lassign $filter_fine_c1 none all
    expr {$none + ($code % 8) * ($all - $none) / 7.0}
}

proc model_figures {gain kvco r2 c1 c2 {label {}} {bandwidth {}}} {
    set options [list --icp $gain --kvco $kvco --r2 $r2 --c1 $c1 --c2 $c2]
    if {$label ne ""} {
        lappend options --label $label
    }
    if {$bandwidth ne ""} {
        lappend options --bandwidth $bandwidth
    }
    set output [exec python3 -m model.loop {*}$options 2>@ stderr]
    foreach line [split $output \n] {
        puts $line
    }
    ngspice::figures $output
}

# slope that the pump bench measured about one code's own offset
proc pump_slope_at {code} {
    global pump_slope
    if {![info exists pump_slope] || ![dict exists $pump_slope slopes $code]} {
        error "the pump bench measured no slope at code $code"
    }
    dict get $pump_slope slopes $code
}

# The loop can sit at any code, so the model is judged at the smallest and
# at the largest slope over the codes; each figure is printed once a slope.
proc model_at_extremes {slopes kvco r2 c1 c2 {label {}}} {
    set infix [expr {$label eq "" ? "" : "_$label"}]
    set bandwidths {}
    foreach extreme {min max} words {smallest largest} {
        set gain [dict get $slopes $extreme]
        set code [dict get $slopes ${extreme}_code]
        # at the corner each code takes its own C1
        if {$label eq ""} {
            set c1 [filter_c1_at $code]
        }
        puts [format "loop model%s at the %s slope, code %d (%.2f uA, C1 %.3f pF):" \
            [expr {$label eq "" ? "" : " at the $label end"}] $words $code [expr {$gain * 1e6}] [expr {$c1 * 1e12}]]
        set figures [model_figures $gain $kvco $r2 $c1 $c2 $label]
        lappend bandwidths [dict get $figures bandwidth${infix}_mhz]
    }
    return $bandwidths
}

proc model_slopes {kvco r2 c1 c2} {
    global pump_slope
    lassign [model_at_extremes $pump_slope $kvco $r2 $c1 $c2] low high
    report bandwidth_spread_pct [expr {200.0 * ($high - $low) / ($high + $low)}]

    # R2 that centres the two extremes on 1.50 MHz
    set low_code [dict get $pump_slope min_code]
    set high_code [dict get $pump_slope max_code]
    set output [exec python3 -m model.loop --icp [dict get $pump_slope min] --c1 [filter_c1_at $low_code] \
        --kvco $kvco --r2 $r2 --c2 $c2 --bandwidth 1.5e6 \
        --centre [dict get $pump_slope max] [filter_c1_at $high_code] 2>@ stderr]
    set figures [ngspice::figures $output]
    if {![dict exists $figures r2_for_centre_kohm]} {
        error "the loop model printed no r2_for_centre_kohm"
    }
    report r2_for_centre_kohm [dict get $figures r2_for_centre_kohm]
}

# Settled pump runs of the 32 codes, vctrl at the lock voltage there and the
# trim held at trim, each code read about its lead estimate in centres: at
# the corner's temperature with the static current, and at each end at
# another temperature. Each runs as four parts side by side, a coarse
# segment each, to cut their wall time. The runs that bandwidth_typical
# judges hold each code for two periods at the tight tolerances. The others,
# whose bandwidth rows are 1 to 2.5 MHz wide, hold it for one at the default
# ones and read it 25 ps either side, so that the bench stays within half its
# minutes. Returns a label to a list of part handles.
proc settled_start {vlock ends trim centres} {
    global cold_temperature hot_temperature
    set corner [corner_temperature]
    set walk [pump_walk]
    set segments [lmap first {0 8 16 24} {lrange $walk $first [expr {$first + 7}]}]
    set tight [pump_tight_corner]
    set holds [expr {$tight ? 2 : 1}]
    set handles [dict create]
    foreach part {1 2 3 4} codes $segments {
        dict lappend handles corner [pump_settled_start pump_settled_$part $codes {} $vlock $trim $centres \
            [expr {$part == 1}] $holds $tight]
    }
    foreach end {cold hot} temperature [list $cold_temperature $hot_temperature] {
        if {$temperature == $corner} {
            continue
        }
        set hold [lindex [dict get $ends $end] 1]
        set prefix pump_settled_[string map {- m . p} $temperature]
        foreach part {1 2 3 4} codes $segments {
            dict lappend handles $end [pump_settled_start ${prefix}_$part $codes $temperature $hold $trim \
                $centres 0 1]
        }
    }
    return $handles
}

# Results of the settled runs, each joined from its parts. A part started at
# a trim other than the one that the pump deck picked is run again at the
# deck's trim, with the lead estimates at that trim.
proc settled_finish {handles} {
    global lock_trim pump_first_periods
    set parts [dict create]
    set again [dict create]
    dict for {label list} $handles {
        foreach handle $list {
            set part [pump_settled_finish $handle]
            if {[dict get $part trim] == [pump_trim]} {
                dict lappend parts $label $part
                continue
            }
            puts "settled run [dict get $part name] at trim [dict get $part trim], run again at [pump_trim]"
            set centres [pump_lead_estimates $pump_first_periods $lock_trim [pump_trim]]
            dict lappend again $label [pump_settled_start [dict get $part name] [dict get $part codes] \
                [dict get $part temperature] [dict get $part hold] [pump_trim] $centres [dict get $part static] \
                [dict get $part holds] [dict get $part tight]]
        }
    }
    dict for {label list} $again {
        foreach handle $list {
            dict lappend parts $label [pump_settled_finish $handle]
        }
    }
    set results [dict create]
    dict for {label list} $parts {
        set run [pump_settled_join $list]
        report slope_centre_miss_[expr {$label eq "corner" ? "" : "${label}_"}]ps [expr {[dict get $run centre_miss] * 1e12}]
        dict set results $label $run
    }
    return $results
}

# the linear model and the spur at both temperature ends, each with its own
# band's gain and the filter there, and the 32 steps at each end with the
# corner's trim held; an end at another temperature than the corner's takes
# its settled run, the other the pump bench and the corner's settled run
proc model_ends {ends offsets settled} {
    global filter_ends pump_slope end_slopes work
    if {![info exists filter_ends]} {
        error "the filter has not been measured at the temperature ends"
    }
    set pumps [dict create]
    set end_offsets [dict create]
    set end_slopes [dict create]
    foreach end {cold hot} {
        lassign [dict get $ends $end] - - kvco
        lassign [dict get $filter_ends $end] r2 c1 c2
        if {[dict exists $settled $end]} {
            set run [dict get $settled $end]
            lassign [measure::extremes [dict get $run slopes]] low_code low high_code high
            set slopes [dict create slopes [dict get $run slopes] min $low max $high \
                min_code $low_code max_code $high_code]
            puts "$end end: settled runs [lmap folder [dict get $run folders] {file tail $folder}] at trim [dict get $run trim], slopes of codes [lsort -integer [dict keys [dict get $run slopes]]]"
            pump_spur $kvco $r2 $c1 $c2 [dict get $run folders] spur_${end}_dbc
        } else {
            set slopes $pump_slope
            set run [dict create offsets [pump_code_dict $offsets] folders [list [file join $work pump]]]
            puts "$end end: the pump bench at the corner's temperature, slopes of codes [lsort -integer [dict keys [dict get $slopes slopes]]] from its settled run"
            pump_spur $kvco $r2 $c1 $c2 {} spur_${end}_dbc
        }
        dict set pumps $end $run
        dict set end_offsets $end [dict get $run offsets]

        # icp_END_ua is the slope that the time model takes
        report icp_${end}_ua [expr {[dict get $slopes min] * 1e6}]
        report icp_${end}_max_ua [expr {[dict get $slopes max] * 1e6}]
        dict set end_slopes $end $slopes
        model_at_extremes $slopes $kvco $r2 $c1 $c2 $end
    }

    lassign [pump_end_steps $end_offsets] worst steps
    dict for {end values} $steps {
        lassign $values dnl span skew
        report dnl_${end}_lsb $dnl
        report fine_span_${end}_ps [expr {$span * 1e12}]
        report skew_${end}_ps [expr {$skew * 1e12}]
    }
    report dnl_temperature_lsb $worst
    return $pumps
}
