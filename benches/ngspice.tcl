# run folders and ngspice calls shared by the bench scripts

namespace eval ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the pump's gates that the detector line loads are built from
    variable pump_gates {pump_nand2 pump_inv}
    # Every bench of every configuration and fault run takes one of these
    # slots, one a core, for each ngspice run, so that together they do not
    # oversubscribe the cores: 16 pump runs at once on 8 cores took 44% more
    # CPU time each than 8 did. A bench whose runs follow one another and
    # set the length of the whole sign-off may run outside them. The count
    # is the machine's, since nproc follows the OMP_NUM_THREADS=1 that
    # signoff sets for each bench.
    variable slotted 1
    # a bench whose runs set its own length against a tight share of its
    # minutes takes free slots ahead of the others
    variable first 0
    variable slots [exec getconf _NPROCESSORS_ONLN]
    variable slot_folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] goshift-slots]
}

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
    variable root
    variable slotted
    variable slots
    variable slot_folder
    variable first
    set name [file tail $deck]
    file copy -force $deck [file join $folder $name]
    set log [file join $folder [file rootname $name].log]
    set command [list ngspice -b $name]
    if {$slotted} {
        set command [list tclsh [file join $root benches slot.tcl] {*}[expr {$first ? "-first" : ""}] \
            $slots $slot_folder {*}$command]
    }
    set here [pwd]
    cd $folder
    set channel [open "|$command >& [file tail $log]" w]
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

# Kit standard cells that a deck uses as a bench driver or load and the
# netlist lacks are copied into cells.spice from the kit's library. So are the
# detector line loads of benches/line_loads.spice and the pump's gates they
# use, from circuits/pump.spice, since an extracted pump has none.
proc ngspice::add_kit_cells {folder decks {cells_name cells.spice}} {
    global env
    variable root
    variable pump_gates
    set cells_path [file join $folder $cells_name]
    set cells [read_file $cells_path]
    set texts {}
    foreach deck $decks {
        lappend texts [read_file $deck]
    }

    set added {}
    set loads_text [read_file [file join $root benches line_loads.spice]]
    set names {}
    foreach {- name} [regexp -all -inline -line {^\.subckt\s+(\S+)} $loads_text] {
        lappend names $name
    }
    set loads [used_cells $texts $names $cells]
    if {[llength $loads] > 0} {
        set text [subckt_text $loads_text $loads benches/line_loads.spice]
        lappend texts $text
        append added "\n* detector line loads for the bench\n" $text
    }
    set gates [used_cells $texts $pump_gates $cells]
    if {[llength $gates] > 0} {
        append added "\n* pump gates for the bench\n"
        append added [subckt_text [read_file [file join $root circuits pump.spice]] $gates circuits/pump.spice]
    }
    set wanted {}
    foreach text $texts {
        foreach name [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} $text] {
            if {$name ni $wanted && ![has_subckt $cells $name]} {
                lappend wanted $name
            }
        }
    }
    if {[llength $wanted] > 0} {
        set library [read_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
        append added "\n* kit cells for the bench\n" [subckt_text $library $wanted "the kit"]
    }
    if {$added ne ""} {
        write_file $cells_path $cells$added
    }
}

# the names among candidates that an instance line of the texts calls and
# the cells do not define
proc ngspice::used_cells {texts candidates cells} {
    set used {}
    foreach name $candidates {
        if {$name in $used || [has_subckt $cells $name]} {
            continue
        }
        foreach text $texts {
            if {[regexp -line -nocase "^\\s*x\\S*\\s.*\\m$name\\M" $text]} {
                lappend used $name
                break
            }
        }
    }
    return $used
}

proc ngspice::has_subckt {text name} {
    regexp -nocase "\\n\\.subckt\\s+$name\\s" "\n$text"
}

# the definitions of the named subcircuits in a library's text
proc ngspice::subckt_text {library names source} {
    set text {}
    foreach name $names {
        set start [string first "\n.subckt $name " "\n$library"]
        set stop [string first "\n.ends" "\n$library" [expr {$start + 1}]]
        if {$start < 0 || $stop < 0} {
            error "$source has no cell $name"
        }
        append text [string range $library $start [expr {$stop + 4}]] \n
    }
    return $text
}

