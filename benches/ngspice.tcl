# run folders and ngspice calls shared by the bench scripts

namespace eval ngspice {}

proc ngspice::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ngspice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a run folder holds header.spice, cells.spice and the deck; decks include the
# first two by these names, so the same deck serves signoff and hand runs
proc ngspice::prepare {folder header cells} {
    file mkdir $folder
    file copy -force $header [file join $folder header.spice]
    file copy -force $cells [file join $folder cells.spice]
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
}

# starts one deck in its folder and returns a handle for finish, so that
# two runs can share the wall clock, each on its own thread
proc ngspice::start {folder deck} {
    set name [file tail $deck]
    file copy -force $deck [file join $folder $name]
    set log [file join $folder [file rootname $name].log]
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b $name >& [file tail $log]" w]
    cd $here
    return [list $channel $name $log]
}

# waits for a run; a non-zero exit, an error line or a failed measure raises
# an error, so no figure comes from a broken run
proc ngspice::finish {handle {allowed_failures {}}} {
    lassign $handle channel name log
    set status [catch {close $channel} message]
    set text [read_file $log]
    if {$status} {
        error "ngspice failed on $name: $message\n[tail $text]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|fatal)\s*:} $line]
            || [regexp -nocase {^\s*(error|fatal)\M} $line]
            || [regexp {simulation\(s\) aborted} $line]
            || [regexp {doAnalyses: } $line]} {
            error "ngspice reported a failure in $name: $line\n[tail $text]"
        }
        if {[regexp {^\s*(\w+)\s+failed!?\s*$} $line -> measure]
            || [regexp {measure \S+ (\w+) failed} $line -> measure]
            || [regexp {^Error: measure\s+(\w+)} $line -> measure]} {
            if {$measure ni $allowed_failures} {
                error "measure $measure failed in $name\n[tail $text]"
            }
        }
    }
    return $text
}

proc ngspice::run {folder deck {allowed_failures {}}} {
    finish [start $folder $deck] $allowed_failures
}

proc ngspice::tail {text {lines 25}} {
    join [lrange [split [string trimright $text] \n] end-[expr {$lines - 1}] end] \n
}

# name = value lines of a log, as a dict
proc ngspice::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

# kit standard cells that a deck uses as a bench driver or load and the
# netlist lacks are copied into cells.spice from the kit's library
proc ngspice::add_kit_cells {folder decks {cells_name cells.spice}} {
    global env
    set cells_path [file join $folder $cells_name]
    set cells [read_file $cells_path]
    set wanted {}
    foreach deck $decks {
        foreach name [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} [read_file $deck]] {
            if {$name ni $wanted && ![regexp -nocase "\\n\\.subckt\\s+$name\\s" "\n$cells"]} {
                lappend wanted $name
            }
        }
    }
    if {[llength $wanted] == 0} {
        return
    }
    set library [read_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    append cells "\n* kit cells for the bench\n"
    foreach name $wanted {
        set start [string first "\n.subckt $name " $library]
        set stop [string first "\n.ends" $library [expr {$start + 1}]]
        if {$start < 0 || $stop < 0} {
            error "the kit has no cell $name"
        }
        append cells [string range $library [expr {$start + 1}] [expr {$stop + 5}]] \n
    }
    write_file $cells_path $cells
}
