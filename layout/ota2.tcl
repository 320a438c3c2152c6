# ota2: folded-cascode OTA of the second integrator, drawn with the kit's generators

drc off
snap internal
units microns
cellname create ota2
load ota2

# Floorplan
# Rows of devices are stacked from the bottom up, and each row sends every terminal up on a
# metal2 stub to its own channel of metal3 buses just above it, so stubs of two rows never
# meet. Nets that leave a channel run on metal2 tracks at the left or right side. Gates that a
# row shares are joined by a metal1 bar on the bottom (or top) gate contacts, which leaves the
# row at an exit beside its group. The MIM capacitors sit right of the right-hand tracks.

set stub 0.28
set pitch 0.8
set rowbase 0.0
set pending {}
set rowtop 0.0
set rowright 0.0

source [file join [file dirname [info script]] drawing.tcl]

# The generators must run in internal units (0.005 um), or they lose track of the new instance.
proc generate {device name x y args} {
    units internal
    set x [expr {round($x * 200)}]
    set y [expr {round($y * 200)}]
    box values $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
    units microns
}

# Device geometry
# The kit's generator draws a single-finger device around its channel centre with the
# source and drain contacts at +-(l/2 + 0.145) and the gate contacts at +-(w/2 + g), g being
# 0.275 um for NMOS and 0.32 um for PMOS. Devices of a row are placed by their bottom gate
# contact, so that one bar can run along every bottom contact of the row.
proc device {name type w l x bar args} {
    global dev rowtop rowright
    set pmos [string match *pfet* $type]
    set g [expr {$pmos ? 0.32 : 0.275}]
    set edge [expr {$w / 2.0 + ($pmos ? 0.5 : 0.44)}]
    set y [expr {$bar + $w / 2.0 + $g}]
    generate sky130_fd_pr__$type $name 0 0 w $w l $l nf 1 guard 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {[dict get [concat {botc 1} $args] botc]} {
        set bottom [expr {$y - $edge}]
    } else {
        set bottom [expr {$y + $edge - $height}]
    }
    move to [expr {$x - $width / 2.0}] $bottom
    select clear
    set dev($name) [dict create x $x y $y w $w l $l g $g]
    set rowtop [expr {max($rowtop, $bottom + $height)}]
    set rowright [expr {max($rowright, $x + $width / 2.0)}]
}

proc terminal {name side} {
    global dev
    set d $dev($name)
    set offset [expr {[dict get $d l] / 2.0 + 0.145}]
    set x [dict get $d x]
    return [expr {$side eq "left" ? $x - $offset : $x + $offset}]
}

# a source or drain taken up to the net's bus
proc up {name side net} {
    global dev pending
    set x [terminal $name $side]
    set y [dict get $dev($name) y]
    via1 $x $y
    lappend pending [list $x $y $net]
}

# a dummy with gate, source and drain tied together
proc dummy {name net {contact top}} {
    global dev
    set d $dev($name)
    set x [dict get $d x]
    set y [dict get $d y]
    set edge [expr {[dict get $d l] / 2.0 + 0.26}]
    set half [expr {[dict get $d w] / 2.0}]
    set reach [expr {$half + [dict get $d g] + 0.115}]
    if {$contact eq "top"} {
        rect m1 [expr {$x - $edge}] [expr {$y - $half}] [expr {$x + $edge}] [expr {$y + $reach}]
    } else {
        rect m1 [expr {$x - $edge}] [expr {$y - $reach}] [expr {$x + $edge}] [expr {$y + $half}]
    }
    up $name left $net
}

# one metal1 bar along the gate contacts of a group, leaving at exit
proc bar {names side exit net} {
    global dev pending
    set first $dev([lindex $names 0])
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {[dict get $first y] + $sign * ([dict get $first w] / 2.0 + [dict get $first g])}]
    set far $exit
    foreach name $names {
        set d $dev($name)
        set reach [expr {max([dict get $d l] / 2.0 - 0.02, 0.145)}]
        if {$exit < [dict get $d x]} {
            set far [expr {max($far, [dict get $d x] + $reach)}]
        } else {
            set far [expr {min($far, [dict get $d x] - $reach)}]
        }
    }
    rect m1 [expr {min($exit, $far)}] [expr {$y - 0.115}] [expr {max($exit, $far)}] [expr {$y + 0.115}]
    via1 $exit $y
    lappend pending [list $exit $y $net]
}

