# jitter estimate at the lock point, from device noise and simulated sensitivities

proc jitter_estimate {band vlock kvco gain r2 c1 c2 lead} {
    global root header netlist work vdd lock_code
    set started [clock milliseconds]
    set folder [file join $work noise]
    ngspice::prepare $folder $header $netlist
    set decks {}
    foreach name {isf ring_noise pump_noise edge_noise} {
        lappend decks [file join $root benches $name.sp]
    }
    ngspice::add_kit_cells $folder $decks
    lassign $decks isf ring_noise pump_noise edge_noise

    set point ".param vlock=$vlock\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append point ".param band$bit=[expr {(($band >> $bit) & 1) * $vdd}]\n"
    }
    # 2 fC is about 1.3% of a ring node's charge swing, so the kicks stay
    # linear while the largest shift (about 5 ps) is 250 times the edge error
    append point ".param kick_charge=2f kick_count=32 kick_spacing=3\n"
    # the pump at the lock code and the picked trim, fdiv1 at its locked lead
    append point ".param lock_code=$lock_code lock_trim=[pump_trim] lock_lead=[format %.6e $lead]\n"
    ngspice::write_file [file join $folder operating_point.spice] $point

    # kicks on one thread, the short noise decks on the other
    set kicks [ngspice::start $folder $isf]
    ngspice::run $folder $pump_noise
    ngspice::run $folder $edge_noise
    ngspice::finish $kicks

    exec python3 -m model.noise points $folder --supply $vdd 2>@ stderr
    ngspice::run $folder $ring_noise

    set output [exec python3 -m model.noise jitter $folder --supply $vdd --icp $gain --kvco $kvco \
        --r2 $r2 --c1 $c1 --c2 $c2 --plot [file join $folder phase_noise.png] 2>@ stderr]
    puts $output
    report noise_run_s [expr {([clock milliseconds] - $started) / 1000.0}]
}
