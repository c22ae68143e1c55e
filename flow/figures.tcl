namespace eval flowfigures {}

# worst setup and hold slack of one corner's report_checks output
proc flowfigures::corner_slacks {path corner} {
    if {![file exists $path]} {
        error "no timing report $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set worst [dict create]
    set type ""
    set open 0
    set number 0
    foreach line $lines {
        incr number
        set where "[file tail $path] line $number"
        if {[string match "Startpoint:*" $line]} {
            if {$open} {
                error "$where: path without a slack"
            }
            set open 1
            set type ""
            set seen_corner 0
        } elseif {[string match "Path Type:*" $line]} {
            if {![regexp {^Path Type: (max|min)$} $line -> type]} {
                error "$where: unparsed path type '$line'"
            }
        } elseif {[string match "Corner:*" $line]} {
            if {![regexp {^Corner: (\S+)$} $line -> named]} {
                error "$where: unparsed corner '$line'"
            }
            if {$named ne $corner} {
                error "$where: path of corner $named in the report of $corner"
            }
            set seen_corner 1
        } elseif {[string match "*slack (*" $line]} {
            if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
                error "$where: unparsed slack '[string trim $line]'"
            }
            if {!$open || $type eq "" || !$seen_corner} {
                error "$where: slack outside a path with its type and corner"
            }
            if {($verdict eq "MET") != ($slack >= 0)} {
                error "$where: slack $slack marked $verdict"
            }
            set check [dict get {max setup min hold} $type]
            if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
                dict set worst $check $slack
            }
            set open 0
        } elseif {[string match "No paths found*" $line]} {
            error "$where: no paths"
        }
    }
    if {$open} {
        error "[file tail $path]: path without a slack at the end"
    }
    foreach check {setup hold} {
        if {![dict exists $worst $check]} {
            error "[file tail $path]: no $check path"
        }
    }
    return $worst
}

# one number from a flat metrics file of the flow
proc flowfigures::metric {path key} {
    if {![file exists $path]} {
        error "no metrics file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pattern [format {"%s"\s*:\s*([^,\}\s]+)} $key]
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] != 2} {
        error "[file tail $path]: [expr {[llength $found] / 2}] entries of $key"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "[file tail $path]: $key is '$value', not a number"
    }
    return $value
}

proc flowfigures::route_violations {logs} {
    set count [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    if {![string is integer -strict $count] || $count < 0} {
        error "5_2_route.json: violation count '$count'"
    }
    return $count
}

# worst of the corners for each check, and the router's violations
proc flowfigures::collect {reports logs corners} {
    set figures [dict create]
    foreach corner $corners {
        set slacks [corner_slacks [file join $reports 6_timing_$corner.rpt] $corner]
        foreach check {setup hold} {
            set slack [dict get $slacks $check]
            dict set figures ${check}_slack_${corner}_ns $slack
            set name ${check}_slack_ns
            if {![dict exists $figures $name] || $slack < [dict get $figures $name]} {
                dict set figures $name $slack
            }
        }
    }
    dict set figures route_violations [route_violations $logs]
    return $figures
}
