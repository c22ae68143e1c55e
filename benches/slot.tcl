#!/usr/bin/env tclsh
# runs a command under one of count machine-wide slots:
#   tclsh benches/slot.tcl ?-first? COUNT FOLDER COMMAND ?ARG ...?
# A slot is a lock file that flock holds until the command exits, so a
# bench that collects a finished run late holds no slot. The command's exit
# status is this script's. A run started with -first takes a free slot
# ahead of every waiting run started without it.

set first_run 0
if {[lindex $argv 0] eq "-first"} {
    set first_run 1
    set argv [lrange $argv 1 end]
}
lassign $argv count folder
set command [lrange $argv 2 end]
if {![string is integer -strict $count] || $count < 1 || [llength $command] == 0} {
    puts stderr "usage: tclsh benches/slot.tcl ?-first? COUNT FOLDER COMMAND ?ARG ...?"
    exit 2
}
file mkdir $folder

# A waiting -first run leaves a marker named by its process, which the
# command removes once it holds its slot. A marker whose process is gone is
# stale and removed.
set marker [file join $folder first-[pid]]
if {$first_run} {
    close [open $marker w]
    set command [list sh -c {rm -f "$0"; exec "$@"} $marker {*}$command]
}

proc first_waiting {folder} {
    foreach path [glob -nocomplain -directory $folder first-*] {
        if {[file exists /proc/[string range [file tail $path] 6 end]]} {
            return 1
        }
        file delete -force $path
    }
    return 0
}

# exit status of a command run in the foreground
proc status {arguments} {
    try {
        exec {*}$arguments >@ stdout 2>@ stderr
        return 0
    } trap CHILDSTATUS {- options} {
        return [lindex [dict get $options -errorcode] 2]
    }
}

# Every slot is tried each second until one is free. A wait on one chosen
# slot left runs queued behind a long pump run while other slots were free.
# A command that itself exits with status 75 would be taken for a busy slot
# and started again; ngspice exits with 0 or 1.
set busy 75
set first [expr {[pid] % $count}]
while 1 {
    if {!$first_run && [first_waiting $folder]} {
        after 1000
        continue
    }
    for {set index 0} {$index < $count} {incr index} {
        set slot [expr {($first + $index) % $count}]
        set code [status [list flock -n -E $busy [file join $folder slot$slot] {*}$command]]
        if {$code != $busy} {
            exit $code
        }
    }
    after 1000
}
