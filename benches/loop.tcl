# closed loop on transistors

proc loop_params {folder band vlock pumps_on ref_delay release tstop} {
    global lock_code lock_trim
    set text ".param band0=[expr {$band & 1}] band1=[expr {($band >> 1) & 1}]"
    append text " band2=[expr {($band >> 2) & 1}] band3=[expr {($band >> 3) & 1}]\n"
    append text ".param coarse=[expr {$lock_code / 8}] fine=[expr {$lock_code % 8}]\n"
    append text ".param trim0=[expr {$lock_trim & 1}] trim1=[expr {($lock_trim >> 1) & 1}]"
    append text " trim2=[expr {($lock_trim >> 2) & 1}] trim3=[expr {($lock_trim >> 3) & 1}]\n"
    append text ".param vlock=$vlock pumps_on=$pumps_on\n"
    append text ".param ref_delay=$ref_delay release=$release tstop=$tstop\n"
    ngspice::write_file [file join $folder loop_params.spice] $text
}

proc loop_run {name band vlock pumps_on ref_delay release tstop} {
    global root header netlist work loop_conditions
    set folder [file join $work $name]
    ngspice::prepare $folder $header $netlist
    file copy -force [file join $root circuits goshift.spice] [file join $folder goshift.spice]
    file copy -force $loop_conditions [file join $folder loop_ic.spice]
    ngspice::add_kit_cells $folder [list [file join $root benches loop.sp] [file join $root circuits goshift.spice]]
    loop_params $folder $band $vlock $pumps_on $ref_delay $release $tstop
    set started [clock milliseconds]
    ngspice::run $folder [file join $root benches loop.sp]
    report ${name}_run_s [expr {([clock milliseconds] - $started) / 1000.0}]
    return $folder
}

# the reference is placed from the ideal offset of the lock code, and the
# settled offset is compared with the pump bench's afterwards
proc closed_loop {band vlock pump_result} {
    global vdd lock_code lock_cycles settled_cycles phase_error reference_period divide_ratio
    set locked [expr {($lock_code % 8) * $reference_period / 640.0 + ($lock_code / 8) * 0.25e-9}]

    # free run with the detectors held, to find the first divider edge
    set trial_delay 2e-9
    set folder [loop_run loop_start $band $vlock 0 $trial_delay 0 45e-9]
    set path [file join $folder loop_edges.dat]
    set reference_edges [rising_edges $path 1 [expr {$vdd / 2}]]
    set divider_edges [rising_edges $path 2 [expr {$vdd / 2}]]
    if {[llength $reference_edges] == 0 || [llength $divider_edges] == 0} {
        error "no reference or divider edge in the first 45 ns"
    }
    set input_delay [expr {[lindex $reference_edges 0] - $trial_delay - 250e-12}]
    set first [lindex $divider_edges 0]
    set ref_delay [expr {$first + $locked + $phase_error - $input_delay - 250e-12}]
    set release [expr {max($first - 3e-9, 0.2e-9)}]
    set tstop [expr {$ref_delay + $lock_cycles * $reference_period}]

    set folder [loop_run loop $band $vlock 1 $ref_delay $release $tstop]
    set path [file join $folder loop_edges.dat]
    set columns [measure::read_columns $path]
    lassign $columns time reference divider clock
    set reference_edges [measure::crossings $time $reference [expr {$vdd / 2}] rise]
    set divider_edges [measure::crossings $time $divider [expr {$vdd / 2}] rise]
    set clock_edges [measure::crossings $time $clock [expr {$vdd / 2}] rise]
    set errors [measure::phase_errors $reference_edges $divider_edges $reference_period]
    set table "time_s lead_s\n"
    foreach edge $reference_edges error $errors {
        append table "$edge $error\n"
    }
    ngspice::write_file [file join $folder loop_phase.txt] $table
    set last [lrange $errors end-[expr {$settled_cycles - 1}] end]
    report first_error_ps [expr {[lindex $errors 0] * 1e12}]
    report lock_wander_ps [expr {[measure::wander $last] * 1e12}]
    report count_error [measure::count_error $clock_edges $reference_edges $settled_cycles $divide_ratio]
    set mean 0.0
    foreach value $last {
        set mean [expr {$mean + $value / [llength $last]}]
    }
    report static_offset_ps [expr {$mean * 1e12}]

    lassign [measure::read_columns [file join $folder loop_supply.dat]] time vctrl supply
    set start [lindex $reference_edges end-$settled_cycles]
    set stop [lindex $reference_edges end]
    set charge [measure::integral $time $supply $start $stop]
    report power_mw [expr {-$vdd * $charge / ($stop - $start) * 1e3}]
    report vctrl_final_v [lindex $vctrl end]

    lassign [{*}$pump_result] gain offsets
    set expected [lindex $offsets $lock_code]
    report pump_offset_ps [expr {$expected * 1e12}]
    report offset_difference_ps [expr {($mean - $expected) * 1e12}]
}
