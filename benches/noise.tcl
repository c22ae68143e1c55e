# jitter estimate at the lock point, from device noise and simulated sensitivities

# The pump's noise is taken at each code here and the worse estimate is
# judged: code 19 has three IDAC units on and code 23 all seven.
set jitter_codes {19 23}

proc jitter_point {band vlock code lead} {
    global vdd
    set point ".param vlock=$vlock\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append point ".param band$bit=[expr {(($band >> $bit) & 1) * $vdd}]\n"
    }
    # 2 fC is about 1.3% of a ring node's charge swing, so the kicks stay
    # linear while the largest shift (about 5 ps) is 250 times the edge error
    append point ".param kick_charge=2f kick_count=32 kick_spacing=3\n"
    # the pump at the code and the picked trim, fdiv1 at the code's locked lead
    append point ".param lock_code=$code lock_trim=[pump_trim] lock_lead=[format %.6e $lead]\n"
}

# the code of the largest estimate and that estimate, from a dict of code to jitter
proc jitter_worse {jitters} {
    if {[dict size $jitters] == 0} {
        error "no jitter estimate to judge"
    }
    set worse {}
    dict for {code value} $jitters {
        if {[catch {expr {double($value)}} number] || $number <= 0 || $number == Inf} {
            error "not a jitter estimate at code $code: $value"
        }
        if {$worse eq "" || $number > [dict get $jitters $worse]} {
            set worse $code
        }
    }
    list $worse [dict get $jitters $worse]
}

# The ngspice runs of the estimate, at the picked trim and each code's
# offset. Two threads: the kicks, the ring's noise and the edges on one, the
# first code's pump and then the others' on the other. Returns a handle for
# jitter_models.
proc jitter_runs {band vlock offsets} {
    global root header netlist work vdd jitter_codes
    set started [clock milliseconds]
    set decks {}
    foreach name {isf ring_noise pump_noise edge_noise} {
        lappend decks [file join $root benches $name.sp]
    }
    lassign $decks isf ring_noise pump_noise edge_noise

    # the first code's pump runs in the noise folder with the ring and the
    # edges, every other code's in a folder of its own
    set folders [dict create]
    foreach code $jitter_codes {
        set folder [file join $work [expr {[dict size $folders] == 0 ? "noise" : "noise_code$code"}]]
        ngspice::prepare $folder $header $netlist
        ngspice::add_kit_cells $folder $decks
        ngspice::write_file [file join $folder operating_point.spice] \
            [jitter_point $band $vlock $code [lindex $offsets $code]]
        dict set folders $code $folder
    }
    set folder [file join $work noise]

    set kicks [ngspice::start $folder $isf]
    set pump [ngspice::start $folder $pump_noise]
    ngspice::finish $kicks
    exec python3 -m model.noise points $folder --supply $vdd 2>@ stderr
    ngspice::run $folder $ring_noise
    ngspice::finish $pump
    set pumps {}
    foreach code [lrange $jitter_codes 1 end] {
        lappend pumps [ngspice::start [dict get $folders $code] $pump_noise]
    }
    ngspice::run $folder $edge_noise
    foreach pump $pumps {
        ngspice::finish $pump
    }
    report noise_run_s [expr {([clock milliseconds] - $started) / 1000.0}]
    dict create folder $folder folders $folders
}

# the noise model at each code with its own slope, and the worse code's
# estimate, with its sources, as the one judged
proc jitter_models {runs kvco r2 c1 c2} {
    global vdd jitter_codes
    set folder [dict get $runs folder]
    set folders [dict get $runs folders]
    set outputs [dict create]
    set jitters [dict create]
    foreach code $jitter_codes {
        set model [open |[list python3 -m model.noise jitter $folder --supply $vdd \
            --icp [pump_slope_at $code] --kvco $kvco --r2 $r2 --c1 $c1 --c2 $c2 \
            --pump-run [dict get $folders $code] --table [file join $folder phase_noise_code$code.txt] \
            --plot [file join $folder phase_noise_code$code.png] 2>@ stderr] r]
        set output [read $model]
        if {[catch {close $model} message]} {
            error "the noise model failed at code $code: $message"
        }
        set figures [ngspice::figures $output]
        if {![dict exists $figures jitter_ps]} {
            error "the noise model printed no jitter_ps at code $code"
        }
        dict set outputs $code $output
        dict set jitters $code [dict get $figures jitter_ps]
        report jitter_code${code}_ps [dict get $figures jitter_ps]
    }

    lassign [jitter_worse $jitters] worse
    report jitter_worse_code $worse
    file copy -force [file join $folder phase_noise_code$worse.txt] [file join $folder phase_noise.txt]
    file copy -force [file join $folder phase_noise_code$worse.png] [file join $folder phase_noise.png]
    puts [dict get $outputs $worse]
}
