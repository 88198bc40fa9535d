# Row bias mirror of one row, with the row diode in its own p-well

source [file join [file dirname [info script]] devices.tcl]

units microns
snap internal
box 0 0 0 0
cellname rename (UNNAMED) vilkey_rowbias

proc center {area} {
    lassign $area x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# li up to metal2 at (x, y), on an li strip at least 0.17 um tall
proc li_to_metal2 {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1_at $x $y
}

# cell outline
set right_edge 19.0

# island: the row diode's p-well in a deep n-well, with the drivers' PMOS in the ring
set hole {1.43 1.43 12.48 12.8}
lassign $hole hole_x1 hole_y1 hole_x2 hole_y2
set deep [list [expr {$hole_x1 - 1.03}] [expr {$hole_y1 - 1.03}] 15.2 [expr {$hole_y2 + 1.03}]]
lassign $deep deep_x1 deep_y1 deep_x2 deep_y2
rect dnwell {*}$deep
rect nwell [expr {$deep_x1 - 0.4}] [expr {$deep_y1 - 0.4}] [expr {$deep_x2 + 0.4}] [expr {$deep_y2 + 0.4}]
wipe nwell {*}$hole

# row diode, W 16 as two fingers of 8, drain tied to the gate bar on li
set diode [mos nfetlvt 2.23 3.23 8 2 2]
set diode_top [dict get $diode top]
foreach k {1} {
    set cx [lindex [dict get $diode columns] $k]
    rect li [expr {$cx - 0.085}] $diode_top [expr {$cx + 0.085}] [expr {$diode_top + 0.56}]
}

# p-well tap under the diode, merged with the source bar
tap p 2.23 1.83 11.68 2.23
lassign [dict get $diode even_bar] x1 y1 x2 y2
rect metal1 $x1 2.2 $x2 $y1

# first inverter, ROW_EN to ENB
set pmos_enb [mos pfet 13.28 2.0 0.84 0.5 1]
set nmos_enb [mos nfet 16.8 2.42 0.42 0.5 1]

# second inverter, ENB to EN
set pmos_en [mos pfet 13.28 5.0 0.84 0.5 1]
set nmos_en [mos nfet 16.8 5.42 0.42 0.5 1]

# clamp and feed switch
set clamp [mos nfet 16.8 8.42 0.42 0.5 1]
set switch [mos nfet 16.8 10.81 0.42 0.5 1]

# ring tap on VDDH and substrate tap on VSS
tap n 12.9 0.4 14.6 0.8
tap p 16.4 0.4 18.7 0.8

# VDDH to both PMOS sources
lassign [dict get $pmos_enb even_bar] x1 y1 x2 y2
rect metal1 $x1 0.77 $x2 $y1
lassign [dict get $pmos_en even_bar] x1 y1 x2 y2
rect metal1 $x1 [dict get $pmos_enb top] [expr {$x1 + 0.23}] $y1

# VSS spine on the right, joined to every NMOS source bar
set spine_x1 18.3
set spine_x2 18.6
rect metal1 $spine_x1 0.43 $spine_x2 [lindex [dict get $clamp even_bar] 3]
foreach device [list $nmos_enb $nmos_en $clamp] {
    lassign [dict get $device even_bar] x1 y1 x2 y2
    rect metal1 $x2 $y1 $spine_x2 $y2
}

# inverter outputs and shared gates
foreach {pmos nmos} [list $pmos_enb $nmos_enb $pmos_en $nmos_en] {
    lassign [dict get $pmos odd_bar] x1 y1 x2 y2
    rect metal1 $x1 $y1 [lindex [dict get $nmos odd_bar] 2] $y2
    lassign [dict get $pmos gate_li] x1 y1 x2 y2
    rect li $x1 $y1 [lindex [dict get $nmos gate_li] 0] $y2
}

# ENB riser on metal2: first output, second inverter's gates, clamp gate
set riser_x 15.3
set enb_low [lindex [center [dict get $pmos_enb odd_bar]] 1]
set enb_gate [lindex [center [dict get $pmos_en gate_li]] 1]
lassign [dict get $clamp gate_li] x1 y1 x2 y2
set clamp_gate [expr {($y1 + $y2) / 2.0}]
rect li [expr {$riser_x - 0.2}] $y1 $x1 $y2
via1_at $riser_x $enb_low
li_to_metal2 $riser_x $enb_gate
li_to_metal2 $riser_x $clamp_gate
rect metal2 [expr {$riser_x - 0.13}] [expr {$enb_low - 0.16}] [expr {$riser_x + 0.13}] [expr {$clamp_gate + 0.16}]

# EN riser on metal1 to the feed switch gate
set en_x 15.915
lassign [dict get $switch gate_li] x1 y1 x2 y2
rect li [expr {$en_x - 0.165}] $y1 $x1 $y2
rect mcon [expr {$en_x - 0.085}] $y1 [expr {$en_x + 0.085}] $y2
rect metal1 [expr {$en_x - 0.115}] [lindex [dict get $pmos_en odd_bar] 1] [expr {$en_x + 0.115}] [expr {$y2 + 0.06}]

# VGN spine, clamp and switch drains
foreach device [list $clamp $switch] {
    lassign [dict get $device odd_bar] x1 y1 x2 y2
    rect metal1 $x2 $y1 $spine_x2 $y2
}
rect metal1 $spine_x1 [lindex [dict get $clamp odd_bar] 1] $spine_x2 [lindex [dict get $switch odd_bar] 3]

# row lines to the right edge on metal2
lassign [center [dict get $diode odd_bar]] vgn_x vgn_y
via1_at $vgn_x $vgn_y
via1_at [expr {($spine_x1 + $spine_x2) / 2.0}] $vgn_y
rect metal2 [expr {$vgn_x - 0.13}] [expr {$vgn_y - 0.16}] $right_edge [expr {$vgn_y + 0.16}]

set en_y [lindex [center [dict get $nmos_en odd_bar]] 1]
via1_at 17.0 $en_y
rect metal2 16.87 [expr {$en_y - 0.16}] $right_edge [expr {$en_y + 0.16}]

rect metal2 [expr {$riser_x - 0.13}] [expr {$enb_low - 0.16}] $right_edge [expr {$enb_low + 0.16}]

# ROW_EN, FEED and VSSR to the left edge on metal2
set row_en_x 14.75
set row_en_y [lindex [center [dict get $pmos_enb gate_li]] 1]
li_to_metal2 $row_en_x $row_en_y
rect metal2 0 [expr {$row_en_y - 0.16}] [expr {$row_en_x + 0.13}] [expr {$row_en_y + 0.16}]

set feed_x [lindex [dict get $switch columns] 0]
set feed_y [lindex [center [dict get $switch even_bar]] 1]
via1_at $feed_x $feed_y
rect metal2 0 [expr {$feed_y - 0.16}] [expr {$feed_x + 0.13}] [expr {$feed_y + 0.16}]

via1_at 2.5 2.03
rect metal2 0 1.87 2.63 2.19

# ports, in the schematic's order
label_at ROW_EN metal2 0.2 $row_en_y 1
label_at FEED metal2 0.2 $feed_y 1
label_at VGN metal2 [expr {$right_edge - 0.2}] $vgn_y 1
label_at EN metal2 [expr {$right_edge - 0.2}] $en_y 1
label_at ENB metal2 [expr {$right_edge - 0.2}] $enb_low 1
label_at VDDH metal1 13.8 1.2 1
label_at VSSR metal2 0.2 2.03 1
label_at VSS metal1 18.45 1.5 1

foreach {why boxes} [drc_findings] {
    foreach area $boxes {
        puts "DRC: $why at $area"
    }
}

save vilkey_rowbias
gds write vilkey_rowbias.gds
puts "layout vilkey_rowbias written"
quit -noprompt
