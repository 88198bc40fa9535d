# vilkey_tile: 4 x 4 bit cells inside a ring of shorted dummy cells
#
# Odd columns are mirrored and odd rows flipped, so neighbours share rails and wells
# and a gradient across the tile reaches half A and half B alike. The ring's cells
# carry the same wells and devices, all shorted to their rails. VBP, VSS and VDD of
# the four rows meet on metal4 straps in the left ring column, and the VDD strap
# also takes the ring's outer VDD rails.

set ::tile_build 1
source [file join [file dirname [info script]] vilkey_cell.tcl]

units microns
snap internal
box 0 0 0 0

set ROWS 4
set COLUMNS 4

# leaf cells; load would otherwise paint over a previous build's .mag files
file delete -force vilkey_dummy.mag vilkey_tile.mag
cellname rename (UNNAMED) vilkey_cell
build_cell
save vilkey_cell
load vilkey_dummy -force
box 0 0 0 0
build_dummy
save vilkey_dummy

load vilkey_tile -force
box 0 0 0 0

# a cell's local (x, y) in tile coordinates, for column and row
proc tile_x {column x} {
    set centre [expr {$column * $::CELL_WIDTH + $::CELL_WIDTH / 2}]
    return [expr {$column % 2 ? $centre - $x : $centre + $x}]
}

proc tile_y {row y} {
    set bottom [expr {$row * $::CELL_HEIGHT}]
    return [expr {$row % 2 ? $bottom + $::CELL_HEIGHT - $y : $bottom + $y}]
}

proc orientation {column row} {
    set mirrored [expr {$column % 2 != 0}]
    set flipped [expr {$row % 2 != 0}]
    if {$mirrored && $flipped} { return 180 }
    if {$mirrored} { return h }
    if {$flipped} { return v }
    return 0
}

# cells and the ring
for {set row -1} {$row <= $ROWS} {incr row} {
    for {set column -1} {$column <= $COLUMNS} {incr column} {
        set ring [expr {$row < 0 || $row >= $ROWS || $column < 0 || $column >= $COLUMNS}]
        box position [expr {$column * $CELL_WIDTH}]um [expr {$row * $CELL_HEIGHT}]um
        set turn [orientation $column $row]
        if {$ring} {
            if {$turn eq "0"} { getcell vilkey_dummy } else { getcell vilkey_dummy $turn }
            identify "xd[expr {$row + 1}]_[expr {$column + 1}]"
        } else {
            if {$turn eq "0"} { getcell vilkey_cell } else { getcell vilkey_cell $turn }
            identify "xc${row}_${column}"
        }
    }
}
select clear

# shared lines: row lines run on into the left ring column to a metal4 strap
set straps [list VBP $ROW_VBP -3.0 VSS $ROW_VSS -4.7]
foreach {net local strap_x} $straps {
    set ys {}
    for {set row 0} {$row < $ROWS} {incr row} {
        set y [tile_y $row $local]
        rect metal3 [expr {$strap_x - 0.2}] [expr {$y - 0.15}] 0.2 [expr {$y + 0.15}]
        via3_at $strap_x $y
        lappend ys $y
    }
    rect metal4 [expr {$strap_x - 0.2}] [::tcl::mathfunc::min {*}$ys] [expr {$strap_x + 0.2}] [::tcl::mathfunc::max {*}$ys]
    # the label sits between two vias, on metal4 alone
    label_at $net metal4 $strap_x [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}] 1
}

# VDD rails of the row pairs, stacked up to a metal4 strap, and the ring's two outer VDD
# rails (the bottom and top dummy rows), whose n-wells would float otherwise
set vdd_x -6.5
set ys [list [expr {0.2 - $CELL_HEIGHT}]]
for {set row 0} {$row < $ROWS} {incr row 2} {
    lappend ys [expr {($row + 1) * $CELL_HEIGHT}]
}
lappend ys [expr {($ROWS + 1) * $CELL_HEIGHT - 0.2}]
foreach y $ys {
    via1_at $vdd_x $y h
    via2_at $vdd_x $y
    via3_at $vdd_x $y
}
rect metal4 [expr {$vdd_x - 0.2}] [lindex $ys 0] [expr {$vdd_x + 0.2}] [lindex $ys end]
label_at VDD metal4 $vdd_x [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}] 1

# row and column ports
for {set row 0} {$row < $ROWS} {incr row} {
    foreach {net local} [list VGN $ROW_VGN EN $ROW_EN ENB $ROW_ENB] {
        set y [tile_y $row $local]
        rect metal3 0.2 [expr {$y - 0.15}] 0.8 [expr {$y + 0.15}]
        label_at "$net$row" metal3 0.5 $y 1
    }
}
for {set column 0} {$column < $COLUMNS} {incr column} {
    set x [tile_x $column -17.0]
    rect metal2 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] 1.2
    label_at "COL$column" metal2 $x 0.7 1
}

foreach {why boxes} [drc_findings] {
    puts "drc: $why ([llength $boxes]): [lrange $boxes 0 2]"
}
select top cell
puts "tile box [box values]"
writeall force
gds write vilkey_tile.gds
puts "layout vilkey_tile written"
quit -noprompt
