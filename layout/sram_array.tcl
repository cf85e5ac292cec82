# ----------------------------------------------------------------------------
# sram_array.tcl  Layout of the 16 x 16 bit-cell array
# ----------------------------------------------------------------------------
# Odd rows are the cell mirrored about its horizontal edge, so that rows
# share their rails and nwell. Bitlines and word lines run on through the
# abutted cells. The rails of all rows meet two supply straps beyond the
# last column, which leaves the left edge to the word-line drivers and the
# bottom edge to the column slices.

# ============================================================================
# Floorplan, um
# ============================================================================

set rows         16
set columns      16
set pitch_x      3.50
set pitch_y      2.955
set bitline_x    1.27
set bitline_w    0.26

# cell rails and word line, as {y1 y2} in an unmirrored cell
set vss_rail     {0.000 0.295}
set vdd_rail     {2.660 2.955}
set word_line    {0.435 0.665}

# supply straps on metal2 beyond the last column, VSS nearer the cells
set strap_w      0.40
set vss_strap_x  0.60
set vdd_strap_x  1.30

set width  [expr {$columns * $pitch_x}]
set height [expr {$rows * $pitch_y}]

proc iu {um} { return [expr {int(round($um * 200.0))}] }

proc paint_rect {layer x1 y1 x2 y2} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# a band of an unmirrored cell, placed in row r
proc row_band {row band} {
    global pitch_y
    lassign $band y1 y2
    set base [expr {$row * $pitch_y}]
    if {$row % 2 == 0} {
        return [list [expr {$base + $y1}] [expr {$base + $y2}]]
    }
    return [list [expr {$base + $pitch_y - $y2}] [expr {$base + $pitch_y - $y1}]]
}

# ============================================================================
# Cells
# ============================================================================

drc off
addpath build/layout
load sram_array -silent
units internal
snap internal

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [iu [expr {$column * $pitch_x}]]
        set y [iu [expr {$row * $pitch_y}]]
        box $x $y $x $y
        getcell sram_cell child 0 0 parent $x $y
        if {$row % 2 == 1} { upsidedown }
        identify xcell_r${row}_c${column}
    }
}

# ============================================================================
# Supply straps
# ============================================================================
# Each rail runs on past the last column to its strap; VDD's crosses the
# VSS strap on metal1.

set strap_top $height
set vss_x [expr {$width + $vss_strap_x}]
set vdd_x [expr {$width + $vdd_strap_x}]
set half_strap [expr {$strap_w / 2}]

foreach {net band strap_x} [list VSS $vss_rail $vss_x VDD $vdd_rail $vdd_x] {
    paint_rect metal2 [expr {$strap_x - $half_strap}] 0.0 [expr {$strap_x + $half_strap}] $height

    # rows meet in pairs on one rail, which takes one via
    set spans {}
    for {set row 0} {$row < $rows} {incr row} {
        lassign [row_band $row $band] y1 y2
        if {[llength $spans] > 0 && abs([lindex $spans end] - $y1) < 1e-6} {
            set spans [lreplace $spans end end $y2]
        } else {
            lappend spans $y1 $y2
        }
    }
    foreach {y1 y2} [lsort -real -stride 2 -index 0 $spans] {
        paint_rect metal1 $width $y1 [expr {$strap_x + $half_strap}] $y2
        set y [expr {($y1 + $y2) / 2}]
        paint_rect via1 [expr {$strap_x - 0.13}] [expr {$y - 0.13}] \
            [expr {$strap_x + 0.13}] [expr {$y + 0.13}]
    }
}

# ============================================================================
# Port labels
# ============================================================================
# Bitlines at the bottom edge, where the four slices abut under the array,
# in the slices' column order, word lines at the left edge, supplies on
# their straps.

proc place_label {net layer x1 y1 x2 y2} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $net c $layer
}

for {set column 0} {$column < $columns} {incr column} {
    set base [expr {$column * $pitch_x}]
    foreach {net x} [list BL$column [expr {$base + $bitline_x}] \
                         BLB$column [expr {$base + $pitch_x - $bitline_x}]] {
        set h [expr {$bitline_w / 2}]
        place_label $net metal2 [expr {$x - $h}] 0.0 [expr {$x + $h}] 0.3
    }
}
for {set row 0} {$row < $rows} {incr row} {
    lassign [row_band $row $word_line] y1 y2
    place_label WL$row metal1 0.0 $y1 0.3 $y2
}
foreach {net x} [list VSS $vss_x VDD $vdd_x] {
    place_label $net metal2 [expr {$x - $half_strap}] [expr {$height - 0.3}] \
        [expr {$x + $half_strap}] $height
}

select top cell
set array_width [expr {$vdd_x + $half_strap}]
puts "ARRAY [format %.3f $array_width] x [format %.3f $height] um,\
    cells [format %.3f $width] x [format %.3f $height] um"

file mkdir build/layout
cd build/layout
save sram_array
gds write sram_array.gds
quit -noprompt
