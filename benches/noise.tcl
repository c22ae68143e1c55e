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

proc jitter_estimate {band vlock kvco r2 c1 c2 offsets} {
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

    # Two threads: the kicks, the ring's noise and the edges on one, the
    # codes' pumps one after another on the other, and each code's model
    # beside the next code's pump.
    set first [lindex $jitter_codes 0]
    set others [lrange $jitter_codes 1 end]
    set kicks [ngspice::start $folder $isf]
    set pump [ngspice::start $folder $pump_noise]
    ngspice::finish $kicks
    exec python3 -m model.noise points $folder --supply $vdd 2>@ stderr
    ngspice::run $folder $ring_noise
    ngspice::finish $pump
    set pump {}
    if {[llength $others] > 0} {
        set pump [ngspice::start [dict get $folders [lindex $others 0]] $pump_noise]
    }
    ngspice::run $folder $edge_noise

    set outputs [dict create]
    set jitters [dict create]
    foreach code $jitter_codes next [lrange $jitter_codes 1 end] {
        if {$code ne $first} {
            ngspice::finish $pump
            set pump {}
            if {$next ne ""} {
                set pump [ngspice::start [dict get $folders $next] $pump_noise]
            }
        }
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

    # the worse code's estimate, with its sources, is the one judged
    lassign [jitter_worse $jitters] worse
    report jitter_worse_code $worse
    file copy -force [file join $folder phase_noise_code$worse.txt] [file join $folder phase_noise.txt]
    file copy -force [file join $folder phase_noise_code$worse.png] [file join $folder phase_noise.png]
    puts [dict get $outputs $worse]
    report noise_run_s [expr {([clock milliseconds] - $started) / 1000.0}]
}
