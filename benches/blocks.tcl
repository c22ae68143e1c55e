# divider from every start state

proc divider_check {} {
    global vdd divide_ratio
    lassign [bench divider] folder log
    pass_figures divider $log
    set bad 0
    set states [split [string trim [ngspice::read_file [file join $folder divider_states.txt]]] \n]
    if {[llength $states] == 0} {
        error "the divider bench ran no states"
    }
    set states [lsearch -all -inline -regexp $states {^\s*[01]+\s*$}]
    if {[llength $states] == 0} {
        error "the divider bench listed no states"
    }
    foreach state $states {
        set state [string trim $state]
        set columns [measure::read_columns [file join $folder divider_s$state.dat]]
        lassign $columns time out clock
        set output_edges [measure::crossings $time $out [expr {$vdd / 2}] rise]
        set clock_edges [measure::crossings $time $clock [expr {$vdd / 2}] rise]
        # the first period may still be wrong, every later one must not
        if {[llength $output_edges] < 2} {
            incr bad
            continue
        }
        set counts [measure::period_counts $clock_edges $output_edges]
        if {[llength $counts] > 1} {
            set counts [lrange $counts 1 end]
        }
        foreach count $counts {
            if {$count != $divide_ratio} {
                incr bad
                break
            }
        }
    }
    report divider_states [llength $states]
    report divider_wrong_states $bad
}

# filter values at the corner, loaded by the ring

proc filter_values {} {
    global vdd
    lassign [bench filter] folder log
    lassign [measure::read_columns [file join $folder filter_low.dat]] - real_low imaginary_low omega_low
    lassign [measure::read_columns [file join $folder filter_high.dat]] - real_high imaginary_high omega_high
    set total [expr {[lindex $imaginary_low 0] / [lindex $omega_low 0]}]
    set c1 [expr {[lindex $imaginary_high 0] / [lindex $omega_high 0]}]
    set r2 [expr {1.0 / [lindex $real_high 0]}]
    set c2 [expr {$total - $c1}]
    report filter_r2_kohm [expr {$r2 / 1e3}]
    report filter_c1_pf [expr {$c1 * 1e12}]
    report filter_c2_pf [expr {$c2 * 1e12}]
    report filter_ratio [expr {$c2 / $c1}]

    lassign [measure::read_columns [file join $folder filter_preset.dat]] time vctrl zero
    set settled [measure::settle_time $time $zero [lindex $zero end] 0.005]
    report preset_settle_us [expr {($settled - 100e-9) * 1e6}]
    report preset_v [lindex $zero end]
    return [list $r2 $c1 $c2]
}

proc model_figures {gain kvco r2 c1 c2} {
    global root
    set output [exec python3 -m model.loop --icp $gain --kvco $kvco --r2 $r2 --c1 $c1 --c2 $c2 \
        --bandwidth 1.5e6 2>@ stderr]
    foreach line [split $output \n] {
        puts $line
    }
}
