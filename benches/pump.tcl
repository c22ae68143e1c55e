# pump bench: every code's locked offset, the pump gain and the steps

proc pump_offsets {{running {}}} {
    global vdd code_lsb
    if {$running eq ""} {
        set running [bench_start pump]
    }
    lassign [bench_finish $running] folder log
    pass_figures pump $log
    lassign [measure::read_columns [file join $folder pump_current.dat]] time current
    lassign [measure::read_columns [file join $folder pump_edges.dat]] edge_time reference divider
    set reference_edges [measure::crossings $edge_time $reference [expr {$vdd / 2}] rise]
    set divider_edges [measure::crossings $edge_time $divider [expr {$vdd / 2}] rise]

    set codes [dict create]
    set gain_points {}
    foreach line [split [string trim [ngspice::read_file [file join $folder pump_schedule.txt]]] \n] {
        set kind [lindex $line 0]
        lassign [lrange $line 1 2] start stop
        set charge [measure::integral $time $current $start $stop]
        set inside {}
        foreach edge $reference_edges {
            if {$edge >= $start && $edge < $stop} {
                lappend inside $edge
            }
        }
        if {[llength $inside] != 1} {
            error "period $start to $stop holds [llength $inside] reference edges"
        }
        set lead [lindex [measure::phase_errors $inside $divider_edges 20e-9] 0]
        if {$kind eq "GAIN"} {
            lappend gain_points [list $lead $charge]
        } elseif {[string is integer -strict $kind]} {
            dict set codes $kind [list $lead $charge]
        } else {
            error "unreadable line in pump_schedule.txt: $line"
        }
    }
    set gain [measure::pump_gain $gain_points]
    report icp_ua [expr {$gain * 1e6}]

    set offsets {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $codes $code]} {
            error "the pump bench has no period for code $code"
        }
        lassign [dict get $codes $code] lead charge
        set offset [measure::locked_offset $lead $charge $gain]
        report [format offset_%02d_ps $code] [expr {$offset * 1e12}]
        lappend offsets $offset
    }
    set dnl [measure::dnl $offsets [expr {32 * $code_lsb}]]
    report dnl_lsb [expr {abs([measure::worst $dnl])}]
    return [list $gain $offsets]
}
