# sc2: switched capacitors, DAC units and trim banks of the second integrator

drc off
snap internal
units microns
cellname create sc2
load sc2

# Floorplan
# Three blocks stand side by side: the P trim bank, the main block and the N trim bank. Each
# block has its capacitor array on top and four rows of devices below it. The logic rows share
# one channel of metal3 buses, the switch rows another: the lower row of a pair sends its
# terminals up on metal2 stubs, the upper row sends them down, and the two rows are offset by
# half a pitch so that their stubs never meet. Nets leave a block on metal2 tracks in the
# fields between the blocks, and a channel at the very bottom joins the fields.

set pitch 0.8
set pending {}
set channels {}
set rowtop 0.0
set rowright 0.0

source [file join [file dirname [info script]] drawing.tcl]

# The generators must run in internal units (0.005 um), or they lose track of the new instance.
proc generate {device name args} {
    units internal
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    units microns
}

# Trim nets take the names of the side being drawn
set netmap {}
proc net {name} {
    global netmap
    if {[dict exists $netmap $name]} {
        return [dict get $netmap $name]
    }
    return $name
}

# Devices
# The kit's generator draws a single-finger device around its channel centre, with the source
# and drain contacts at +-(l/2 + 0.145) and the gate contacts at +-(w/2 + g), g being 0.275 um
# for NMOS and 0.32 um for PMOS. A device is placed by the bottom of its diffusion and keeps
# only the gate contact that faces its channel.
proc device {name type w l x base side} {
    global dev rowtop rowright
    set pmos [string match *pfet* $type]
    set g [expr {$pmos ? 0.32 : 0.275}]
    set edge [expr {$w / 2.0 + ($pmos ? 0.5 : 0.44)}]
    set y [expr {$base + $w / 2.0}]
    set bottom [expr {$side eq "bottom"}]
    generate sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 botc $bottom topc [expr {1 - $bottom}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$bottom} {
        set low [expr {$y - $edge}]
    } else {
        set low [expr {$y + $edge - $height}]
    }
    move to [expr {$x - $width / 2.0}] $low
    select clear
    set dev($name) [dict create x $x y $y w $w l $l g $g]
    set rowtop [expr {max($rowtop, $low + $height)}]
    set rowright [expr {max($rowright, $x + $width / 2.0)}]
}

proc stub {name side net} {
    global dev pending
    set d $dev($name)
    set offset [expr {[dict get $d l] / 2.0 + 0.145}]
    set x [expr {[dict get $d x] + ($side eq "left" ? -$offset : $offset)}]
    set y [dict get $d y]
    via1 $x $y
    lappend pending [list $x $y $net]
}

