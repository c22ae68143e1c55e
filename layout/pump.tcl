# Every device is a kit generator cell with its own guard ring. Devices sit in
# rows; the gates of a row are wired in the channel below it, its diffusion
# strips and ring ties in the channel above. Pins rise on metal2, channels run
# on metal3, and a net in more than one channel is joined by a metal4 spine.
# Writes build/layout/pump.gds, pump.mag and a .mag for every device cell.

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag pump.gds] {
    file delete $old
}

# the generators work in the units that Magic starts with
set startunits [lindex [units] 0]

array set kinds {
    nfet {sky130_fd_pr__nfet_01v8 vss 0.275 p}
    nlvt {sky130_fd_pr__nfet_01v8_lvt vss 0.275 p}
    pfet {sky130_fd_pr__pfet_01v8 vdd 0.32 n}
    plvt {sky130_fd_pr__pfet_01v8_lvt vdd 0.32 n}
}

set ports {vdd vss ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2
    f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 pump_en vctrl
    up1_state dn1_state up2_state dn2_state}

# wiring rules in um
set track_pitch 0.7
set track_width 0.34
set spine_pitch 0.9
set spine_width 0.4
set channel_margin 0.25

proc snap5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc tag {value} {
    return [string map {. p} [format %g $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    paint $layer
}

proc square {layer x y size} {
    set x [snap5 $x]
    set y [snap5 $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cells

proc devcell {name device params} {
    global bbox
    if {[info exists bbox($name)]} {
        return
    }
    load $name -silent
    units $::startunits
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    units microns
    select top cell
    set bbox($name) [box values]
}

# rows

set row -1
set rows {}

proc newrow {} {
    global row rows devices cursor lastwell
    incr row
    lappend rows $row
    set devices($row) {}
    set cursor($row) 0.0
    set lastwell($row) ""
    return $row
}

# places a cell at the right end of a row; n-wells abut, other neighbours
# keep a gap so that a well never comes near a foreign tap
proc place {target name well pins} {
    global bbox devices cursor lastwell
    lassign $bbox($name) llx lly urx ury
    set gap 0.0
    if {$lastwell($target) ne "" && ($lastwell($target) ne $well || $well eq "c")} {
        set gap 1.4
    }
    set x [snap5 [expr {$cursor($target) + $gap - $llx}]]
    set cursor($target) [expr {$x + $urx}]
    set lastwell($target) $well
    lappend devices($target) [list $name $x $pins]
}

# strips: nets of the nf + 1 diffusion strips from left to right
# gates: one net for every finger, or one for all
proc fet {target kind w l strips gates} {
    global kinds bbox
    lassign $kinds($kind) device body polycont well
    set nf [expr {[llength $strips] - 1}]
    if {[llength $gates] == 1} {
        set gates [lrepeat $nf $gates]
    }
    if {$nf > 1 && $l < 0.26} {
        error "short fingers get contacts on alternate ends: draw $kind w=$w as single devices"
    }
    set name ${kind}_w[tag $w]_l[tag $l]_nf$nf
    devcell $name $device [list w $w l $l nf $nf]
    set pitch [expr {$l + 0.29}]
    set x0 [expr {-$nf * $pitch / 2.0}]
    set pins {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend pins [list [lindex $strips $i] [expr {$x0 + $i * $pitch}] 0.0 up]
    }
    set ygate [expr {-($w / 2.0 + $polycont)}]
    for {set i 0} {$i < $nf} {incr i} {
        lappend pins [list [lindex $gates $i] [expr {$x0 + ($i + 0.5) * $pitch}] $ygate gate]
    }
    lassign $bbox($name) llx lly urx ury
    lappend pins [list $body [expr {$llx + 0.265}] [expr {$ury - 0.265}] tie]
    place $target $name $well $pins
}

proc resistor {target l top bottom} {
    global bbox
    set name res_l[tag $l]
    devcell $name sky130_fd_pr__res_high_po_0p35 [list l $l]
    set yend [expr {$l / 2.0 + 1.0}]
    lassign $bbox($name) llx lly urx ury
    set pins [list [list $top 0.0 $yend up] [list $bottom 0.0 [expr {-$yend}] down] \
        [list vss [expr {$llx + 0.265}] [expr {$ury - 0.265}] tie]]
    place $target $name p $pins
}

proc mim {target w l top bottom} {
    global bbox
    set name mim_w[tag $w]_l[tag $l]
    devcell $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    lassign $bbox($name) llx lly urx ury
    set pins [list [list $top [expr {$llx + 2.0}] $lly captop] \
        [list $bottom [expr {$urx - 0.6}] $lly capbottom]]
    place $target $name c $pins
}

# small gates, into the n row and p row named by ::nrow and ::prow; a gate
# can be asked for one half only

proc driver {a y wn wp {halves {n p}}} {
    if {"n" in $halves} {
        fet $::nrow nfet $wn 0.15 [list $y vss] $a
    }
    if {"p" in $halves} {
        fet $::prow pfet $wp 0.15 [list $y vdd] $a
    }
}

proc inv {a y {halves {n p}}} {
    driver $a $y 0.42 0.84 $halves
}

# a nand with a named inner node, for two gates that share an output
proc nand2m {a b y m wn wp {halves {n p}}} {
    if {"n" in $halves} {
        fet $::nrow nfet $wn 0.15 [list $y $m] $a
        fet $::nrow nfet $wn 0.15 [list $m vss] $b
    }
    if {"p" in $halves} {
        fet $::prow pfet $wp 0.15 [list $y vdd] $a
        fet $::prow pfet $wp 0.15 [list vdd $y] $b
    }
}

proc nand2 {a b y wn wp {halves {n p}}} {
    nand2m $a $b $y $y.m $wn $wp $halves
}

# gates in one row, halves ordered p n n p p n n p ... so that every well
# holds two gates, and a gate's output and inputs each meet in one channel
proc mixed {target gates} {
    set ::nrow $target
    set ::prow $target
    set index 0
    foreach gate $gates {
        set halves [expr {$index % 2 ? {n p} : {p n}}]
        foreach half $halves {
            {*}$gate $half
        }
        incr index
    }
}

# one steering unit in five rows, each stage feeding the one above it through
# the channels between them: select gates, line gates for up, line gates for
# dn, switch drivers and the current devices
proc unit {u sel rows} {
    lassign $rows select upgates dngates drivers analog
    mixed $select [list \
        [list inv $sel $u.selb] \
        [list nand2 pump_en $u.selb $u.s1b 0.84 0.84] \
        [list nand2 pump_en $sel $u.s2b 0.84 0.84] \
        [list inv $u.s1b $u.s1] \
        [list inv $u.s2b $u.s2]]
    mixed $upgates [list \
        [list nand2 up1 $u.s1 $u.up1g 2 2.5] \
        [list nand2 up2 $u.s2 $u.up2g 2 2.5]]
    mixed $dngates [list \
        [list nand2 dn1 $u.s1 $u.dn1g 2 2.5] \
        [list nand2 dn2 $u.s2 $u.dn2g 2 2.5]]
    mixed $drivers [list \
        [list nand2m $u.up1g $u.up2g $u.upx $u.upx.m1 2 2.5] \
        [list nand2m $u.up2g $u.up1g $u.upx $u.upx.m2 2 2.5] \
        [list driver $u.upx $u.upon 2 4] \
        [list driver $u.upon $u.upoff 2 4] \
        [list nand2m $u.dn1g $u.dn2g $u.dnon $u.dnon.m1 2 2.5] \
        [list nand2m $u.dn2g $u.dn1g $u.dnon $u.dnon.m2 2 2.5] \
        [list driver $u.dnon $u.dnoff 2 4]]

    fet $analog pfet 8 2 [list $u.su vdd $u.su vdd $u.su vdd] pb
    fet $analog pfet 4 0.15 [list vctrl $u.su] $u.upon
    fet $analog pfet 4 0.15 [list dump $u.su] $u.upoff
    fet $analog nfet 4 2 [list $u.nc vss $u.nc vss $u.nc vss] nb
    fet $analog nfet 10 0.5 [list $u.sd $u.nc] ibias
    fet $analog nfet 2 0.15 [list vctrl $u.sd] $u.dnon
    fet $analog nfet 2 0.15 [list dump $u.sd] $u.dnoff
}

# one idac unit: inverter and switches into the small rows, source into the
# long-device row
proc idac {k rows} {
    lassign $rows n p long
    set ::nrow $n
    set ::prow $p
    inv f$k idac$k.fb
    fet $p pfet 0.42 0.15 [list vctrl idac$k.si] idac$k.fb
    fet $p pfet 0.42 0.15 [list dump idac$k.si] f$k
    fet $long pfet 1 8 [list idac$k.si vdd] pi
}

# spreads whole-pair slots over the nets so that every net is spread across
# the array; slots named in dummies stay "dummy"
proc interleave {counts slots dummies} {
    set order {}
    set total 0
    foreach {net count} $counts {
        set given($net) 0
        incr total $count
    }
    set live [expr {$slots - [llength $dummies]}]
    if {$live != $total} {
        error "interleave: $total pairs for $live slots"
    }
    set index 0
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {$slot in $dummies} {
            lappend order dummy
            continue
        }
        incr index
        set best ""
        foreach {net count} $counts {
            set lag [expr {double($count) * $index / $total - $given($net)}]
            if {$best eq "" || $lag > $bestlag} {
                set best $net
                set bestlag $lag
            }
        }
        incr given($best)
        lappend order $best
    }
    return $order
}

# a finger row of pairs: source, drain, source, ... with each drain strip
# shared by two fingers, and dummy fingers on the source at the ends named
proc pairrow {target kind w l source gate pairs {ends {left right}}} {
    set strips [list $source]
    set gates {}
    if {"left" in $ends} {
        lappend strips $source
        lappend gates $source
    }
    foreach pair $pairs {
        if {$pair eq "dummy"} {
            lappend strips $source $source
            lappend gates $source $source
        } else {
            lappend strips $pair $source
            lappend gates $gate $gate
        }
    }
    if {"right" in $ends} {
        lappend strips $source
        lappend gates $source
    }
    fet $target $kind $w $l $strips $gates
}

# brings rows to a common left edge, clear of every well on the left
proc align {targets} {
    global cursor lastwell
    set x 0.0
    foreach target $targets {
        set x [expr {max($x, $cursor($target))}]
    }
    foreach target $targets {
        set cursor($target) [expr {$x + 1.4}]
        set lastwell($target) ""
    }
}

# floor plan, from the bottom row up

# trim bank and its reference: 97 pairs of l = 8 fingers and one odd base
# finger, with the three spare pairs as dummies at the corners and the centre
set trimrows {}
for {set i 0} {$i < 10} {incr i} {
    lappend trimrows [newrow]
}
set trim [interleave {nt 20 bbase 47 b0 2 b1 4 b2 8 b3 16} 100 {0 54 99}]
for {set i 0} {$i < 10} {incr i} {
    pairrow [lindex $trimrows $i] nfet 1 8 vss nt [lrange $trim [expr {$i * 10}] [expr {$i * 10 + 9}]]
}
fet [lindex $trimrows 9] nfet 1 8 {bbase vss} nt

# trim switches, the small idac devices, and the dump follower with its tail
# mirror and the pfet mirror feed
set smalln [newrow]
set smallp [newrow]
fet $smalln nfet 4 0.15 {pi bbase} pump_en
fet $smalln nfet 0.42 0.15 {pi b0} t0
fet $smalln nfet 0.42 0.15 {pi b1} t1
fet $smalln nfet 1 0.15 {pi b2} t2
fet $smalln nfet 2 0.15 {pi b3} t3
fet $smallp pfet 8 2 {nt vdd} pb
fet $smallp pfet 1 0.15 {pi vdd} pump_en
align [list $smalln $smallp]

# idac gate diode, 50 pairs in five rows, with the seven idac sources
# among them and dummies in the three spare places
set diodes {}
for {set i 0} {$i < 5} {incr i} {
    lappend diodes [newrow]
}
set order {dummy 0 3 6 1 4 dummy 2 5 dummy}
set place 0
foreach target $diodes {
    pairrow $target pfet 1 8 vdd pi [lrepeat 3 pi] left
    foreach pairs {4 3} ends {{} right} {
        set k [lindex $order $place]
        if {$k eq "dummy"} {
            fet $target pfet 1 8 {vdd vdd} vdd
        } else {
            idac $k [list $smalln $smallp $target]
        }
        incr place
        pairrow $target pfet 1 8 vdd pi [lrepeat $pairs pi] $ends
    }
}

align [list $smalln $smallp]
fet $smalln nfet 4 2 {ntail vss} ntail
fet $smalln nfet 4 2 [concat tail [lrepeat 12 vss tail]] ntail
fet $smalln nlvt 20 0.5 {mirror tail mirror tail mirror} vctrl
fet $smalln nlvt 20 0.5 {dump tail dump tail dump} dump
fet $smalln nfet 4 0.5 {pb pfeed} ibias
fet $smalln nfet 4 2 {pfeed vss pfeed} nb
resistor $smalln 22 ibias nb
fet $smallp pfet 8 2 {ntail vdd} pb
fet $smallp plvt 8 1 {mirror vdd mirror vdd} mirror
fet $smallp plvt 8 1 {dump vdd dump vdd} mirror

# steering units side by side, each in its own column; every unit's current
# devices see the same neighbours, so the row ends get dummies of the devices
# that flank a unit inside the row, and the mirror references sit beyond them
set unitrows {}
foreach role {select upgates dngates drivers analog} {
    set unitrow($role) [newrow]
    lappend unitrows $unitrow($role)
}
set analog $unitrow(analog)
fet $analog pfet 7.92 2 {pb vdd pb} pb
fet $analog nfet 2 0.15 {vss vss} vss
foreach u {0 1 2 3} sel {vss c0 c1 c2} {
    align $unitrows
    unit unit$u $sel $unitrows
}

# state taps for the logic where the lines end, with a dummy on each twin line
align [list $unitrow(upgates) $unitrow(dngates)]
mixed $unitrow(upgates) {{inv up1b up1_state} {inv up1 up1_dummy} {inv up2b up2_state} {inv up2 up2_dummy}}
mixed $unitrow(dngates) {{inv dn1b dn1_state} {inv dn1 dn1_dummy} {inv dn2b dn2_state} {inv dn2 dn2_dummy}}
align [list $analog]
fet $analog pfet 8 2 {vdd vdd} vdd
fet $analog nfet 4.5 2 {nref vss nref} nb
fet $analog nfet 4 0.5 {nb nref} ibias

# capacitors
set caps [newrow]
mim $caps 20 20 nb vss
mim $caps 20 20 pb vdd
mim $caps 20 20 ibias vss
foreach i {0 1 2 3} {
    mim $caps 22.5 22.5 dump vss
}

# wiring: channels and spines

proc channel_of {r kind} {
    if {$kind in {up tie}} {
        return [expr {2 * $r + 1}]
    }
    return [expr {2 * $r}]
}

set allpins {}
foreach r $rows {
    foreach device $devices($r) {
        lassign $device name x pins
        foreach pin $pins {
            lassign $pin net dx dy kind
            set c [channel_of $r $kind]
            lappend allpins [list $net [expr {$x + $dx}] $r $dy $kind $c]
            lappend netchannels($net) $c
            lappend netx($net) [expr {$x + $dx}]
        }
    }
}

foreach port $ports {
    if {![info exists netchannels($port)]} {
        error "port $port has no device"
    }
}

# spine x for every net in more than one channel
set spines {}
foreach net [lsort [array names netchannels]] {
    set cs [lsort -integer -unique $netchannels($net)]
    set netchannels($net) $cs
    if {[llength $cs] > 1} {
        lappend spines [list $net [lindex $cs 0] [lindex $cs end]]
    }
}
set spines [lsort -decreasing -command {apply {{a b} {
    expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $spines]
# The eight detector lines load the two detectors alike only if their wires
# are alike, so they get spines side by side left of the units and tracks of
# one common length in every channel. Three empty tracks follow every line:
# with one, each line coupled 9 fF to the other detector's lines, which skewed
# the two in the cold. The twin true lines sit in the middle of their group,
# each between its twin and its own complement. In the order up1 up2 up1b
# up2b, up2 alone lay beside a complement that falls as it rises, and dn2
# alone ran clear of the channel below, 3.5 fF lighter than dn1.
set lines {up1b up1 up2 up2b dn1b dn1 dn2 dn2b}
set line_gap 3
set linex 1e9
foreach net $lines {
    set linex [expr {min($linex, [tcl::mathfunc::min {*}$netx($net)])}]
}
set placed {}
foreach net $lines {
    set linex [expr {$linex - $spine_pitch}]
    set cs $netchannels($net)
    set spinex($net) [snap5 $linex]
    lappend placed [list $net [lindex $cs 0] [lindex $cs end] $spinex($net)]
}

# The current source gates and the cascode gate keep three pitches from every
# other spine and an empty track on each side. Next to switching wires each
# took 1 to 2 fF from a unit's line gates and drivers, which moved the
# current of every unit at each edge and skewed the units on pfd2 against
# those on pfd1 by 8 ps.
set quiet {pb nb ibias}
set quiet_pitches 3
foreach spine $spines {
    lassign $spine net low high
    if {$net in $lines} {
        continue
    }
    set xs [lsort -real $netx($net)]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set candidates {}
    for {set step 0} {$step < 400} {incr step} {
        lappend candidates [expr {$middle + $step * $spine_pitch}] [expr {$middle - ($step + 1) * $spine_pitch}]
    }
    foreach candidate $candidates {
        set free 1
        foreach other $placed {
            lassign $other onet olow ohigh ox
            set clearance $spine_pitch
            if {$net in $quiet || $onet in $quiet} {
                set clearance [expr {$quiet_pitches * $spine_pitch}]
            }
            if {$olow <= $high && $low <= $ohigh && abs($ox - $candidate) < $clearance} {
                set free 0
                break
            }
        }
        if {$free} {
            break
        }
    }
    set spinex($net) [snap5 $candidate]
    lappend placed [list $net $low $high $spinex($net)]
}

# tracks: left-edge packing in every channel
foreach pin $allpins {
    lassign $pin net x r dy kind c
    lappend span($c,$net) $x
}
foreach key [array names span] {
    lassign [split $key ,] c net
    if {[info exists spinex($net)]} {
        lappend span($key) $spinex($net)
    }
    if {$net in $lines} {
        lappend linespan($c) {*}$span($key)
    }
}
# A unit reaches its switch drivers from either detector through twin nets,
# so twins get tracks of one span in every channel that holds both.
foreach u {unit0 unit1 unit2 unit3} {
    foreach {first second} {up1g up2g dn1g dn2g} {
        foreach key [array names span *,$u.$first] {
            set twin [string map [list $u.$first $u.$second] $key]
            if {[info exists span($twin)]} {
                set both [concat $span($key) $span($twin)]
                set span($key) $both
                set span($twin) $both
            }
        }
    }
}

set keys {}
foreach net $lines {
    lappend keys {*}[lsort [array names span *,$net]]
}
foreach key [lsort [array names span]] {
    if {$key ni $keys} {
        lappend keys $key
    }
}
foreach key $keys {
    lassign [split $key ,] c net
    set xs [lsort -real $span($key)]
    if {$net in $lines} {
        set xs [lsort -real $linespan($c)]
    }
    set interval [list $net [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}]]
    if {$net in $quiet} {
        lappend intervals($c) [lreplace $interval 0 0 ""]
    }
    lappend intervals($c) $interval
    if {$net in $quiet} {
        lappend intervals($c) [lreplace $interval 0 0 ""]
    }
    if {$net in $lines} {
        lappend intervals($c) {*}[lrepeat $line_gap [lreplace $interval 0 0 ""]]
    }
}
set nchannels [expr {2 * [llength $rows]}]
for {set c 0} {$c < $nchannels} {incr c} {
    set ends {}
    set tracks($c) 0
    if {![info exists intervals($c)]} {
        continue
    }
    foreach interval [lsort -real -index 1 $intervals($c)] {
        lassign $interval net left right
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.4 <= $left} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        set track($c,$net) $chosen
        lappend segments($c) [list $net $left $right $chosen]
    }
    set tracks($c) [llength $ends]
}

# heights: channel below, row, channel above, for every row
set y 0.0
foreach r $rows {
    set margin $channel_margin
    if {$r == $caps} {
        set margin 3.8
    }
    set base($r,0) [expr {$y + $channel_margin}]
    set y [expr {$y + $tracks([expr {2 * $r}]) * $track_pitch + $channel_margin + $margin}]
    set height 0.0
    foreach device $devices($r) {
        lassign $bbox([lindex $device 0]) llx lly urx ury
        set height [expr {max($height, $ury - $lly)}]
    }
    set rowy($r) $y
    set y [expr {$y + $height + $channel_margin}]
    set base($r,1) $y
    set y [expr {$y + $tracks([expr {2 * $r + 1}]) * $track_pitch + $channel_margin}]
}

proc tracky {c net} {
    global base track track_pitch
    set r [expr {$c / 2}]
    set side [expr {$c % 2}]
    return [expr {$base($r,$side) + $track_pitch / 2.0 + $track($c,$net) * $track_pitch}]
}

# drawing
load pump -silent
units microns
box values 0 0 0 0

foreach r $rows {
    foreach device $devices($r) {
        lassign $device name x pins
        lassign $bbox($name) llx lly urx ury
        set oy [expr {$rowy($r) - $lly}]
        box values [snap5 $x] [snap5 $oy] [snap5 $x] [snap5 $oy]
        getcell $name child 0 0 parent [snap5 $x] [snap5 $oy]
    }
}

foreach r $rows {
    foreach device $devices($r) {
        lassign $device name x pins
        lassign $bbox($name) llx lly urx ury
        set oy [expr {$rowy($r) - $lly}]
        foreach pin $pins {
            lassign $pin net dx dy kind
            set px [expr {$x + $dx}]
            set py [expr {$oy + $dy}]
            set c [channel_of $r $kind]
            set ty [tracky $c $net]

            # Metal1 patches give every via1 0.085 um of enclosure on two
            # adjacent sides (via.5a). A gate's unused upper contact is grown
            # to the metal1 minimum area. A top plate leaves on metal4 and
            # drops to metal3 more than 2 um below the plate, clear of the
            # bottom plate's spacing rules.
            switch $kind {
                up {
                    rect metal1 [expr {$px - 0.13}] [expr {$py - 0.18}] [expr {$px + 0.16}] [expr {$py + 0.18}]
                    square via1 $px $py 0.26
                    rect metal2 [expr {$px - 0.14}] [expr {$py - 0.16}] [expr {$px + 0.14}] [expr {$ty + 0.2}]
                }
                tie {
                    square mcon $px $py 0.17
                    rect metal1 [expr {$px - 0.16}] [expr {$py - 0.18}] [expr {$px + 0.16}] [expr {$py + 0.18}]
                    square via1 $px $py 0.26
                    rect metal2 [expr {$px - 0.14}] [expr {$py - 0.16}] [expr {$px + 0.14}] [expr {$ty + 0.2}]
                }
                down {
                    rect metal1 [expr {$px - 0.16}] [expr {$py - 0.18}] [expr {$px + 0.16}] [expr {$py + 0.18}]
                    square via1 $px $py 0.26
                    rect metal2 [expr {$px - 0.14}] [expr {$ty - 0.2}] [expr {$px + 0.14}] [expr {$py + 0.16}]
                }
                gate {
                    set vy [expr {$py - 0.03}]
                    rect metal1 [expr {$px - 0.16}] [expr {$vy - 0.16}] [expr {$px + 0.16}] [expr {$py + 0.115}]
                    set ytop [expr {$py - 2 * $dy}]
                    rect metal1 [expr {$px - 0.16}] [expr {$ytop - 0.115}] [expr {$px + 0.16}] [expr {$ytop + 0.19}]
                    square via1 $px $vy 0.26
                    rect metal2 [expr {$px - 0.14}] [expr {$ty - 0.2}] [expr {$px + 0.14}] [expr {$vy + 0.16}]
                }
                capbottom {
                    rect metal3 [expr {$px - 0.2}] [expr {$py - 1.0}] [expr {$px + 0.2}] [expr {$py + 0.5}]
                    square via2 $px [expr {$py - 0.7}] 0.28
                    rect metal2 [expr {$px - 0.14}] [expr {$ty - 0.2}] [expr {$px + 0.14}] [expr {$py - 0.5}]
                }
                captop {
                    rect metal4 [expr {$px - 0.3}] [expr {$py - 2.6}] [expr {$px + 0.3}] [expr {$py + 1.0}]
                    square via3 $px [expr {$py - 2.3}] 0.32
                    rect metal3 [expr {$px - 0.25}] [expr {$py - 2.55}] [expr {$px + 0.25}] [expr {$py - 2.05}]
                    square via2 $px [expr {$py - 2.3}] 0.28
                    rect metal2 [expr {$px - 0.14}] [expr {$ty - 0.2}] [expr {$px + 0.14}] [expr {$py - 2.1}]
                }
            }
            square via2 $px $ty 0.28
        }
    }
}

# channel tracks
for {set c 0} {$c < $nchannels} {incr c} {
    if {![info exists segments($c)]} {
        continue
    }
    foreach segment $segments($c) {
        lassign $segment net left right t
        if {$net eq ""} {
            continue
        }
        set ty [tracky $c $net]
        set half [expr {$track_width / 2.0}]
        rect metal3 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
        if {[info exists spinex($net)]} {
            square via3 $spinex($net) $ty 0.32
        }
    }
}

# spines
foreach spine $placed {
    lassign $spine net low high x
    set y1 [tracky $low $net]
    set y2 [tracky $high $net]
    set half [expr {$spine_width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {$y1 - 0.3}] [expr {$x + $half}] [expr {$y2 + 0.3}]
}

# ports, labelled on their first track
set index 0
foreach port $ports {
    set c [lindex $netchannels($port) 0]
    set ty [tracky $c $port]
    foreach segment $segments($c) {
        lassign $segment net left right t
        if {$net eq $port} {
            break
        }
    }
    box values [snap5 $left] [snap5 [expr {$ty - 0.17}]] [snap5 [expr {$left + 0.34}]] [snap5 [expr {$ty + 0.17}]]
    label $port c metal3
    port make $index
    incr index
}

# group outlines for the plot
set groupfile [open pump_groups.txt w]
foreach {group members pattern} [list trim_bank $trimrows * \
        idac_and_gate_diode $diodes * \
        follower_and_switches [list $smalln $smallp] * \
        steering_units $unitrows * capacitors [list $caps] *] {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach r $members {
        foreach device $devices($r) {
            lassign $device name x pins
            if {![string match $pattern $name]} {
                continue
            }
            lassign $bbox($name) llx lly urx ury
            set x1 [expr {min($x1, $x + $llx)}]
            set x2 [expr {max($x2, $x + $urx)}]
            set y1 [expr {min($y1, $rowy($r))}]
            set y2 [expr {max($y2, $rowy($r) + $ury - $lly)}]
        }
    }
    puts $groupfile [format "%s %.2f %.2f %.2f %.2f" $group $x1 $y1 $x2 $y2]
}
close $groupfile

select top cell
lassign [box values] llx lly urx ury
puts [format "pump: %.1f x %.1f um, %.0f um2" [expr {$urx - $llx}] [expr {$ury - $lly}] \
    [expr {($urx - $llx) * ($ury - $lly)}]]
save pump
foreach name [array names bbox] {
    load $name
    save $name
}
load pump
gds write pump.gds
quit -noprompt