# Channel above the current row: one bus a net, then the row's stubs up to their buses. Returns
# the base of the next row. The two nets of a differential pair get like neighbours on both
# sides, and foldp and foldn, where the second pole sits, are kept a bus apart.
proc channel {name nets} {
    global pending rowtop pitch stub bus busx rowright rows
    set y [expr {$rowtop + 0.8}]
    foreach net $nets {
        set bus($name,$net) $y
        set busx($name,$net) {}
        set y [expr {$y + $pitch}]
    }
    foreach item $pending {
        lassign $item x from net
        if {![info exists bus($name,$net)]} {
            error "channel $name has no bus for $net"
        }
        set to $bus($name,$net)
        rect m2 [expr {$x - $stub / 2}] $from [expr {$x + $stub / 2}] $to
        via2 $x $to
        lappend busx($name,$net) $x
    }
    lappend rows [list $name $rowtop $rowright $nets]
    set pending {}
    set rowtop 0.0
    return [expr {$y + 0.6}]
}

# Bottom sources, driven by the CMFB, interdigitated
set bar $rowbase
set order {P N N P P N N P P N}
set counts {P 0 N 0}
set names {}
device DBOT1 nfet_01v8 1 2 1.5 $bar topc 1 botc 0
foreach side $order {
    dict incr counts $side
    set name MBOT$side[dict get $counts $side]
    set x [expr {1.5 + 3.0 * ([llength $names] + 1)}]
    device $name nfet_01v8 1 2 $x $bar
    lappend names $name
    up $name left vss
    up $name right [expr {$side eq "P" ? "botp" : "botn"}]
}
device DBOT2 nfet_01v8 1 2 [expr {1.5 + 3.0 * 11}] $bar topc 1 botc 0
dummy DBOT1 vss
dummy DBOT2 vss
bar $names bottom -1.0 cmc
set nring(bottom) [expr {$bar - 1.2}]
set zone(N4) [list $bar $rowtop]
set rowbase [channel N4 {botp vss botn cmc}]

# Tail and bias diode, the diode and the vcasp source in the middle
set bar $rowbase
set names {}
set drains {tail tail tail vbn vcasp tail tail tail}
set tails 0
device DTAIL1 nfet_01v8 1 2 1.5 $bar topc 1 botc 0
foreach drain $drains {
    switch $drain {
        tail { set name MTAIL[incr tails] }
        vbn { set name MNB }
        vcasp { set name MNBC }
    }
    device $name nfet_01v8 1 2 [expr {1.5 + 3.0 * ([llength $names] + 1)}] $bar
    lappend names $name
    up $name left vss
    up $name right $drain
}
device DTAIL2 nfet_01v8 1 2 [expr {1.5 + 3.0 * 9}] $bar topc 1 botc 0
dummy DTAIL1 vss
dummy DTAIL2 vss
bar $names bottom -1.0 vbn
set zone(N3) [list $bar $rowtop]
set rowbase [channel N3 {vss tail vbn vcasp}]

# Input pair, each side split in two halves in ABBA order
# sump reaches its halves by the bottom gate contacts and sumn by the top ones, so each half
# carries only the contact that its own bar needs.
set bar $rowbase
device DINP1 nfet_01v8_lvt 3 0.5 0.8 $bar topc 0 botc 1
device MINP1 nfet_01v8_lvt 3 0.5 2.4 $bar topc 0 botc 1
device MINN1 nfet_01v8_lvt 3 0.5 4.0 $bar topc 1 botc 0
device MINN2 nfet_01v8_lvt 3 0.5 5.6 $bar topc 1 botc 0
device MINP2 nfet_01v8_lvt 3 0.5 7.2 $bar topc 0 botc 1
device DINP2 nfet_01v8_lvt 3 0.5 8.8 $bar topc 1 botc 0
foreach name {MINP1 MINP2} {
    up $name left tail
    up $name right foldp
}
foreach name {MINN1 MINN2} {
    up $name left tail
    up $name right foldn
}
dummy DINP1 vss bottom
dummy DINP2 vss top
bar {MINP1 MINP2} bottom 10.4 sump
bar {MINN1 MINN2} top -1.0 sumn
set zone(N2) [list $bar $rowtop]
set rowbase [channel N2 {sump sumn tail foldp vss foldn}]