# gate contact to a via just right of the drain, clear of the drain's stub
proc gate {name side net} {
    global dev pending
    set d $dev($name)
    dict with d {}
    set sign [expr {$side eq "top" ? 1 : -1}]
    set cy [expr {$y + $sign * ($w / 2.0 + $g)}]
    set exit [expr {$x + $l / 2.0 + 0.595}]
    set reach [expr {max($l / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {$x - $reach}] [expr {$cy - 0.115}] $exit [expr {$cy + 0.115}]
    via1 $exit $cy
    lappend pending [list $exit $cy $net]
}

# A row of devices, one spec a device: name type w l left gate right. "skip" leaves one pitch.
proc row {x step base side specs} {
    global rowtop rowright
    set rowtop -1e9
    foreach spec $specs {
        if {$spec ne "skip"} {
            lassign $spec name type w l left control right
            device $name $type $w $l $x $base $side
            stub $name left [net $left]
            stub $name right [net $right]
            gate $name $side [net $control]
        }
        set x [expr {$x + $step}]
    }
    return $rowtop
}

# A channel of buses from y up, one slot a list of nets that share it side by side. A net marked
# with = is a shield and runs the whole width of its block. A net marked with ~ reaches as far
# into the far field as into its own, so that it crosses the tracks of both sides alike. Stubs
# waiting below are landed at once; those of the row above are landed by land.
proc channel {name block y slots} {
    global bus busx channels pitch shield balance
    set mapped {}
    foreach slot $slots {
        set names {}
        foreach item $slot {
            set full [string match =* $item]
            set both [string match ~* $item]
            set item [net [string trimleft $item =~]]
            set shield($name,$item) $full
            set balance($name,$item) $both
            set bus($name,$item) $y
            set busx($name,$item) {}
            lappend names $item
        }
        lappend mapped $names
        set y [expr {$y + $pitch}]
    }
    lappend channels [list $name $block $mapped]
    land $name
    return [expr {$y - $pitch}]
}

proc land {name} {
    global pending bus busx
    foreach item $pending {
        lassign $item x from net
        if {![info exists bus($name,$net)]} {
            error "channel $name has no bus for $net"
        }
        set to $bus($name,$net)
        rect m2 [expr {$x - 0.14}] [expr {min($from, $to)}] [expr {$x + 0.14}] [expr {max($from, $to)}]
        via2 $x $to
        lappend busx($name,$net) $x
    }
    set pending {}
}

# Substrate and well ties, a ring around each region
# Capacitor arrays
# Every unit is the 5 x 5 um Cu. Its bottom plate is brought up to a metal4 strip on its right
# by the generator, so both plates leave on metal4 stubs straight down to the channel under the
# row, where via3 lands them on metal3 buses. Other metal3 must keep 1.2 um from a bottom plate
# and 1.34 um from the MIM layer, which sets the pitch of the units and the gap to the buses.
set unitx 8.1
proc unit {name cx cy} {
    global flip
    generate sky130_fd_pr__cap_mim_m3_1 $name w 5 l 5
    select cell $name
    if {$flip < 0} {
        sideways
    }
    move to [expr {$cx - 3.43}] [expr {$cy - 2.7}]
    select clear
}

# flip is -1 while the P trim bank is drawn, whose units are turned left to right
set flip 1
proc plates {cx cy channel top bottom} {
    global bus busx flip
    foreach {x net half from} [list [expr {$cx - 0.73 * $flip}] $top 0.2 [expr {$cy - 2.0}] \
                                    [expr {$cx + 3.17 * $flip}] $bottom 0.24 [expr {$cy - 2.4}]] {
        set to $bus($channel,$net)
        rect m4 [expr {$x - $half}] [expr {$to - 0.165}] [expr {$x + $half}] $from
        via3 $x $to
        lappend busx($channel,$net) $x
    }
}

# plates of a dummy shorted on metal4
proc short {x1 x2 cy} {
    rect m4 [expr {$x1 - 3.0}] [expr {$cy - 0.5}] [expr {$x2 + 3.41}] [expr {$cy + 0.5}]
}

# One array: rows from the bottom, each a list of unit codes, and the channel under each row.
# kinds maps a code to its name prefix, top plate and bottom plate. X is a dummy.
proc capacitors {block x0 y0 kinds rows slots dummies} {
    global unitx
    set counts {}
    set spare 0
    set columns [llength [lindex $rows 0]]
    set first [expr {$dummies ? -1 : 0}]
    set cxs {}
    for {set c $first} {$c < $columns - $first} {incr c} {
        lappend cxs [expr {$x0 + 3.43 + $unitx * ($c - $first)}]
    }
    set left [lindex $cxs 0]
    set right [lindex $cxs end]
    set centres {}
    if {$dummies} {
        set cy [expr {$y0 + 2.7}]
        lappend centres $cy
        set y [expr {$cy + 4.15}]
    } else {
        set y [expr {$y0 + 0.5}]
    }
    foreach units $rows slot $slots {
        set channel $block:array[llength $centres]
        set cy [expr {[channel $channel $block $y $slot] + 4.15}]
        lappend centres $cy
        set column 0
        foreach code $units {
            set cx [lindex $cxs [expr {$column - $first}]]
            incr column
            lassign [dict get $kinds $code] prefix upper lower
            if {$code eq "X"} {
                unit ${block}_DUMMY[incr spare] $cx $cy
                short [expr {$column == 1 ? $left : $cx}] [expr {$column == $columns ? $right : $cx}] $cy
                continue
            }
            dict incr counts $prefix
            unit ${block}_$prefix[dict get $counts $prefix] $cx $cy
            plates $cx $cy $channel [net $upper] [net $lower]
        }
        set y [expr {$cy + 4.15}]
    }
    if {$dummies} {
        # The dummy ring reaches vss through one stub of its bottom-left unit in the first row.
        set cy [lindex $centres 1]
        set x [expr {$left + 3.17}]
        set to $::bus($block:array1,vss)
        rect m4 [expr {$x - 0.24}] [expr {$to - 0.165}] [expr {$x + 0.24}] [expr {$cy - 2.4}]
        via3 $x $to
        lappend ::busx($block:array1,vss) $x

        set top [expr {[lindex $centres end] + 10.7}]
        lappend centres $top
        foreach cy [list [lindex $centres 0] $top] {
            foreach cx $cxs {
                unit ${block}_DUMMY[incr spare] $cx $cy
            }
            short $left $right $cy
        }
        foreach cy [lrange $centres 1 end-1] {
            foreach cx [list $left $right] {
                unit ${block}_DUMMY[incr spare] $cx $cy
                short $cx $cx $cy
            }
        }
        foreach cx [list $left $right] {
            rect m4 [expr {$cx - 1.2}] [lindex $centres 0] [expr {$cx - 0.2}] $top
        }
    }
    return [list [expr {$right + 3.43}] [expr {[lindex $centres end] + 2.7}]]
}

# A block of devices: logic pair, switch pair and the array on top. Returns its right edge.
proc block {name x0 logicn logicp logicslots switchp switchn switchslots arrayargs} {
    global rowtop rowright zone extent
    set rowright $x0
    set x [expr {$x0 + 3.0}]

    # logic NMOS up, logic PMOS down
    set ringa 0.0
    set top [row $x 2.7 [expr {$ringa + 1.0}] bottom $logicn]
    set ringatop [expr {$top + 0.35}]
    set top [channel $name:logic $name [expr {$ringatop + 0.8}] $logicslots]
    set ringp [expr {$top + 0.8}]
    set base [expr {$ringp + 0.9}]
    set top [row [expr {$x + 1.35}] 2.7 $base top $logicp]
    land $name:logic

    # switch PMOS up, switch NMOS down
    # The gate contacts of the two PMOS rows face each other 0.7 um apart.
    set base [expr {$base + 0.84 + 0.64 + 0.7}]
    set top [row [expr {$x + 1.45}] 2.9 $base bottom $switchp]
    set ringptop [expr {$top + 0.35}]
    set top [channel $name:switch $name [expr {$ringptop + 0.8}] $switchslots]
    set ringb [expr {$top + 0.8}]
    set top [row $x 2.9 [expr {$ringb + 0.9}] top $switchn]
    land $name:switch
    set ringbtop [expr {$top + 0.35}]

    set right [expr {$rowright + 1.5}]
    ring psc psd [expr {$x0 + 1.0}] $ringa $right $ringatop
    ring nsc nsd [expr {$x0 + 1.0}] $ringp $right $ringptop
    ring psc psd [expr {$x0 + 1.0}] $ringb $right $ringbtop
    rect nwell [expr {$x0 + 0.5}] [expr {$ringp - 0.5}] [expr {$right + 0.5}] [expr {$ringptop + 0.5}]
    set zone($name) [list [expr {$x0 + 1.0}] $right $ringa $ringatop $ringp $ringptop $ringb $ringbtop]

    # The N trim bank keeps its array to the right, away from its inner field, as the P bank
    # does to the left.
    set arrayx [expr {$x0 + 0.5}]
    if {$name eq "N"} {
        lassign $arrayargs kinds rows
        set width [expr {$::unitx * ([llength [lindex $rows 0]] - 1) + 6.86}]
        set arrayx [expr {max($arrayx, $right + 0.5 - $width)}]
    }
    lassign [capacitors $name $arrayx [expr {$ringbtop + 1.5}] {*}$arrayargs] arrayright
    set edge [expr {max($right + 0.5, $arrayright)}]
    set extent($name) [list [expr {$x0 + 0.5}] $edge]
    return $edge
}

# Fields of tracks, left to right
# Each block has a field of its own on either side, so buses that cross a field all come from
# the same side and never meet. In a trim bank bridge3, the plates, half and the pick lines
# leave on the outer side and the rest on the inner side. bridge1 and bridge2 go inner with
# their resets, so their buses stay short and pass no plate or half. A femtofarad from a plate
# moves its bit by about two steps on bridge1, a third of a step on bridge2 and seven steps on
# the top plate. bridge3 stays outer, away from the top plate, which it would otherwise reach
# past the bridge.
set fields {
    outerp {pick0b pick1b pick2b pick3b plate0 plate1 plate2 plate3 half vss bridge3 vcm}
    innerp {vss bridge1 vcm bridge2 vdd topp trim0 trim1 trim2 trim3 trim4 trim4b p1 p1b vrefp
            vrefn drive rest restb}
    mainp {vss vdd trim4 trim4b p1 p1b drive rest restb rst rstb p1d p1db p2 p2b p2d p2db up12 dp12
           up3 dp3 inp samp dac12p dac3p vrefn outp vrefp topp vcm sump}
    mainn {sumn vcm topn vrefp outn vrefn dac3n dac12n samn inn un3 dn3 un12 dn12 restb rest drive
           p1b p1 trim4b trim4 vdd vss}
    innern {restb rest drive vrefn vrefp p1b p1 trim4b trim4 trim3 trim2 trim1 trim0 topn vdd
            bridge2 vcm bridge1 vss}
    outern {vcm bridge3 vss half plate3 plate2 plate1 plate0 pick3b pick2b pick1b pick0b}
}
proc field {name x} {
    global fields track tracky pitch
    foreach item [dict get $fields $name] {
        set track($name,$item) $x
        set tracky($name,$item) {}
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch}]
}

# Trim bank, one side
set trimkinds {
    3 {CT3_ bridge3 plate3}  2 {CT2_ bridge3 plate2}  1 {CT1_ bridge3 plate1}  0 {CT0_ bridge3 plate0}
    h {CH bridge3 half}  s3 {CS3_ bridge3 vss}  b3 {CB3 bridge2 bridge3}  s2 {CS2_ bridge2 vss}
    b2 {CB2 bridge1 bridge2}  s1 {CS1_ bridge1 vss}  b1 {CB1 top bridge1}
}
set trimrows {
    {3 3 3 3 3}
    {2 2 3 3 3}
    {2 1 0 1 2}
    {s2 s2 b3 s3 h}
    {b1 s1 b2 s2 s2}
}
set trimslots {
    {plate3 =vss bridge3}
    {plate2 plate3 =vss bridge3}
    {plate0 plate1 plate2 =vss bridge3}
    {half =vss bridge3 =vcm bridge2}
    {top =vss bridge1 =vdd bridge2}
}
proc trim {side x0} {
    global trimkinds trimrows trimslots netmap
    set p ${side}_
    set logicn {}
    set logicp {}
    set bitslots {}
    foreach k {0 1 2 3} {
        lappend logicn [list ${p}MG${k}NA nfet_01v8 0.42 0.15 pick${k}b sel g${k}x]
        lappend logicn [list ${p}MG${k}NB nfet_01v8 0.42 0.15 g${k}x m$k vss]
        lappend logicp [list ${p}MG${k}PA pfet_01v8 0.84 0.15 pick${k}b sel vdd]
        lappend logicp [list ${p}MG${k}PB pfet_01v8 0.84 0.15 pick${k}b m$k vdd]
    }
    set switchp [list \
        [list ${p}MB1P pfet_01v8_lvt 0.42 0.35 vcm p1b bridge1] \
        [list ${p}MB2P pfet_01v8_lvt 0.42 0.35 vcm p1b bridge2] \
        [list ${p}MB3P pfet_01v8 0.42 0.35 vcm p1b bridge3] \
        skip \
        [list ${p}MHX pfet_01v8_lvt 0.42 0.35 vrefp drive hx] \
        [list ${p}MHD pfet_01v8_lvt 0.42 0.35 hx selb half] \
        [list ${p}MHRP pfet_01v8_lvt 0.42 0.35 half restb vcm] \
        [list ${p}MHSP pfet_01v8_lvt 0.42 0.35 vcm sel half] \
        [list ${p}MDR pfet_01v8_lvt 1 0.35 vrefp drive rail]]
    set switchn [list \
        [list ${p}MB1N nfet_01v8_lvt 0.42 0.15 vcm p1 bridge1] \
        [list ${p}MB2N nfet_01v8_lvt 0.42 0.15 vcm p1 bridge2] \
        [list ${p}MB3N nfet_01v8_lvt 4 0.15 vcm p1 bridge3] \
        [list ${p}MHRN nfet_01v8_lvt 0.42 0.15 half rest vcm] \
        [list ${p}MHSN nfet_01v8_lvt 0.42 0.15 vcm selb half]]
    foreach k {0 1 2 3} {
        lappend switchp [list ${p}MT${k}D pfet_01v8_lvt 0.42 0.35 rail pick${k}b plate$k]
        lappend switchn [list ${p}MT${k}R nfet_01v8_lvt 0.42 0.15 vrefn rest plate$k]
        lappend switchn [list ${p}MT${k}S nfet_01v8_lvt 0.42 0.15 plate$k pick${k}b vrefn]
    }
    set logicslots {vss {g0x g1x g2x g3x} sel m0 m1 m2 m3 pick0b pick1b pick2b pick3b vdd}
    set switchslots {p1 p1b drive sel selb rest restb pick0b pick1b pick2b pick3b vrefp hx rail
                     vrefn plate0 plate1 plate2 plate3 half =vcm bridge3 =vss bridge2 =vdd bridge1
                     =vss}
    set rows $trimrows

    # The rows above are drawn for the N bank, whose inner field is on its left. The P bank is
    # its mirror image, so that the buses of both banks have the same lengths and neighbours.
    if {$side eq "P"} {
        foreach list {logicn logicp switchp switchn} {
            set $list [lreverse [set $list]]
        }
        set rows [lmap units $rows {lreverse $units}]
        set ::flip -1
    }

    set right [block $side $x0 $logicn $logicp $logicslots $switchp $switchn $switchslots \
                   [list $trimkinds $rows $trimslots 0]]
    set ::flip 1
    set netmap {}
    return $right
}

# Main block
set mainkinds {
    A {XCIP sump outp}  B {XCIN sumn outn}  S {XCSP topp samp}  T {XCSN topn samn}
    D {XCDP topp dac12p}  E {XCDN topn dac12n}  F {XCDP3_ topp dac3p}  G {XCDN3_ topn dac3n}
    X {DUMMY vss vss}
}
# Common centroid about the middle of the array: row 5 is row 0 turned half round, row 4 is
# row 1, and row 3 is row 2 with unit 3's P and N units exchanged. The two dummies inside
# fill the ends of the middle rows.
set mainrows {
    {A B A B B A B A}
    {B A B A A B A B}
    {X S T D F E T S}
    {S T E G D T S X}
    {B A B A A B A B}
    {A B A B B A B A}
}
# The buses of a capacitor's two plates lie a vss shield apart, because their coupling would add
# to that capacitor alone and move the ratios of Cs2, Ci2 and the DAC units.
set mainslots {
    {outp outn =vss sump sumn}
    {outp outn =vss sump sumn}
    {samp dac12p dac3p dac12n samn =vss topp topn}
    {samp dac12p dac3n dac12n samn =vss topp topn}
    {outp outn =vss sump sumn}
    {outp outn =vss sump sumn}
}

proc main {x0} {
    global mainkinds mainrows mainslots
    set n nfet_01v8
    set p pfet_01v8
    set nl nfet_01v8_lvt
    set pl pfet_01v8_lvt
    set logicn [list \
        [list XMG12PNA $n 0.42 0.15 up12 p2d g12px] [list XMG12PNB $n 0.42 0.15 g12px bit vss] \
        [list XMG12NIN $n 0.42 0.15 dp12 un12 vss] \
        [list XMG3PNA $n 0.42 0.15 up3 p2d g3px] [list XMG3PNB $n 0.42 0.15 g3px en3 g3py] \
        [list XMG3PNC $n 0.42 0.15 g3py sgn3 vss] [list XMG3NIN $n 0.42 0.15 dp3 un3 vss] \
        [list XMGRIN $n 0.42 0.15 rstb rst vss] \
        [list XMGDRNA $n 0.42 0.15 drive p2d gdrx] [list XMGDRNB $n 0.42 0.15 gdrx en3 vss] \
        [list XMGRSNA $n 0.42 0.15 rest p1db grsx] [list XMGRSNB $n 0.42 0.15 grsx en3 vss] \
        [list XMGRSIN $n 0.42 0.15 restb rest vss] [list XMGTIN $n 0.42 0.15 trim4b trim4 vss] \
        [list XMGSIN $n 0.42 0.15 sgn3b sgn3 vss] \
        [list XMG3NNA $n 0.42 0.15 un3 p2d g3nx] [list XMG3NNB $n 0.42 0.15 g3nx en3 g3ny] \
        [list XMG3NNC $n 0.42 0.15 g3ny sgn3b vss] [list XMG3PIN $n 0.42 0.15 dn3 up3 vss] \
        [list XMG12NNA $n 0.42 0.15 un12 p2d g12nx] [list XMG12NNB $n 0.42 0.15 g12nx bitb vss] \
        [list XMG12PIN $n 0.42 0.15 dn12 up12 vss]]
    set logicp [list \
        [list XMG12PPA $p 0.84 0.15 up12 p2d vdd] [list XMG12PPB $p 0.84 0.15 up12 bit vdd] \
        [list XMG12NIP $p 0.84 0.15 dp12 un12 vdd] \
        [list XMG3PPA $p 0.84 0.15 up3 p2d vdd] [list XMG3PPB $p 0.84 0.15 up3 en3 vdd] \
        [list XMG3PPC $p 0.84 0.15 up3 sgn3 vdd] [list XMG3NIP $p 0.84 0.15 dp3 un3 vdd] \
        [list XMGRIP $p 0.84 0.15 rstb rst vdd] \
        [list XMGDRPA $p 0.84 0.15 drive p2d vdd] [list XMGDRPB $p 0.84 0.15 drive en3 vdd] \
        [list XMGRSPA $p 0.84 0.15 rest p1db vdd] [list XMGRSPB $p 0.84 0.15 rest en3 vdd] \
        [list XMGRSIP $p 0.84 0.15 restb rest vdd] [list XMGTIP $p 0.84 0.15 trim4b trim4 vdd] \
        [list XMGSIP $p 0.84 0.15 sgn3b sgn3 vdd] \
        [list XMG3NPA $p 0.84 0.15 un3 p2d vdd] [list XMG3NPB $p 0.84 0.15 un3 en3 vdd] \
        [list XMG3NPC $p 0.84 0.15 un3 sgn3b vdd] [list XMG3PIP $p 0.84 0.15 dn3 up3 vdd] \
        [list XMG12NPA $p 0.84 0.15 un12 p2d vdd] [list XMG12NPB $p 0.84 0.15 un12 bitb vdd] \
        [list XMG12PIP $p 0.84 0.15 dn12 up12 vdd]]
    set logicslots {vss {g12px g3px gdrx grsx g3nx g12nx} {g3py g3ny} p2d bit bitb en3 sgn3 rst
                    p1db trim4 sgn3b up12 dn12 up3 dn3 rstb drive trim4b rest restb un3 dp3 un12
                    dp12 vdd}
    set switchp [list \
        [list XMSIPP $pl 4 0.35 inp p1db samp] [list XMSVPP $pl 4 0.35 samp p2db vcm] \
        [list XMTVPP $pl 4 0.35 vcm p1b topp] [list XMTSPP $pl 4 0.35 topp p2b sump] \
        [list XMRSPP $pl 2 0.35 sump rstb outp] [list XMD12VPP $pl 2 0.35 vcm p1db dac12p] \
        [list XMD12RP $pl 2 0.35 dac12p up12 vrefp] [list XMD3VPP $pl 2 0.35 vcm restb dac3p] \
        [list XMD3RP $pl 1 0.35 dac3p up3 vrefp] [list XMD3RN $pl 1 0.35 vrefp un3 dac3n] \
        [list XMD3VNP $pl 2 0.35 dac3n restb vcm] [list XMD12RN $pl 2 0.35 vrefp un12 dac12n] \
        [list XMD12VNP $pl 2 0.35 dac12n p1db vcm] [list XMRSNP $pl 2 0.35 outn rstb sumn] \
        [list XMTSNP $pl 4 0.35 sumn p2b topn] [list XMTVNP $pl 4 0.35 topn p1b vcm] \
        [list XMSVNP $pl 4 0.35 vcm p2db samn] [list XMSINP $pl 4 0.35 samn p1db inn]]
    set switchn [list \
        [list XMSIPN $nl 2 0.15 inp p1d samp] [list XMSVPN $nl 2 0.15 samp p2d vcm] \
        [list XMTVPN $nl 2 0.15 vcm p1 topp] [list XMTSPN $nl 2 0.15 topp p2 sump] \
        [list XMRSPN $nl 1 0.15 sump rst outp] [list XMD12VPN $nl 1 0.15 vcm p1d dac12p] \
        [list XMD12FP $nl 1 0.15 dac12p dp12 vrefn] [list XMD3VPN $nl 1 0.15 vcm rest dac3p] \
        [list XMD3FP $nl 1 0.15 dac3p dp3 vrefn] [list XMD3FN $nl 1 0.15 vrefn dn3 dac3n] \
        [list XMD3VNN $nl 1 0.15 dac3n rest vcm] [list XMD12FN $nl 1 0.15 vrefn dn12 dac12n] \
        [list XMD12VNN $nl 1 0.15 dac12n p1d vcm] [list XMRSNN $nl 1 0.15 outn rst sumn] \
        [list XMTSNN $nl 2 0.15 sumn p2 topn] [list XMTVNN $nl 2 0.15 topn p1 vcm] \
        [list XMSVNN $nl 2 0.15 vcm p2d samn] [list XMSINN $nl 2 0.15 samn p1d inn]]
    # P and N nets of a pair share a slot, each reaching its own side's field. rest and restb
    # lie between p1 and p1b, which run the whole width as they do, so the stubs and tracks of
    # topp and topn that cross them see the same neighbours on both sides.
    # The DAC gate lines swing the whole supply in phase 2, one way for each sign, and they cross
    # the top plate and summing node tracks and stubs on their way to the field. Each of them runs
    # over both halves and into both fields, so that it reaches the P and N side alike and its
    # charge is common mode. Where each crossed only its own side, 0.13 to 0.16 fF a crossing
    # took 1.2 % from unit 3's weight and half that from units 1 and 2.
    set switchslots {{inp inn} {samp samn} {dac12p dac12n} {dac3p dac3n} vrefn {outp outn} vrefp
                     {topp topn} vcm {sump sumn} =vss p2 p2b p1 rest restb p1b p1d p1db p2d p2db
                     rst rstb ~up12 ~un12 ~dp12 ~dn12 ~up3 ~un3 ~dp3 ~dn3}
    return [block main $x0 $logicn $logicp $logicslots $switchp $switchn $switchslots \
                [list $mainkinds $mainrows $mainslots 1]]
}

# Blocks and fields, left to right
set x [expr {[field outerp 0.0] + 1.5}]
set netmap {top topp sel trim4b selb trim4 m0 trim0 m1 trim1 m2 trim2 m3 trim3}
set blocks [list [list P outerp innerp] [list main mainp mainn] [list N innern outern]]
set x [expr {[trim P $x] + 1.5}]
set x [expr {[field innerp $x] + 2.0}]
set x [expr {[field mainp $x] + 1.5}]
set x [expr {[main $x] + 1.5}]
set x [expr {[field mainn $x] + 2.0}]
set x [expr {[field innern $x] + 1.5}]
set netmap {top topn sel trim4 selb trim4b m0 trim0 m1 trim1 m2 trim2 m3 trim3}
set x [expr {[trim N $x] + 1.5}]
set netmap {}
field outern $x

# Joining channel under the blocks
channel joins * -18.0 {vss vdd vcm vrefp vrefn p1 p1b drive rest restb trim4 trim4b trim0 trim1
                       trim2 trim3}

# Top plates to the trim banks
# topp and topn cross from the main block's fields to the trim banks' inner fields between two
# array channels of the main block, where only capacitor tracks run, and beside the trim banks'
# shunt row, clear of every plate unit. Through the joining channel they crossed the tracks of
# rest, restb and drive, which swing with en3, and 0.04 fF more on one side than the other
# moved unit 3's even charge by about 0.2 %.
set strapy [expr {($bus(main:array2,sumn) + $bus(main:array3,samp)) / 2.0}]
foreach {inner mainfield net} {innerp mainp topp innern mainn topn} {
    set a $track($inner,$net)
    set b $track($mainfield,$net)
    rect m3 [expr {min($a, $b) - 0.2}] [expr {$strapy - 0.2}] [expr {max($a, $b) + 0.2}] [expr {$strapy + 0.2}]
    foreach field [list $inner $mainfield] {
        via2 $track($field,$net) $strapy
        lappend tracky($field,$net) $strapy
    }
}

# The point of the far field of a block that lies as many tracks from the block as the net's own
# track in the near field
proc mirror {block net} {
    global blocks fields track
    lassign [lrange [lsearch -inline -index 0 $blocks $block] 1 2] left right
    set names [dict get $fields $left]
    set index [lsearch $names $net]
    if {$index >= 0} {
        set rank [expr {[llength $names] - 1 - $index}]
        return $track($right,[lindex [dict get $fields $right] $rank])
    }
    set index [lsearch [dict get $fields $right] $net]
    if {$index < 0} {
        error "net $net has no track beside block $block"
    }
    set names [dict get $fields $left]
    return $track($left,[lindex $names [expr {[llength $names] - 1 - $index}]])
}

# Buses, each from its stubs to the tracks of its block's fields
foreach item $channels {
    lassign $item name block slots
    if {$block eq "*"} {
        set reach [dict keys $fields]
    } else {
        set reach [lrange [lsearch -inline -index 0 $blocks $block] 1 2]
    }
    foreach slot $slots {
        set spans {}
        foreach net $slot {
            set xs $busx($name,$net)
            set y $bus($name,$net)
            if {$shield($name,$net)} {
                lappend xs {*}$extent($block)
            }
            foreach field $reach {
                if {[info exists track($field,$net)]} {
                    lappend xs $track($field,$net)
                    via2 $track($field,$net) $y
                    lappend tracky($field,$net) $y
                }
            }
            if {$balance($name,$net)} {
                lappend xs [mirror $block $net]
            }
            if {[llength $xs] == 0} {
                error "bus $net of channel $name reaches nothing"
            }
            set xs [lsort -real $xs]
            set left [expr {min([lindex $xs 0] - 0.2, [lindex $xs end] - 0.6)}]
            set right [expr {[lindex $xs end] + 0.2}]
            foreach span $spans {
                lassign $span other a b
                if {$left < $b + 0.3 && $right > $a - 0.3} {
                    error "buses $other and $net of channel $name overlap"
                }
            }
            lappend spans [list $net $left $right]
            rect m3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        }
    }
}

# Ring ties, on metal1 from the supply tracks
# A tie that would meet one of the other supply moves up by a micron.
set ties {}
foreach item $blocks {
    lassign $item block left right
    lassign $zone($block) x1 x2 ya yatop yp yptop yb ybtop
    set field [expr {$block eq "P" ? $right : $left}]
    set ringx [expr {$block eq "P" ? $x2 : $x1}]
    foreach {net y} [list vss [expr {($ya + $yatop) / 2}] vdd [expr {($yp + $yptop) / 2}] \
                          vss [expr {($yb + $ybtop) / 2}]] {
        set x $track($field,$net)
        set a [expr {min($x, $ringx)}]
        set b [expr {max($x, $ringx)}]
        foreach tie $ties {
            lassign $tie other ty ta tb
            if {$other ne $net && abs($ty - $y) < 0.8 && $a < $tb + 0.5 && $b > $ta - 0.5} {
                set y [expr {$y + 1.0}]
            }
        }
        lappend ties [list $net $y $a $b]
        rect m1 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
        via1 $x $y
        lappend tracky($field,$net) $y
    }
}

# Tracks
foreach key [array names tracky] {
    set ys [lsort -real $tracky($key)]
    if {[llength $ys] == 0} {
        error "track $key reaches nothing"
    }
    set x $track($key)
    rect m2 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {max([lindex $ys end] + 0.2, [lindex $ys 0] + 1.0)}]
}

# Ports
proc pin {net layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}
foreach net {vss vdd vcm vrefp vrefn p1 p1b trim4 trim0 trim1 trim2 trim3} {
    pin $net m3 [expr {$track(innerp,$net) + 0.4}] $bus(joins,$net)
}
foreach {field net} {mainp rst mainp p1d mainp p1db mainp p2 mainp p2b mainp p2d mainp p2db
                     mainp inp mainp sump mainp outp mainn inn mainn sumn mainn outn} {
    set ys [lsort -real $tracky($field,$net)]
    pin $net m2 $track($field,$net) [expr {[lindex $ys 0] + 0.5}]
}
foreach net {bit bitb en3 sgn3} {
    pin $net m3 [lindex [lsort -real $busx(main:logic,$net)] 0] $bus(main:logic,$net)
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "sc2: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write sc2
quit -noprompt
