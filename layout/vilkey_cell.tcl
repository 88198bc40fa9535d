# vilkey_cell: the bit cell, mirror-symmetric about x = 0 (half A left, half B right)
#
# Each half sits on its own deep n-well island whose n-well ring carries the PMOS and
# whose hole is the NMOS p-well; both are the body net, which is the other half's node.
# Islands keep 6.44 um apart and 3.15 um from the cell's edges, so cells mirrored about
# any edge keep dnwell.3. The VDD n-well starts 4.55 um above the islands (nwell.7).
# Row lines run on metal3, the column on metal2; VSS is the bottom rail, VDD the top.

source [file join [file dirname [info script]] devices.tcl]

set CELL_WIDTH 36.0
set CELL_HEIGHT 22.0

# island of half A, lower-left corner of its deep n-well
set X0 -14.85
set Y0 3.15

# metal3 row lines (centre y)
set ROW_VGN 12.6
set ROW_EN 13.3
set ROW_ENB 14.0
set ROW_VBP 14.7
set ROW_VH 15.4
set ROW_VSS 16.1

# Side-aware drawing: every x is given for half A (left), and side -1 mirrors it to B.
set S 1

proc srect {layer x1 y1 x2 y2} {
    set a [expr {$::S * $x1}]; set b [expr {$::S * $x2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc swipe {layer x1 y1 x2 y2} {
    set a [expr {$::S * $x1}]; set b [expr {$::S * $x2}]
    wipe $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc smos {gate x y w l nf {stub left}} {
    if {$::S == 1} {
        return [mos $gate $x $y $w $l $nf $stub]
    }
    set length [expr {$nf * $l + ($nf + 1) * $::SD}]
    set other [expr {$stub eq "left" ? "right" : "left"}]
    return [mos $gate [expr {-($x + $length)}] $y $w $l $nf $other right]
}

proc stap {kind x1 y1 x2 y2} {
    set a [expr {$::S * $x1}]; set b [expr {$::S * $x2}]
    tap $kind [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc svia1 {x y {dir v}} { via1_at [expr {$::S * $x}] $y $dir }
proc svia2 {x y} { via2_at [expr {$::S * $x}] $y }
proc smcon {x y} { mcon_at [expr {$::S * $x}] $y }

# One half's wells, taps and devices; returns each device's dict with the rail that
# its dummy copy is tied to.
proc half_devices {side} {
    global X0 Y0
    set ::S $side
    set x0 $X0; set y0 $Y0

    # island: deep n-well, n-well ring with the PMOS band, p-well hole
    srect dnwell $x0 $y0 [expr {$x0 + 11.63}] [expr {$y0 + 8.7}]
    srect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x0 + 12.03}] [expr {$y0 + 9.1}]
    swipe nwell [expr {$x0 + 4.2}] [expr {$y0 + 1.03}] [expr {$x0 + 10.6}] [expr {$y0 + 7.67}]

    # body taps (p+ in the hole, n+ in the ring)
    stap p [expr {$x0 + 9.9}] [expr {$y0 + 1.5}] [expr {$x0 + 10.35}] [expr {$y0 + 6.5}]
    stap n [expr {$x0 + 10.9}] [expr {$y0 + 1.5}] [expr {$x0 + 11.35}] [expr {$y0 + 6.5}]

    # half's PMOS (W 20 as 4 x 5) and NMOS (W 1 L 2 as 2 x 0.5)
    lappend placed [smos pfetlvt [expr {$x0 + 0.8}] [expr {$y0 + 1.5}] 5 0.35 4] VSS
    lappend placed [smos nfetlvt [expr {$x0 + 4.7}] [expr {$y0 + 1.9}] 0.5 2 2] VSS

    # reset switch and output (or dummy) inverter's NMOS in the centre column
    lappend placed [smos nfet -2.2 3.95 0.42 0.15 1] VSS
    lappend placed [smos nfetlvt -2.3 6.3 5 0.5 2] VSS

    # column pull-down (dummy load on B) at the outer edge
    lappend placed [smos nfetlvt -17.7 4.65 4 0.5 2 right] VSS

    # inverter's PMOS, the column pull-up pair (dummy loads on B)
    lappend placed [smos pfetlvt -3.3 17.1 0.84 0.5 1] VDD
    lappend placed [smos pfetlvt -5.0 17.1 3 0.35 1] VDD
    lappend placed [smos pfetlvt -6.6 17.1 3 0.35 1] VDD
    return $placed
}

# devices of the centre (the header) and of half A alone (tristate switch, keeper, stack's switch)
proc centre_devices {} {
    set ::S 1
    lappend placed [mos pfetlvt -0.785 17.1 3 0.35 2] VDD
    lappend placed [mos nfet -17.4 10.5 0.42 0.5 1 right] VSS
    lappend placed [mos pfetlvt -8.2 17.1 3 0.35 1] VDD
    lappend placed [mos nfet -8.0 13.0 0.42 0.15 1] VSS
    tap p -6.9 12.5 -6.2 12.8
    rect metal1 -7.3 12.53 -6.8 12.77
    return $placed
}

# rails, substrate tap and the VDD n-well with its tap
proc frame {} {
    global CELL_HEIGHT
    set half_width [expr {$::CELL_WIDTH / 2}]
    # Substrate tap on the bottom edge; its contacts keep 0.1 um from the edge so a
    # flipped neighbour's contacts stay 0.2 um away (licon.2, mcon.2). Its li runs the
    # cell's full width, so it joins the next cell's tap li instead of leaving a gap (li.3).
    rect psd -$half_width 0 $half_width 0.5
    rect li -$half_width 0.1 $half_width 0.38
    rect psc [expr {0.12 - $half_width}] 0.1 [expr {$half_width - 0.12}] 0.38
    rect metal1 -$half_width 0 $half_width 0.5
    rect mcon [expr {0.12 - $half_width}] 0.1 [expr {$half_width - 0.12}] 0.38
    rect nwell -$half_width 16.4 $half_width $CELL_HEIGHT
    tap n [expr {0.18 - $half_width}] [expr {$CELL_HEIGHT - 0.6}] [expr {$half_width - 0.18}] [expr {$CELL_HEIGHT - 0.18}]
    rect metal1 -$half_width [expr {$CELL_HEIGHT - 0.4}] $half_width $CELL_HEIGHT
}

# one half: its island, its share of the centre column, its inverter and its loads
proc half {side} {
    global X0 Y0 ROW_VGN ROW_VBP ROW_VH ROW_VSS
    set x0 $X0; set y0 $Y0
    half_devices $side

    # tap bridges
    foreach yb {4.5 5.3} {
        srect metal1 [expr {$x0 + 10.2}] [expr {$y0 + $yb - 0.15}] [expr {$x0 + 11.1}] [expr {$y0 + $yb + 0.15}]
    }

    # own node inside the island: PMOS drains over metal1, NMOS drains on metal2
    srect metal1 [expr {$x0 + 2.9}] [expr {$y0 + 7.35}] [expr {$x0 + 7.25}] [expr {$y0 + 7.65}]
    set xn [expr {$x0 + 7.135}]
    svia1 $xn [expr {$y0 + 7.5}]
    svia1 $xn [expr {$y0 + 3.4}]
    srect metal2 [expr {$xn - 0.13}] [expr {$y0 + 3.24}] [expr {$xn + 0.13}] [expr {$y0 + 7.66}]

    # Own node across to the other island's taps: metal2 on this side, metal3 beyond the
    # centre. Half B runs 0.8 um higher, the only departure from the mirror image.
    set yc [expr {$side == 1 ? $y0 + 4.5 : $y0 + 5.3}]
    srect metal2 [expr {$xn - 0.13}] [expr {$yc - 0.15}] -0.72 [expr {$yc + 0.15}]
    svia2 -0.9 $yc
    srect metal3 -1.08 [expr {$yc - 0.15}] [expr {-($x0 + 10.62) + 0.18}] [expr {$yc + 0.15}]
    svia2 [expr {-($x0 + 10.62)}] $yc
    svia1 [expr {-($x0 + 10.62)}] $yc

    # own node up the centre column
    srect metal2 -2.63 5.21 -2.37 18.415
    svia1 -1.615 5.37
    srect metal2 -2.63 5.21 -1.485 5.53

    # island NMOS sources to the bottom rail
    srect metal1 [expr {$x0 + 4.9}] 0.3 [expr {$x0 + 5.2}] [expr {$y0 + 1.7}]

    # VBP to the PMOS gates
    set xp [expr {$x0 + 0.65}]
    smcon $xp [expr {$y0 + 6.975}]
    svia1 $xp [expr {$y0 + 6.975}]
    srect metal2 [expr {$xp - 0.13}] [expr {$y0 + 6.975}] [expr {$xp + 0.13}] $ROW_VBP
    svia2 $xp $ROW_VBP

    # VH to the PMOS sources
    svia1 -12.85 [expr {$y0 + 1.15}] h
    srect metal2 -12.98 [expr {$y0 + 1.15}] -12.72 $ROW_VH
    svia2 -12.85 $ROW_VH

    # VGN to the NMOS gates
    set xg [expr {$x0 + 4.475}]
    srect li [expr {$xg - 0.085}] [expr {$y0 + 2.79}] [expr {$xg + 0.085}] [expr {$y0 + 5.715}]
    smcon $xg [expr {$y0 + 5.55}]
    svia1 $xg [expr {$y0 + 5.55}]
    srect metal2 [expr {$xg - 0.13}] [expr {$y0 + 5.55}] [expr {$xg + 0.13}] $ROW_VGN
    svia2 $xg $ROW_VGN

    # reset switch and output (or dummy) inverter's NMOS in the centre column
    srect metal1 -1.5 3.45 -0.485 3.75
    srect metal1 -0.715 0.3 -0.485 6.1
    smcon -2.5 11.775
    svia1 -2.5 11.775

    # inverter output: up the centre, across to the column pull-down's gate
    svia1 -1.365 12.3
    srect metal2 -1.495 11.0 -1.235 19.5
    svia2 -1.365 11.2
    srect metal3 -15.8 11.05 -1.185 11.35
    svia2 -15.55 11.2
    srect metal2 -15.68 9.125 -15.42 11.2
    svia1 -15.55 9.125
    smcon -15.55 9.125

    # column pull-down (dummy load on B) at the outer edge
    svia1 -17.6 4.3 h

    # VSS strap at the outer edge, bottom rail to the VSS row line
    srect metal2 -17.73 0.25 -17.47 $ROW_VSS
    svia1 -17.6 0.25 h
    svia2 -17.6 $ROW_VSS

    # inverter's PMOS, the column pull-up pair (dummy loads on B)
    srect metal1 -2.3 16.6 -0.7 16.9
    smcon -3.5 18.415
    svia1 -3.5 18.415
    srect metal2 -3.63 18.285 -2.37 18.545
    svia1 -2.365 18.94
    srect metal2 -2.495 18.94 -2.235 19.63
    srect metal2 -5.13 19.37 -1.235 19.63
    srect li -6.91 20.49 -4.36 20.66
    smcon -5.0 20.575
    svia1 -5.0 20.575
    srect metal2 -5.13 19.37 -4.87 20.575

    # VDD strap from the header's source bar to the top rail
    svia1 -0.45 16.75 h
    srect metal2 -0.58 16.75 -0.32 21.8
    svia1 -0.45 21.8 h
}

proc build_cell {} {
    global ROW_VGN ROW_EN ROW_ENB ROW_VBP ROW_VH ROW_VSS CELL_HEIGHT
    set half_width [expr {$::CELL_WIDTH / 2}]

    half 1
    half -1
    set ::S 1

    frame
    centre_devices

    # row lines
    foreach yr [list $ROW_VGN $ROW_EN $ROW_ENB $ROW_VBP $ROW_VSS] {
        rect metal3 -$half_width [expr {$yr - 0.15}] $half_width [expr {$yr + 0.15}]
    }
    rect metal3 -13.03 [expr {$ROW_VH - 0.15}] 13.03 [expr {$ROW_VH + 0.15}]

    # resets share ENB on one li bridge, taken up the centre
    rect li -1.75 4.76 1.75 4.93
    mcon_at 0 4.85
    via1_at 0 4.85
    rect metal2 -0.13 4.85 0.13 $ROW_ENB
    via2_at 0 $ROW_ENB

    # header: W 6 as 2 x 3, VH up the centre
    via1_at 0 21.1
    rect metal2 -0.13 $ROW_VH 0.13 21.1
    via2_at 0 $ROW_VH
    mcon_at -0.95 20.575
    via1_at -0.95 20.575
    rect metal2 -1.08 20.3 -0.82 20.575
    via2_at -0.95 20.3

    # B side: dummy loads tied to the rails
    rect metal1 16.65 9.5 17.7 9.8
    via1_at 17.6 9.65 h
    rect metal1 2.25 16.6 6.6 16.9
    rect metal1 4.1 20.95 4.33 21.7
    rect metal1 5.7 20.95 5.93 21.7

    # A side: tristate switch, its EN and the column
    rect metal1 -16.88 9.8 -16.65 10.0
    mcon_at -16.05 11.395
    via1_at -16.05 11.395
    rect metal2 -16.18 11.395 -15.92 $ROW_EN
    via2_at -16.05 $ROW_EN
    rect metal1 -17.13 11.77 -16.35 12.07
    via1_at -17.0 11.92
    rect metal2 -17.13 0 -16.87 $CELL_HEIGHT
    via2_at -17.0 21.1
    rect metal3 -17.18 20.95 -4.035 21.25
    via2_at -4.215 21.1
    via1_at -4.215 21.1

    # A side: pull-up stack's middle and top nodes
    via1_at -5.815 21.1
    rect metal2 -5.945 16.75 -5.685 21.1
    via1_at -4.6 16.75 h
    rect metal2 -5.945 16.62 -4.47 16.88
    via1_at -6.3 16.75 h
    rect metal2 -7.545 16.62 -6.17 16.88
    via1_at -7.415 21.1
    rect metal2 -7.545 14.42 -7.285 21.1
    via1_at -8.0 16.75 h
    rect metal2 -8.13 16.75 -7.87 21.8
    via1_at -8.0 21.8 h

    # A side: keeper on the stack's top node, with ENB for it and the stack's switch
    via1_at -7.415 14.42
    via1_at -7.9 12.65 h
    rect metal2 -8.03 12.65 -7.77 $ROW_VSS
    via2_at -7.9 $ROW_VSS
    mcon_at -8.45 13.895
    via1_at -8.45 13.895
    rect metal2 -8.58 13.895 -8.32 20.575
    via2_at -8.45 $ROW_ENB
    mcon_at -8.45 20.575
    via1_at -8.45 20.575
    via2_at -8.45 20.3
    rect metal3 -8.63 20.15 -0.77 20.45

    # ports and the two inner nodes
    label_at VSS metal1 0 0.05 1
    label_at VDD metal1 0 [expr {$CELL_HEIGHT - 0.2}] 1
    label_at VGN metal3 -9 $ROW_VGN 1
    label_at EN metal3 -9 $ROW_EN 1
    label_at ENB metal3 -9 $ROW_ENB 1
    label_at VBP metal3 -9 $ROW_VBP 1
    label_at COL metal2 -17.0 6.0 1
    label_at A metal2 -2.5 12.0
    label_at B metal2 2.5 12.0
}

# Dummy copy of a device: source, drain and gate tied by a metal1 strip beside it,
# and the strip taken to its rail, so LVS drops it.
proc short_device {device rail} {
    set x [dict get $device x]; set y [dict get $device y]
    set right [dict get $device right]; set top [dict get $device top]
    lassign [dict get $device gate_li] gate_left
    if {$gate_left < $x} {
        set s1 [expr {$x - 0.43}]; set s2 [expr {$x - 0.14}]
    } else {
        set s1 [expr {$right + 0.14}]; set s2 [expr {$right + 0.43}]
    }
    set xs [expr {($s1 + $s2) / 2}]
    rect metal1 $s1 [expr {$y - 0.5}] $s2 [expr {$top + 1.15}]
    foreach bar {even_bar odd_bar} {
        lassign [dict get $device $bar] bx1 by1 bx2 by2
        rect metal1 [expr {min($s1, $bx1)}] $by1 [expr {max($s2, $bx2)}] $by2
    }
    mcon_at $xs [expr {$top + 0.475}]
    if {$rail eq "VSS"} {
        via1_at $xs [expr {$y - 0.35}]
        rect metal2 [expr {$xs - 0.13}] 0.25 [expr {$xs + 0.13}] [expr {$y - 0.35}]
        via1_at $xs 0.25 h
    } else {
        via1_at $xs [expr {$top + 1.0}]
        rect metal2 [expr {$xs - 0.13}] [expr {$top + 1.0}] [expr {$xs + 0.13}] [expr {$::CELL_HEIGHT - 0.2}]
        via1_at $xs [expr {$::CELL_HEIGHT - 0.2}] h
    }
}

# the dummy cell of the tile's ring: the same wells, taps and devices, all shorted
proc build_dummy {} {
    global X0 Y0
    foreach side {1 -1} {
        foreach {device rail} [half_devices $side] {
            short_device $device $rail
        }
        # island wells and body taps on VSS
        srect metal1 [expr {$X0 + 10.2}] [expr {$Y0 + 4.35}] [expr {$X0 + 11.1}] [expr {$Y0 + 4.65}]
        svia1 [expr {$X0 + 10.65}] [expr {$Y0 + 4.5}] h
        srect metal2 [expr {$X0 + 10.52}] 0.25 [expr {$X0 + 10.78}] [expr {$Y0 + 4.5}]
        svia1 [expr {$X0 + 10.65}] 0.25 h
    }
    set ::S 1
    foreach {device rail} [centre_devices] {
        short_device $device $rail
    }
    frame
    label_at VSS metal1 0 0.05
    label_at VDD metal1 0 [expr {$::CELL_HEIGHT - 0.2}]
}

if {![info exists ::tile_build]} {
    units microns
    snap internal
    box 0 0 0 0
    cellname rename (UNNAMED) vilkey_cell
    build_cell
    foreach {why boxes} [drc_findings] {
        puts "drc: $why ([llength $boxes]): [lrange $boxes 0 2]"
    }
    save vilkey_cell
    gds write vilkey_cell.gds
    puts "layout vilkey_cell written"
    quit -noprompt
}
