# Drawing helpers shared by the layout scripts. Units are microns.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc wipe {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc label_at {text layer x y {port 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text FreeSans 0.2um 0 0 0 c $layer
    if {$port} {
        port make
    }
}

# source/drain length, matching the 0.29 um the schematics give as/ad for
set ::SD 0.29

# A multi-finger MOS with horizontal diffusion from (x, y) and vertical gates.
# Even columns (counted from the left) are tied by a metal1 bar below the
# diffusion, odd columns by one above the gate bar; the gates meet on a poly bar
# whose li contact runs out past the left end (or the right, for a mirrored
# device). A mirrored device counts its columns from the right (order right).
# Returns a dict of the places that the wiring needs.
proc mos {gate x y w l nf {stub left} {order left}} {
    if {[string match n* $gate]} {
        set diff ndiff; set cont ndc
    } else {
        set diff pdiff; set cont pdc
    }
    set sd $::SD
    set length [expr {$nf * $l + ($nf + 1) * $sd}]
    set top [expr {$y + $w}]

    # diffusion, gates and their contact bar
    rect $diff $x $y [expr {$x + $length}] $top
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + $sd + $k * ($l + $sd)}]
        rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] [expr {$top + 0.30}]
        rect $gate $gx $y [expr {$gx + $l}] $top
        lappend gates $gx
    }
    set bar_left [expr {min([lindex $gates 0], [lindex $gates 0] + $l / 2.0 - 0.165)}]
    set bar_right [expr {max([lindex $gates end] + $l, [lindex $gates end] + $l / 2.0 + 0.165)}]
    rect poly $bar_left [expr {$top + 0.30}] $bar_right [expr {$top + 0.65}]
    rect pc [expr {$bar_left + 0.08}] [expr {$top + 0.39}] [expr {$bar_right - 0.08}] [expr {$top + 0.56}]
    if {$stub eq "left"} {
        set gate_li [list [expr {$bar_left - 0.6}] [expr {$top + 0.39}] $bar_left [expr {$top + 0.56}]]
        rect li [expr {$bar_left - 0.6}] [expr {$top + 0.39}] $bar_right [expr {$top + 0.56}]
    } else {
        set gate_li [list $bar_right [expr {$top + 0.39}] [expr {$bar_right + 0.6}] [expr {$top + 0.56}]]
        rect li $bar_left [expr {$top + 0.39}] [expr {$bar_right + 0.6}] [expr {$top + 0.56}]
    }

    # source and drain columns up to metal1
    set columns {}
    set odd {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + $sd / 2.0 + $k * ($l + $sd)}]
        lappend columns $cx
        set rank [expr {$order eq "left" ? $k : $nf - $k}]
        if {$rank % 2 == 0} {
            set m1_low [expr {$y - 0.50}]; set m1_high $top
        } else {
            set m1_low $y; set m1_high [expr {$top + 1.15}]
            lappend odd $cx
        }
        rect li [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$top + 0.02}]
        rect $cont [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
        rect metal1 [expr {$cx - 0.115}] $m1_low [expr {$cx + 0.115}] $m1_high
        rect mcon [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
    }
    set left [expr {[lindex $columns 0] - 0.115}]
    set right [expr {[lindex $columns end] + 0.115}]
    rect metal1 $left [expr {$y - 0.50}] $right [expr {$y - 0.20}]
    set odd_left [expr {[lindex $odd 0] - 0.115}]
    set odd_right [expr {[lindex $odd end] + 0.115}]
    rect metal1 $odd_left [expr {$top + 0.85}] $odd_right [expr {$top + 1.15}]

    return [dict create x $x y $y right [expr {$x + $length}] top $top \
        even_bar [list $left [expr {$y - 0.50}] $right [expr {$y - 0.20}]] \
        odd_bar [list $odd_left [expr {$top + 0.85}] $odd_right [expr {$top + 1.15}]] \
        gate_li $gate_li \
        columns $columns]
}

# A tap row: p+ (psd) in p-well or substrate, n+ (nsd) in n-well, up to metal1.
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    # the contact keeps 0.12 um of tap along the strip's length (licon.7)
    if {$x2 - $x1 >= $y2 - $y1} {
        set along_x 0.12; set along_y 0.06
    } else {
        set along_x 0.06; set along_y 0.12
    }
    rect $diff $x1 $y1 $x2 $y2
    set li_x [expr {$along_x > 0.1 ? 0.04 : 0.06}]
    set li_y [expr {$along_y > 0.1 ? 0.04 : 0.06}]
    rect li [expr {$x1 + $li_x}] [expr {$y1 + $li_y}] [expr {$x2 - $li_x}] [expr {$y2 - $li_y}]
    rect $cont [expr {$x1 + $along_x}] [expr {$y1 + $along_y}] [expr {$x2 - $along_x}] [expr {$y2 - $along_y}]
    set m1_x [expr {$along_x > 0.1 ? 0.06 : 0.03}]
    set m1_y [expr {$along_y > 0.1 ? 0.06 : 0.03}]
    rect metal1 [expr {$x1 + $m1_x}] [expr {$y1 + $m1_y}] [expr {$x2 - $m1_x}] [expr {$y2 - $m1_y}]
    rect mcon [expr {$x1 + $along_x}] [expr {$y1 + $along_y}] [expr {$x2 - $along_x}] [expr {$y2 - $along_y}]
}

# via1 with its metal1 and metal2 pads, centred on (x, y); the pads reach 0.03 um
# further along y, or along x for a via on a horizontal bar (dir h)
proc via1_at {x y {dir v}} {
    if {$dir eq "v"} {
        set dx 0.13; set dy 0.16
    } else {
        set dx 0.16; set dy 0.13
    }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# li to metal1 at (x, y)
proc mcon_at {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# via2 with its metal2 and metal3 pads, centred on (x, y)
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.225}] [expr {$x + 0.18}] [expr {$y + 0.225}]
    rect metal3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via3 with its metal3 and metal4 pads, centred on (x, y)
proc via3_at {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# every DRC finding of the edit cell, as {why boxes why boxes ...}
proc drc_findings {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    return [drc listall why]
}