# A configuration that lists one block alone gives only that block in its
# netlist. The blocks around it in a bench come from their schematics in
# circuits/, written with the netlist and the kit cells they use into one file.
proc ngspice::with_schematics {netlist blocks folder root} {
    if {[llength $blocks] == 0} {
        error "no schematic blocks given"
    }
    set text [read_file $netlist]
    set paths {}
    foreach block $blocks {
        if {![regexp {^[a-z][a-z0-9_]*$} $block]} {
            error "not a block name: $block"
        }
        if {[regexp -nocase "(^|\\n)\\s*\\.subckt\\s+$block\\s" $text]} {
            error "the netlist already holds $block"
        }
        set path [file join $root circuits $block.spice]
        if {![file exists $path]} {
            error "no schematic of $block in circuits"
        }
        append text "\n* $block from its schematic\n" [read_file $path] \n
        lappend paths $path
    }
    file mkdir $folder
    set merged [file join $folder cells_schematics.spice]
    write_file $merged $text
    add_kit_cells $folder $paths [file tail $merged]
    return $merged
}

proc ngspice::number {text} {
    if {[string is double -strict $text]} {
        return $text
    }
    set scales {T 1e12 G 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^([-+0-9.eE]+)([TGkmunpf])$} $text -> value suffix] && [string is double -strict $value]} {
        return [expr {$value * [dict get $scales $suffix]}]
    }
    error "not a number: $text"
}

# Magic writes every finger of a device as its own transistor. Fingers that
# share all four nets, model, width and length are written back as one device
# with m and mult, which ngspice evaluates once, and mult keeps the kit's
# mismatch per device area. Areas and perimeters are averaged with each
# finger's drain and source in one order. A finger whose perimeter is under
# its width stays apart, because the junction model is not linear there.
# Dummies with all four terminals on one net carry no current and are left out.
proc ngspice::merge_fingers {text} {
    set lines [split $text \n]
    set groups [dict create]
    set kept {}
    set scope ""
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        set next [lindex $lines [expr {$index + 1}]]
        set fields [regexp -all -inline {\S+} $line]
        set key ""
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> subckt]} {
            set scope $subckt
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set scope ""
        }
        if {[regexp {^[Xx]} $line] && ![string match +* $next] && [llength $fields] == 12
                && [regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
            set values [dict create]
            foreach field [lrange $fields 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $field -> name value]} {
                    set values {}
                    break
                }
                dict set values [string tolower $name] $value
            }
            # sizes given as expressions belong to a schematic
            if {[lsort [dict keys $values]] eq {ad as l pd ps w}
                    && ![string match *\{* [join [dict values $values]]]} {
                lassign [lrange $fields 1 5] drain gate source bulk model
                lassign [lmap name {w pd ps} {number [dict get $values $name]}] width drain_perimeter source_perimeter
                if {[llength [lsort -unique [list $drain $gate $source $bulk]]] == 1} {
                    continue
                }
                if {$drain_perimeter >= $width && $source_perimeter >= $width} {
                    set swap [expr {[string compare $drain $source] > 0}]
                    if {$swap} {
                        lassign [list $source $drain] drain source
                    }
                    set key [list $drain $gate $source $bulk $model [dict get $values w] [dict get $values l] $scope]
                    set sides [list ad as pd ps]
                    if {$swap} {
                        set sides [list as ad ps pd]
                    }
                    set finger {}
                    foreach side $sides {
                        lappend finger [number [dict get $values $side]]
                    }
                    if {![dict exists $groups $key]} {
                        lappend kept [list group $key $line]
                    }
                    dict lappend groups $key $finger
                }
            }
        }
        if {$key eq ""} {
            lappend kept [list line $line]
        }
    }

    set result {}
    foreach entry $kept {
        lassign $entry kind value first
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        set fingers [dict get $groups $value]
        if {[llength $fingers] == 1} {
            lappend result $first
            continue
        }
        set name [lindex [regexp -inline {\S+} $first] 0]
        lassign $value drain gate source bulk model width length
        set sums {0 0 0 0}
        foreach finger $fingers {
            set sums [lmap sum $sums part $finger {expr {$sum + $part}}]
        }
        set size [llength $fingers]
        lassign [lmap sum $sums {format %.6g [expr {$sum / $size}]}] ad as pd ps
        lappend result "$name $drain $gate $source $bulk $model ad=$ad pd=$pd as=$as ps=$ps w=$width l=$length m=$size mult=$size"
    }
    join $result \n
}

proc ngspice::merged_netlist {netlist folder} {
    file mkdir $folder
    set merged [file join $folder cells_merged.spice]
    write_file $merged [merge_fingers [read_file $netlist]]
    return $merged
}
