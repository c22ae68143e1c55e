package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches slot.tcl]

proc slot_status {args} {
    try {
        exec tclsh $::script {*}$args 2>@1
        return 0
    } trap CHILDSTATUS {- options} {
        return [lindex [dict get $options -errorcode] 2]
    }
}

test slot-1 {the command's exit status is the script's} -setup {
    set folder [makeDirectory slots]
} -body {
    list [slot_status 2 $folder sh -c {exit 3}] [slot_status 2 $folder true]
} -cleanup {
    removeDirectory slots
} -result {3 0}

test slot-2 {a command waits while the only slot is held, and runs after it} -setup {
    set folder [makeDirectory slots]
    set out [file join $folder order.txt]
} -body {
    set holder [exec flock [file join $folder slot0] sh -c "sleep 1; echo holder >> $out" &]
    after 200
    slot_status 1 $folder sh -c "echo waiter >> $out"
    string trim [read [set channel [open $out]]][close $channel]
} -cleanup {
    removeDirectory slots
} -result "holder\nwaiter"

test slot-3 {a second slot lets the command run beside the holder} -setup {
    set folder [makeDirectory slots]
    set out [file join $folder order.txt]
} -body {
    set holder [exec flock [file join $folder slot0] sh -c "sleep 1; echo holder >> $out" &]
    after 200
    slot_status 2 $folder sh -c "echo other >> $out"
    after 1500
    string trim [read [set channel [open $out]]][close $channel]
} -cleanup {
    removeDirectory slots
} -result "other\nholder"

test slot-4 {a waiter takes the slot that frees first, not one chosen ahead} -setup {
    set folder [makeDirectory slots]
    set out [file join $folder order.txt]
} -body {
    set long [exec flock [file join $folder slot0] sh -c "sleep 3; echo long >> $out" &]
    set short [exec flock [file join $folder slot1] sh -c "sleep 0.5; echo short >> $out" &]
    after 200
    slot_status 2 $folder sh -c "echo waiter >> $out"
    after 3500
    string trim [read [set channel [open $out]]][close $channel]
} -cleanup {
    removeDirectory slots
} -result "short\nwaiter\nlong"

test slot-5 {a garbled count fails} {
    slot_status x [temporaryDirectory] true
} 2

test slot-6 {no command fails} {
    slot_status 2 [temporaryDirectory]
} 2

test slot-7 {a waiting -first run takes the freed slot ahead of a plain run that waited longer} -setup {
    set folder [makeDirectory slots]
    set out [file join $folder order.txt]
} -body {
    set holder [exec flock [file join $folder slot0] sh -c "sleep 1.5; echo holder >> $out" &]
    after 200
    set plain [exec tclsh $script 1 $folder sh -c "echo plain >> $out" &]
    after 300
    slot_status -first 1 $folder sh -c "echo first >> $out"
    after 2500
    list [string trim [read [set channel [open $out]]][close $channel]] [glob -nocomplain -directory $folder first-*]
} -cleanup {
    removeDirectory slots
} -result [list "holder\nfirst\nplain" {}]

test slot-8 {a marker left by a run that is gone does not hold back a plain run} -setup {
    set folder [makeDirectory slots]
    set out [file join $folder order.txt]
} -body {
    close [open [file join $folder first-999999999] w]
    slot_status 1 $folder sh -c "echo plain >> $out"
    list [string trim [read [set channel [open $out]]][close $channel]] [glob -nocomplain -directory $folder first-*]
} -cleanup {
    removeDirectory slots
} -result {plain {}}

test slot-9 {a -first run passes on its command's exit status} {
    slot_status -first 2 [makeDirectory slots] sh -c {exit 3}
} 3

cleanupTests
