# closed loop: a settling run with the ring and dividers behavioural, then a
# short run with every block on transistors, started in lock

set transistor_cycles 24
set trial_stop 24e-9
set trial_settle 8e-9
set transistor_step $code_lsb
set settle_limit [expr {$code_lsb / 10}]

proc code_params {band} {
    global lock_code lock_trim
    set text ".param band0=[expr {$band & 1}] band1=[expr {($band >> 1) & 1}]"
    append text " band2=[expr {($band >> 2) & 1}] band3=[expr {($band >> 3) & 1}]\n"
    append text ".param coarse=[expr {$lock_code / 8}] fine=[expr {$lock_code % 8}]\n"
    append text ".param trim0=[expr {$lock_trim & 1}] trim1=[expr {($lock_trim >> 1) & 1}]"
    append text " trim2=[expr {($lock_trim >> 2) & 1}] trim3=[expr {($lock_trim >> 3) & 1}]\n"
    return $text
}

proc deck_params {band values} {
    set text [code_params $band]
    dict for {name value} $values {
        append text ".param $name=$value\n"
    }
    return $text
}

# one run of the transistor deck or the settling deck in its own folder
proc loop_deck {name deck band values {extra {}}} {
    loop_deck_finish [loop_deck_start $name $deck $band $values $extra]
}

proc loop_deck_start {name deck band values {extra {}}} {
    global root header netlist work loop_conditions
    set folder [file join $work $name]
    set path [file join $root benches $deck.sp]
    ngspice::prepare $folder $header $netlist
    file copy -force [file join $root circuits goshift.spice] [file join $folder goshift.spice]
    file copy -force $loop_conditions [file join $folder loop_ic.spice]
    ngspice::add_kit_cells $folder [list $path [file join $root circuits goshift.spice]]
    ngspice::write_file [file join $folder loop_params.spice] [deck_params $band $values]
    dict for {file text} $extra {
        ngspice::write_file [file join $folder $file] $text
    }
    list $name $folder [clock milliseconds] [ngspice::start $folder $path]
}

# the log's last write marks the end, also for a run collected late
proc loop_deck_finish {running} {
    lassign $running name folder started handle
    ngspice::finish $handle
    report ${name}_run_s [expr {max([file mtime [lindex $handle 2]] - $started / 1000.0, 0)}]
    return $folder
}

proc edge_table {path} {
    global vdd
    set columns [measure::read_columns $path]
    set time [lindex $columns 0]
    set result {}
    foreach values [lrange $columns 1 end] {
        lappend result [measure::crossings $time $values [expr {$vdd / 2}] rise]
        lappend result [measure::crossings $time $values [expr {$vdd / 2}] fall]
    }
    return $result
}

# the first rising edge after the first falling edge, where the detectors
# have just been released
proc first_released {rising falling} {
    if {[llength $falling] == 0} {
        error "fdiv1 never fell, so the detectors were never released"
    }
    foreach edge $rising {
        if {$edge > [lindex $falling 0]} {
            return $edge
        }
    }
    error "fdiv1 never rose after its release"
}

proc first_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    error "no edge after [format %.4g $time]"
}

proc write_phase {path edges leads} {
    set table "time_s lead_s\n"
    foreach edge $edges lead $leads {
        append table "$edge $lead\n"
    }
    ngspice::write_file $path $table
}

# trial run with the detectors held: the reference input delay, the divider
# edge and its delay from the ring, and the ring's own frequency
proc loop_trial {band vlock} {
    global trial_stop
    set values [dict create vlock $vlock vzero $vlock detectors_on 0 ref_delay 2n tstop $trial_stop]
    trial_figures [loop_deck loop_trial loop $band $values]
}

