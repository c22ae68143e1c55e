package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches ngspice.tcl]

set folder [makeDirectory netlist_work]

proc count {pattern text} {
    regexp -all -line -nocase $pattern $text
}

# blocks from their schematics

test schematics-1 {a block's kit cells follow the netlist once each} -body {
    set path [ngspice::with_schematics [file join $here cases pump_stub.spice] {latch} $folder \
        [file join $here cases kit_cells]]
    set text [ngspice::read_file $path]
    list [count {^\.subckt pump\s} $text] [count {^\.subckt latch\s} $text] \
        [count {^\.subckt sky130_fd_sc_hd__dfrtp_1\s} $text] [count {^\.subckt sky130_fd_sc_hd__o21a_1\s} $text]
} -result {1 1 1 1}

test schematics-1b {the pfd and refbuf follow the netlist once each} -body {
    set path [ngspice::with_schematics [file join $here cases pump_stub.spice] {pfd refbuf} $folder $root]
    set text [ngspice::read_file $path]
    list [count {^\.subckt pump\s} $text] [count {^\.subckt pfd\s} $text] [count {^\.subckt refbuf\s} $text]
} -result {1 1 1}

test schematics-2 {the netlist comes first} -body {
    set text [ngspice::read_file [ngspice::with_schematics [file join $here cases pump_stub.spice] {bias} $folder $root]]
    expr {[string first ".subckt pump " $text] < [string first ".subckt bias " $text]}
} -result 1

test schematics-3 {a block that the netlist already holds fails} -body {
    ngspice::with_schematics [file join $here cases pump_with_pfd.spice] {bias pfd} $folder $root
} -returnCodes error -result {the netlist already holds pfd}

test schematics-4 {a block with no schematic fails} -body {
    ngspice::with_schematics [file join $here cases pump_stub.spice] {bias nosuch} $folder $root
} -returnCodes error -result {no schematic of nosuch in circuits}

test schematics-5 {a garbled block name fails} -body {
    ngspice::with_schematics [file join $here cases pump_stub.spice] {"pfd;rm"} $folder $root
} -returnCodes error -match glob -result {not a block name*}

test schematics-6 {no blocks fail} -body {
    ngspice::with_schematics [file join $here cases pump_stub.spice] {} $folder $root
} -returnCodes error -result {no schematic blocks given}

test schematics-7 {a missing netlist fails} -body {
    ngspice::with_schematics [file join $here cases no_such_netlist.spice] {bias} $folder $root
} -returnCodes error -match glob -result {couldn't open*}

# fingers written back as one device

set fingers [ngspice::read_file [file join $here cases fingers.spice]]

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

test fingers-1 {three fingers in both orders become one device with averaged sides} -body {
    set text [ngspice::merge_fingers $fingers]
    list [device $text X0] [device $text X1] [device $text X2]
} -result {{X0 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.193333 pd=1.72 as=0.193333 ps=1.72 w=1 l=8 m=3 mult=3} {} {}}

test fingers-2 {the drain side keeps its own area where the sides differ} -body {
    set text "X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=8
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=8"
    ngspice::merge_fingers $text
} -result {X0 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=8 m=2 mult=2}

test fingers-3 {a device on other nets stays as written} -body {
    device [ngspice::merge_fingers $fingers] X3
} -result {X3 y vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8}

test fingers-10 {a dummy with every terminal on one net is left out} -body {
    ngspice::merge_fingers "X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=127.75 ps=1.0069k w=1 l=8\nX1 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8"
} -result {X1 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8}

test fingers-4 {fingers with a perimeter under their width stay apart} -body {
    set text [ngspice::merge_fingers $fingers]
    list [llength [device $text X4]] [llength [device $text X5]]
} -result {12 12}

test fingers-5 {equal devices of two subcircuits are not joined} -body {
    device [lindex [split [ngspice::merge_fingers $fingers] .] end] X0
} -result {}

test fingers-6 {the second subcircuit's device and parameter lines are unchanged} -body {
    set text [ngspice::merge_fingers $fingers]
    list [string first {X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
xm1} $text] [expr {[string first {xm2 y a vdd vdd} $text] > 0}]
} -match glob -result {[1-9]* 1}

test fingers-7 {lines other than devices pass through} -body {
    string first "C0 y vss 1.5f" [ngspice::merge_fingers $fingers]
} -match regexp -result {^[1-9][0-9]*$}

test fingers-9 {a garbled width fails} -body {
    ngspice::merge_fingers "X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1..0 l=8"
} -returnCodes error -result {not a number: 1..0}

test fingers-8 {a garbled area fails} -body {
    ngspice::merge_fingers "X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=x ps=2.58 w=1 l=8"
} -returnCodes error -match glob -result {not a number: x}

test number-1 {suffixes scale} {
    list [expr {abs([ngspice::number 1.0069k] - 1006.9) < 1e-9}] [expr {abs([ngspice::number 2.5f] / 2.5e-15 - 1) < 1e-12}] [ngspice::number 0.29]
} {1 1 0.29}

test number-2 {a garbled value fails} -body {
    ngspice::number 1.2q
} -returnCodes error -result {not a number: 1.2q}

# detector line loads and the pump's gates they use

proc gate_cells {cells} {
    global folder here
    set run [file join $folder gates]
    file mkdir $run
    ngspice::write_file [file join $run cells.spice] $cells
    set deck [file join $run deck.sp]
    ngspice::write_file $deck "line loads\nxload vdd vss line detector_true_load\nxtap vdd vss line tap pump_inv\n.end\n"
    ngspice::add_kit_cells $run [list $deck]
    ngspice::read_file [file join $run cells.spice]
}

test gates-1 {an extracted pump's netlist gets the load and the gates from the pump's schematic, once each} -body {
    set text [gate_cells [ngspice::read_file [file join $here cases pump_stub.spice]]]
    list [count {^\.subckt detector_true_load\s} $text] [count {^\.subckt detector_complement_load\s} $text] \
        [count {^\.subckt pump_nand2\s} $text] [count {^\.subckt pump_inv\s} $text] \
        [count {^\.subckt pump_nand\s} $text] [count {^\.ends} $text]
} -result {1 0 1 1 0 4}

test gates-2 {a netlist that holds the gates gets the load alone} -body {
    set text [gate_cells [ngspice::read_file [file join $root circuits pump.spice]]]
    list [count {^\.subckt detector_true_load\s} $text] [count {^\.subckt pump_nand2\s} $text] \
        [count {^\.subckt pump_inv\s} $text]
} -result {1 1 1}

test gates-3 {the copied gate keeps its devices} -body {
    set text [gate_cells "* empty\n"]
    count {^xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=\{wn\}} $text
} -result 1

cleanupTests
