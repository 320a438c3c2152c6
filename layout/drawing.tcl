# Drawing primitives shared by the cell scripts under layout/

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# vias, each with its enclosure stretched along the wire that it lands on
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# substrate and well ties
proc tapline {contact diffusion x1 y1 x2 y2} {
    set left [expr {$x1 - 0.085}]
    set bottom [expr {$y1 - 0.085}]
    set right [expr {$x2 + 0.085}]
    set top [expr {$y2 + 0.085}]
    rect locali $left $bottom $right $top
    rect $diffusion $left $bottom $right $top
    if {$x1 == $x2} {
        set cut [list $left [expr {$bottom + 0.4}] $right [expr {$top - 0.4}]]
    } else {
        set cut [list [expr {$left + 0.4}] $bottom [expr {$right - 0.4}] $top]
    }
    rect $contact {*}$cut
    rect mcon {*}$cut
    rect m1 [expr {$left - 0.03}] [expr {$bottom - 0.03}] [expr {$right + 0.03}] [expr {$top + 0.03}]
}

proc ring {contact diffusion x1 y1 x2 y2 {rungs {}}} {
    tapline $contact $diffusion $x1 $y1 $x2 $y1
    tapline $contact $diffusion $x1 $y2 $x2 $y2
    tapline $contact $diffusion $x1 $y1 $x1 $y2
    tapline $contact $diffusion $x2 $y1 $x2 $y2
    foreach y $rungs {
        tapline $contact $diffusion $x1 $y $x2 $y
    }
}