# NMOS cascodes, their bias diode and the CMFB switches
set bar $rowbase
device MCNP nfet_01v8 2 0.5 0.8 $bar
device MCNN nfet_01v8 2 0.5 2.4 $bar
device MNC nfet_01v8 0.42 16 11.75 $bar
up MCNP left botp
up MCNP right outp
up MCNN left botn
up MCNN right outn
up MNC left vss
up MNC right vcasn
bar {MCNP MCNN MNC} bottom -1.0 vcasn
set x 22.2
foreach {name left right} {S1NP outp sap S1NN outn san S1BP cmc sbp S1BN cmc sbn} {
    device $name nfet_01v8_lvt 0.42 0.15 $x $bar topc 0
    up $name left $left
    up $name right $right
    set x [expr {$x + 1.1}]
}
bar {S1NP S1NN S1BP S1BN} bottom 21.2 p1
set x 27.7
foreach {name left right} {S2NP vcm sap S2NN vcm san S2BP vbn sbp S2BN vbn sbn} {
    device $name nfet_01v8_lvt 0.42 0.15 $x $bar topc 0
    up $name left $left
    up $name right $right
    set x [expr {$x + 1.1}]
}
bar {S2NP S2NN S2BP S2BN} bottom 26.7 p2
set zone(N1) [list $bar $rowtop]
set rowbase [channel N1 {botp vss botn vcasn outp outn vcm sap san sbp cmc sbn vbn p1 p2}]
set nring(top) [expr {$rowbase - 0.3}]
set pring(bottom) [expr {$rowbase + 1.2}]

# PMOS cascodes, their bias diode and the CMFB switches
set bar [expr {$rowbase + 2.6}]
device MCPP pfet_01v8 4 0.5 0.8 $bar
device MCPN pfet_01v8 4 0.5 2.4 $bar
device MPC pfet_01v8 0.42 4 6.1 $bar
up MCPP left foldp
up MCPP right outp
up MCPN left foldn
up MCPN right outn
up MPC left vdd
up MPC right vcasp
bar {MCPP MCPN MPC} bottom -1.0 vcasp
foreach {name x left right} {S1PP 10.8 outp sap S1PN 12.1 outn san} {
    device $name pfet_01v8_lvt 0.42 0.35 $x $bar topc 0
    up $name left $left
    up $name right $right
}
bar {S1PP S1PN} bottom 9.8 p1b
foreach {name x left right} {S2PP 14.3 vcm sap S2PN 15.6 vcm san} {
    device $name pfet_01v8_lvt 0.42 0.35 $x $bar topc 0
    up $name left $left
    up $name right $right
}
bar {S2PP S2PN} bottom 13.3 p2b
set zone(P3) [list $bar $rowtop]
set rowbase [channel P3 {foldp vdd foldn vcasp outp outn vcm sap san p1b p2b}]

# PMOS mirror, two rows in common centroid: bias diode B, top sources P and N, one odd device X
# The second row is the first one mirrored, so every group's centroid is the array's centre.
proc mirror {row odd oddnet} {
    global rowbase bar rowtop zone counts
    set bar $rowbase
    set names {}
    device DTOP${row}1 pfet_01v8 2 2 1.5 $bar topc 1 botc 0
    set slot 1
    foreach kind [expr {$row == 1 ? "B P N B P N B B N P B N P X" : "X P N B P N B B N P B N P B"}] {
        if {$kind ne "X"} {
            dict incr counts $kind
        }
        switch $kind {
            B { set name MPB[dict get $counts B]; set drain ibias2 }
            P { set name MTOPP[dict get $counts P]; set drain foldp }
            N { set name MTOPN[dict get $counts N]; set drain foldn }
            X { set name $odd; set drain $oddnet }
        }
        device $name pfet_01v8 2 2 [expr {1.5 + 3.0 * $slot}] $bar
        up $name left vdd
        up $name right $drain
        lappend names $name
        incr slot
    }
    device DTOP${row}2 pfet_01v8 2 2 [expr {1.5 + 3.0 * 15}] $bar topc 1 botc 0
    dummy DTOP${row}1 vdd
    dummy DTOP${row}2 vdd
    bar $names bottom -1.0 ibias2
    set zone(P$row) [list $bar $rowtop]
}
set counts {B 0 P 0 N 0}
mirror 2 MPBC vcasn
set rowbase [channel P2 {ibias2 foldp vdd foldn vcasn}]
mirror 1 MPBN vbn
set rowbase [channel P1 {ibias2 foldp vdd foldn vbn}]
set pring(top) [expr {$rowbase - 0.3}]

# Substrate and well ties
# A ring of taps around each region, with a rung across every channel inside it, keeps each
# device within the 15 um of a tap that latch-up rules ask for.
set nwidth 0.0
set pwidth 0.0
set nrungs {}
set prungs {}
foreach row $rows {
    lassign $row name top right
    if {[string match N* $name]} {
        set nwidth [expr {max($nwidth, $right)}]
        lappend nrungs [expr {$top + 0.35}]
    } else {
        set pwidth [expr {max($pwidth, $right)}]
        lappend prungs [expr {$top + 0.35}]
    }
}
set nring(right) [expr {$nwidth + 1.5}]
set pring(right) [expr {$pwidth + 1.5}]
ring psc psd -2.5 $nring(bottom) $nring(right) $nring(top) $nrungs
ring nsc nsd -2.5 $pring(bottom) $pring(right) $pring(top) $prungs
rect nwell -3.0 [expr {$pring(bottom) - 0.5}] [expr {$pring(right) + 0.5}] [expr {$pring(top) + 0.5}]