proc trial_figures {folder} {
    global trial_settle vdd
    lassign [edge_table [file join $folder loop_edges.dat]] reference - rising falling clock -
    if {[llength $reference] == 0} {
        error "the trial run saw no reference edge"
    }
    set first [first_released $rising $falling]
    set before {}
    foreach edge $clock {
        if {$edge < $first} {
            set before $edge
        }
    }
    if {$before eq ""} {
        error "the trial run saw no ring edge before fdiv1"
    }
    set settled {}
    foreach edge $clock {
        if {$edge > $trial_settle} {
            lappend settled $edge
        }
    }
    # the 10 to 90% rise of that edge, stretched to the whole swing
    lassign [measure::read_columns [file join $folder loop_edges.dat]] time - divider
    set low [measure::crossings $time $divider [expr {0.1 * $vdd}] rise]
    set high [measure::crossings $time $divider [expr {0.9 * $vdd}] rise]
    set rise [expr {([first_after $high $first] - [first_after $low [expr {$first - 1e-9}]]) / 0.8}]

    lassign [measure::read_columns [file join $folder loop_supply.dat]] time vctrl
    set window [expr {[lindex $settled end] - [lindex $settled 0]}]
    set mean [expr {[measure::integral $time $vctrl [lindex $settled 0] [lindex $settled end]] / $window}]
    dict create input_delay [expr {[lindex $reference 0] - 2e-9 - 250e-12}] first $first \
        delay [expr {$first - $before}] frequency [measure::frequency $settled] vctrl $mean \
        rise $rise
}

# the oscillator of the behavioural ring, starting so that fdiv1 rises 2 ns
# after the start, falls 10 ns later and releases the detectors; the ring's
# delay to fdiv1 only shifts that phase, so it is left out, and the edges
# take the retimer's own rise time
proc ring_models {curve rise} {
    global vdd divide_ratio reference_period target_frequency
    set controls {}
    set frequencies {}
    foreach point $curve {
        lassign $point vctrl frequency
        lappend controls $vctrl
        lappend frequencies [format %.9g [expr {$frequency / $divide_ratio}]]
    }
    set phase [expr {0.5 - 2e-9 / $reference_period}]
    set text ".model ring_first d_osc(cntl_array=\[$controls\] freq_array=\[$frequencies\]\n"
    append text "+ duty_cycle=0.5 init_phase=[format %.6f [expr {360 * $phase}]])\n"
    set period [format %.6g [expr {1.0 / $target_frequency}]]
    append text ".model ring_period d_buffer(rise_delay=$period fall_delay=$period)\n"
    set rise [format %.4g $rise]
    append text ".model ring_bridge dac_bridge(out_low=0 out_high=$vdd t_rise=$rise t_fall=$rise)\n"
    return $text
}

proc behavioural_cell {name} {
    global root
    set text [ngspice::read_file [file join $root benches behavioural.spice]]
    if {![regexp "(?w)^\\.subckt $name .*?^\\.ends\[^\\n\]*" $text cell]} {
        error "benches/behavioural.spice has no cell $name"
    }
    return $cell\n
}

# settling run from the lock voltage and a phase error, and the settling test
proc settling_run {band vlock curve offset trial settling_cycles} {
    global reference_period phase_error settled_cycles settle_limit
    set first [expr {2e-9 + $reference_period + [dict get $trial rise] / 2}]
    set reference [expr {$first + $offset + $phase_error}]
    set ref_delay [expr {$reference - 250e-12 - [dict get $trial input_delay]}]
    set tstop [expr {$ref_delay + $settling_cycles * $reference_period + 1e-9}]
    set values [dict create vlock $vlock vzero $vlock ref_delay $ref_delay tstop $tstop]
    set ring [behavioural_cell ring_dividers][ring_models $curve [dict get $trial rise]]
    set folder [loop_deck settling settling $band $values [dict create ring.spice $ring]]

    lassign [edge_table [file join $folder settling_edges.dat]] reference_edges - divider_edges -
    set leads [measure::phase_errors $reference_edges $divider_edges $reference_period]
    write_phase [file join $folder settling_phase.txt] $reference_edges $leads
    report settle_first_ps [expr {[lindex $leads 0] * 1e12}]
    set move [measure::window_move $leads $settled_cycles]
    report settle_move_ps [expr {abs($move) * 1e12}]
    if {abs($move) < $settle_limit} {
        report settle_cycles [measure::settled_at $leads $settled_cycles $settle_limit]
    }
    set static [measure::mean [lrange $leads end-[expr {$settled_cycles - 1}] end]]
    report settle_offset_ps [expr {$static * 1e12}]
    report pump_offset_ps [expr {$offset * 1e12}]
    report settle_offset_difference_ps [expr {($static - $offset) * 1e12}]
    dict create folder $folder edges $reference_edges leads $leads static $static
}

# filter voltages at a given time before the last reference edge of a run
proc filter_state {folder edge before} {
    lassign [measure::read_columns [file join $folder settling_filter.dat]] time vctrl zero
    set at [expr {$edge - $before}]
    list [measure::interpolate $time $vctrl $at] [measure::interpolate $time $zero $at]
}

