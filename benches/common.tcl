# constants and run helpers shared by the bench scripts

set target_frequency 1.0e9
set reference_period 20e-9
set divide_ratio 20
set lock_code 19
set lock_trim 7
set lock_cycles 100
set settled_cycles 16
set phase_error 0.5e-9
set code_lsb 31.25e-12
set loop_conditions [file join $root benches loop_ic.spice]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc bench_start {name} {
    global root header netlist work
    set folder [file join $work $name]
    ngspice::prepare $folder $header $netlist
    ngspice::add_kit_cells $folder [list [file join $root benches $name.sp]]
    list $name $folder [clock milliseconds] [ngspice::start $folder [file join $root benches $name.sp]]
}

proc bench_finish {running} {
    lassign $running name folder started handle
    set log [ngspice::finish $handle]
    # the log's last write marks the end, also for a run collected late
    set finished [file mtime [lindex $handle 2]]
    report ${name}_run_s [expr {max($finished - $started / 1000, 0)}]
    return [list $folder $log]
}

proc bench {name} {
    bench_finish [bench_start $name]
}

# figures a deck measures itself, as the deck names them and as reported
set deck_figures {
    bias {ibias_ua ibias_ua ibias_cold_ua ibias_cold_ua ibias_hot_ua ibias_hot_ua
        ibias_supply_pct ibias_supply_pct ibias_off_na ibias_off_na startup_ns bias_startup_ns
        power_uw bias_power_uw}
    pfd {pfd_reset_ps pfd_reset_ps pfd_skew_ps pfd_skew_ps pfd_delay_ps pfd_delay_ps
        pfd_cross_ps pfd_cross_ps}
    retimer {fdiv_spacing_ps fdiv_spacing_ps retimer_clk_to_q_ps retimer_clk_to_q_ps
        setup_ps retimer_setup_ps hold_ps retimer_hold_ps retimer_power_uw retimer_power_uw}
    refbuf {refbuf_delay_ps refbuf_delay_ps refbuf_rise_ps refbuf_rise_ps refbuf_power_uw refbuf_power_uw}
    buffer {buffer_delay_ps buffer_delay_ps buffer_rise_ps buffer_rise_ps buffer_fall_ps buffer_fall_ps
        buffer_power_mw buffer_power_mw}
    divider {divider_delay_ps divider_delay_ps divider_power_uw divider_power_uw
        divider_fmax_ghz divider_fmax_ghz}
    vco {vco_power_mw vco_power_mw}
    pump {}
}

proc pass_figures {name log} {
    global deck_figures
    set figures [ngspice::figures $log]
    foreach {printed reported} [dict get $deck_figures $name] {
        if {![dict exists $figures $printed]} {
            error "the $name bench printed no $printed"
        }
        report $reported [dict get $figures $printed]
    }
}

proc rising_edges {path column level} {
    set columns [measure::read_columns $path]
    measure::crossings [lindex $columns 0] [lindex $columns $column] $level rise
}