# Side tracks
set leftnets {vdd ibias2 foldp foldn vbn vcasn vcasp botp botn tail vss}
set rightnets {vcm sap san sbp sbn outp cmc outn vss}
set x -4.0
foreach net $leftnets {
    set track(left,$net) $x
    set tracky(left,$net) {}
    set x [expr {$x - $pitch}]
}
set x [expr {max($nring(right), $pring(right)) + 1.5}]
foreach net $rightnets {
    set track(right,$net) $x
    set tracky(right,$net) {}
    set x [expr {$x + $pitch}]
}
set rightedge [expr {$x - $pitch + 0.5}]

# Buses, each from its stubs to its tracks
foreach row $rows {
    lassign $row name top right nets
    foreach net $nets {
        set xs $busx($name,$net)
        set y $bus($name,$net)
        foreach side {left right} {
            if {[info exists track($side,$net)]} {
                lappend xs $track($side,$net)
                via2 $track($side,$net) $y
                lappend tracky($side,$net) $y
            }
        }
        if {[llength $xs] == 0} {
            error "bus $net of channel $name reaches nothing"
        }
        set xs [lsort -real $xs]
        set left [expr {min([lindex $xs 0] - 0.2, [lindex $xs end] - 0.6)}]
        rect m3 $left [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}

# ring ties
foreach {net y} [list vss [expr {([lindex $zone(N4) 0] + [lindex $zone(N4) 1]) / 2}] \
                      vdd [expr {([lindex $zone(P2) 0] + [lindex $zone(P2) 1]) / 2}]] {
    rect m1 $track(left,$net) [expr {$y - 0.15}] -2.5 [expr {$y + 0.15}]
    via1 $track(left,$net) $y
    lappend tracky(left,$net) $y
}

# MIM capacitors, top plate first as in the schematic
# Each one sits level with a row of devices, where no bus runs, and reaches its two tracks
# there: the bottom plate on metal3 and the top plate on metal4.
set capx [expr {$rightedge + 1.5}]
set captop -1e9
foreach {name w l top bottom row} {CCM 15 15 cmc vss N4  CCP 5 5 outp cmc N1  CCN 5 5 outn cmc P3  CSP 20 5 sap sbp P2  CSN 20 5 san sbn P1} {
    set middle [expr {([lindex $zone($row) 0] + [lindex $zone($row) 1]) / 2}]
    set y [expr {$middle - 1.5}]
    if {$y < $captop + 1.5} {
        error "capacitor $name overlaps the one below"
    }
    generate sky130_fd_pr__cap_mim_m3_1 $name $capx $y w $w l $l
    set captop [expr {$y + $l + 0.4}]
    set upper [expr {$middle + 0.45}]
    set lower [expr {$middle - 0.45}]
    rect m3 $track(right,$bottom) [expr {$lower - 0.2}] [expr {$capx + 0.2}] [expr {$lower + 0.2}]
    via2 $track(right,$bottom) $lower
    lappend tracky(right,$bottom) $lower
    rect m4 $track(right,$top) [expr {$upper - 0.2}] [expr {$capx + 0.6}] [expr {$upper + 0.2}]
    via3 $track(right,$top) $upper
    via2 $track(right,$top) $upper
    rect m3 [expr {$track(right,$top) - 0.25}] [expr {$upper - 0.25}] [expr {$track(right,$top) + 0.25}] [expr {$upper + 0.25}]
    lappend tracky(right,$top) $upper
}

foreach key [array names tracky] {
    set ys [lsort -real $tracky($key)]
    set x $track($key)
    rect m2 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
}

# Ports and probed nets
proc pin {net layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}
foreach {side net} {left vdd left vss left ibias2 left vbn right outp right outn right vcm right cmc} {
    set ys [lsort -real $tracky($side,$net)]
    pin $net m2 $track($side,$net) [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]
}
foreach {channel net} {N2 sump N2 sumn N1 p1 N1 p2 P3 p1b P3 p2b} {
    pin $net m3 [lindex [lsort -real $busx($channel,$net)] 0] $bus($channel,$net)
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ota2: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write ota2
quit -noprompt