# transistor run from the settled filter voltages, with fdiv1 started at a
# given lead
proc transistor_start {band vlock kvco start trial settling name} {
    global transistor_cycles reference_period target_frequency

    # ring speed in the loop against its bench, and the start in lock
    set expected [expr {$target_frequency + $kvco * ([dict get $trial vctrl] - $vlock)}]
    set ring_error [expr {[dict get $trial frequency] / $expected - 1}]
    set correction [expr {-$ring_error * $expected / $kvco}]
    set estimate [expr {[dict get $trial first] + $start}]
    lassign [filter_state [dict get $settling folder] [lindex [dict get $settling edges] end] $estimate] \
        vctrl zero
    set frequency [expr {[dict get $trial frequency] + $kvco * ($vctrl + $correction - $vlock)}]
    set first [expr {[dict get $trial first] * [dict get $trial frequency] / $frequency}]
    set ref_delay [expr {$first + $start - 250e-12 - [dict get $trial input_delay]}]
    set tstop [expr {$ref_delay + $transistor_cycles * $reference_period + 1e-9}]
    set values [dict create vlock [expr {$vctrl + $correction}] vzero [expr {$zero + $correction}] \
        detectors_on 1 ref_delay $ref_delay tstop $tstop]
    list [loop_deck_start $name loop $band $values] $ring_error
}

proc transistor_finish {running} {
    global settled_cycles reference_period
    lassign $running deck ring_error
    set folder [loop_deck_finish $deck]

    lassign [edge_table [file join $folder loop_edges.dat]] reference_edges - divider_edges - clock_edges -
    set leads [measure::phase_errors $reference_edges $divider_edges $reference_period]
    write_phase [file join $folder loop_phase.txt] $reference_edges $leads
    set static [measure::mean [lrange $leads end-[expr {$settled_cycles - 1}] end]]
    dict create folder $folder ring_error $ring_error leads $leads static $static \
        reference_edges $reference_edges clock_edges $clock_edges
}

# count, wander and power of a transistor run over its last cycles
proc lock_figures {run offset} {
    global settled_cycles divide_ratio vdd
    set leads [dict get $run leads]
    set reference_edges [dict get $run reference_edges]
    set static [dict get $run static]
    report ring_error_ppm [expr {[dict get $run ring_error] * 1e6}]
    report first_error_ps [expr {([lindex $leads 0] - $offset) * 1e12}]
    report lock_wander_ps [expr {[measure::wander [lrange $leads end-[expr {$settled_cycles - 1}] end]] * 1e12}]
    report count_error [measure::count_error [dict get $run clock_edges] $reference_edges $settled_cycles \
        $divide_ratio]
    report static_offset_ps [expr {$static * 1e12}]
    report offset_difference_ps [expr {($static - $offset) * 1e12}]

    lassign [measure::read_columns [file join [dict get $run folder] loop_supply.dat]] time vctrl supply
    set start [lindex $reference_edges end-$settled_cycles]
    set stop [lindex $reference_edges end]
    set charge [measure::integral $time $supply $start $stop]
    report power_mw [expr {-$vdd * $charge / ($stop - $start) * 1e3}]
    report vctrl_final_v [lindex $vctrl end]
}

# cycles that the linear model takes to settle from the step, with one
# window to spare, which sets the length of the settling run
proc settling_length {gain kvco r2 c1 c2} {
    global phase_error settled_cycles
    set output [exec python3 -m model.step --icp $gain --kvco $kvco --r2 $r2 --c1 $c1 --c2 $c2 \
        --predict $phase_error 2>@ stderr]
    if {![regexp {step_settle_cycles = (\d+)} $output -> cycles]} {
        error "the step model printed no step_settle_cycles"
    }
    report model_settle_cycles $cycles
    expr {$cycles + $settled_cycles}
}

proc step_agreement {folder gain kvco r2 c1 c2 static} {
    global root
    set output [exec python3 -m model.step --icp $gain --kvco $kvco --r2 $r2 --c1 $c1 --c2 $c2 \
        --phase [file join $folder settling_phase.txt] --offset $static \
        --output [file join $folder settling_model.txt] --fit 2>@ stderr]
    puts $output
    if {![regexp "settling_gain_ua = " $output] && ![regexp "settling_fit_failed: " $output]} {
        error "the step model printed neither settling_gain_ua nor why its fit failed"
    }
    foreach name {step_error_pct} {
        if {![regexp "$name = " $output]} {
            error "the step model printed no $name"
        }
    }
}

proc describe_run {folder text} {
    global env
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "hand run"}]
    ngspice::write_file [file join $folder lock_run.txt] "$text, $corner\n"
}

# the loop bench after its trial run: settling run, model on the same step,
# transistor runs
proc loop_bench {band vlock kvco pump trial r2 c1 c2} {
    global lock_code ring_corner transistor_step
    # the slope about the lock code is the gain the loop sees there
    if {![dict exists $pump slopes $lock_code]} {
        error "the pump run measured no slope at code $lock_code"
    }
    set gain [dict get $pump slopes $lock_code]
    report loop_gain_ua [expr {$gain * 1e6}]
    set offset [dict get [dict get $pump offsets] $lock_code]
    set curve [dict get [curves_at [dict get $ring_corner points] [dict get $ring_corner temperature]] $band]

    report fdiv_delay_ps [expr {[dict get $trial delay] * 1e12}]
    report fdiv_rise_ps [expr {0.8 * [dict get $trial rise] * 1e12}]
    set cycles [settling_length $gain $kvco $r2 $c1 $c2]
    set settling [settling_run $band $vlock $curve $offset $trial $cycles]
    set folder [dict get $settling folder]
    describe_run $folder "settling run with the ring and dividers behavioural and the rest on transistors"
    step_agreement $folder $gain $kvco $r2 $c1 $c2 [dict get $settling static]

    # The transistor loop locks some 20 ps past the pump's offset, so the
    # correction is judged on a second run, started one LSB past the settling
    # run's lock point beside the first. Its step is taken from the first
    # run's lock point, and a quarter of it, never less than a quarter of an
    # LSB, must come back.
    set first [transistor_start $band $vlock $kvco [expr {$offset + $transistor_step}] $trial $settling loop]
    set second [transistor_start $band $vlock $kvco [expr {[dict get $settling static] + $transistor_step}] \
        $trial $settling loop_step]
    set run [transistor_finish $first]
    lock_figures $run $offset
    describe_run [dict get $run folder] "transistor run with every block on transistors, started in lock"

    set lock [dict get $run static]
    set run [transistor_finish $second]
    set leads [dict get $run leads]
    set step [expr {[lindex $leads 0] - $lock}]
    report step_first_error_ps [expr {$step * 1e12}]
    report correction_ps [expr {([dict get $run static] - [lindex $leads 0]) * 1e12}]
    report correction_sign [measure::correction_sign [lindex $leads 0] [dict get $run static] \
        [measure::correction_step $step $transistor_step]]
    describe_run [dict get $run folder] \
        "transistor run started one LSB past the settling run's lock point, for the correction"
}

# the whole loop on transistors from a phase step, for the swap from models
# to circuits and for long records; pump_result is a command that returns the
# pump gain and the 32 offsets
proc closed_loop {band vlock pump_result} {
    global lock_code lock_cycles settled_cycles phase_error reference_period divide_ratio
    set trial [loop_trial $band $vlock]
    lassign [{*}$pump_result] gain offsets
    set expected [lindex $offsets $lock_code]
    set ref_delay [expr {[dict get $trial first] + $expected + $phase_error - 250e-12 \
        - [dict get $trial input_delay]}]
    set tstop [expr {$ref_delay + $lock_cycles * $reference_period}]
    set values [dict create vlock $vlock vzero $vlock detectors_on 1 ref_delay $ref_delay tstop $tstop]
    set folder [loop_deck loop loop $band $values]

    lassign [edge_table [file join $folder loop_edges.dat]] reference_edges - divider_edges - clock_edges -
    set leads [measure::phase_errors $reference_edges $divider_edges $reference_period]
    write_phase [file join $folder loop_phase.txt] $reference_edges $leads
    set last [lrange $leads end-[expr {$settled_cycles - 1}] end]
    report first_error_ps [expr {[lindex $leads 0] * 1e12}]
    report lock_wander_ps [expr {[measure::wander $last] * 1e12}]
    report count_error [measure::count_error $clock_edges $reference_edges $settled_cycles $divide_ratio]
    report settle_move_ps [expr {abs([measure::window_move $leads $settled_cycles]) * 1e12}]
    report static_offset_ps [expr {[measure::mean $last] * 1e12}]
    report pump_offset_ps [expr {$expected * 1e12}]
    describe_run $folder "whole loop on transistors from a phase step"
    return $folder
}
