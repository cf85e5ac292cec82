# ----------------------------------------------------------------------------
# sram_cell.tcl  Layout of the 6T bit cell
# ----------------------------------------------------------------------------
# Gates run vertically, the word line and both rails horizontally, and the
# bitlines vertically on metal2. The cell is mirrored about its horizontal
# edges between rows, so that VSS is shared at the bottom edge and VDD and
# the nwell at the top, and it steps by translation from column to column.
# Every diffusion and implant stays inside the 3.5 um pitch.
#
# Each cell carries its own substrate tap (between the bitline contacts)
# and nwell tap (between the pull-ups). LVS of the lone cell needs both,
# since its bodies would float otherwise, and in the array they leave no
# device more than 2 um from a tie, so the array needs no tie rows.

# ============================================================================
# Floorplan, um
# ============================================================================

set width       3.50
set height      2.955
set bitline_x   1.27
set bitline_w   0.26
set rail_w      0.295

# ============================================================================
# Shapes of the left half, {layer x1 y1 x2 y2 net}
# ============================================================================
# The right half is the mirror image about x = width/2, with BL, Q and the
# left gate exchanged for BLB, QB and the right gate. Gate GL is the left
# inverter's input (QB), GR the right one's (Q).

set half {
    ndiff   0.135 0.235 0.830 1.335 {}
    ndiff   0.830 0.785 1.350 1.335 {}
    pdiff   0.180 2.300 1.110 2.720 {}

    poly    0.400 0.105 0.580 2.225 GL
    poly    0.445 2.075 0.845 2.850 GL
    poly    0.905 0.370 1.085 1.465 WL

    ndc     0.175 0.300 0.345 0.470 VSS
    ndc     0.635 1.105 0.805 1.275 Q
    ndc     1.140 1.100 1.310 1.270 BL
    pdc     0.220 2.425 0.390 2.595 VDD
    pdc     0.900 2.425 1.070 2.595 Q
    pc      1.065 0.420 1.235 0.590 WL

    locali  0.175 0.000 0.345 0.550 VSS
    locali  0.220 2.345 0.390 2.955 VDD
    locali  1.140 1.020 1.310 1.350 BL
    locali  0.985 0.420 1.315 0.635 WL

    mcon    0.175 0.095 0.345 0.265 VSS
    mcon    0.220 2.690 0.390 2.860 VDD
    mcon    1.140 1.100 1.310 1.270 BL
    mcon    1.065 0.465 1.235 0.635 WL

    metal1  1.080 1.040 1.430 1.330 BL
    via1    1.140 1.055 1.400 1.315 BL
}

# word-line poly between the pass gates, the taps on the axis and the rails
set middle {
    poly    0.905 0.370 2.595 0.640 WL

    psd     1.620 0.850 1.880 1.260 VSS
    psc     1.665 0.970 1.835 1.140 VSS
    locali  1.665 0.000 1.835 1.220 VSS
    mcon    1.665 0.095 1.835 0.265 VSS

    nsd     1.500 2.430 2.000 2.775 VDD
    nsc     1.665 2.515 1.835 2.685 VDD
    locali  1.665 2.435 1.835 2.955 VDD
    mcon    1.665 2.690 1.835 2.860 VDD

    nwell   0.000 1.900 3.500 2.955 VDD
    metal1  0.000 0.000 3.500 0.295 VSS
    metal1  0.000 0.435 3.500 0.665 WL
    metal1  0.000 2.660 3.500 2.955 VDD
}

# Cross-coupling. Each gate leaves on a poly jog that passes under the
# other node's local-interconnect column, so Q (track A) and QB (track B)
# never cross. Track A sits 0.21 um above the pass gates' poly ends.
set cross {
    poly    1.265 2.015 1.595 2.285 GL
    poly    0.400 2.075 1.595 2.225 GL
    pc      1.345 2.065 1.515 2.235 GL
    locali  1.265 2.065 2.865 2.235 QB

    poly    2.015 1.675 2.345 1.945 GR
    poly    2.015 1.735 3.100 1.885 GR
    poly    2.655 1.735 3.055 2.075 GR
    pc      2.095 1.725 2.265 1.895 GR
    locali  0.635 1.725 2.345 1.895 Q

    locali  0.635 1.025 0.805 1.895 Q
    locali  0.900 1.725 1.070 2.675 Q
    locali  2.695 1.025 2.865 2.235 QB
    locali  2.430 2.065 2.600 2.675 QB
}

# ============================================================================
# Shape list
# ============================================================================

set mirror_net {BL BLB Q QB GL GR}
proc mirrored {net} {
    global mirror_net
    set i [lsearch $mirror_net $net]
    if {$i < 0} { return $net }
    return [lindex $mirror_net [expr {$i ^ 1}]]
}

set shapes {}
foreach {layer x1 y1 x2 y2 net} $half {
    lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
    lappend shapes [list $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2 [mirrored $net]]
}
foreach {layer x1 y1 x2 y2 net} [concat $middle $cross] {
    lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
}

# bitlines over the full height
foreach {net x} [list BL $bitline_x BLB [expr {$width - $bitline_x}]] {
    set h [expr {$bitline_w / 2}]
    lappend shapes [list metal2 [expr {$x - $h}] 0.0 [expr {$x + $h}] $height $net]
}

# ============================================================================
# Drawing
# ============================================================================

proc iu {um} { return [expr {int(round($um * 200.0))}] }

load sram_cell -silent
units internal
snap internal

# contacts go on last, over the layers they join
set contact_layers {ndc pdc psc nsc pc mcon via1}
foreach pass {layers contacts} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set is_contact [expr {[lsearch $contact_layers $layer] >= 0}]
        if {($pass eq "contacts") != $is_contact} continue
        box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
        paint $layer
    }
}

# ============================================================================
# Labels
# ============================================================================
# Ports on their metal; the storage nodes on their local interconnect, so
# that the extracted cell keeps the nets q and qb that the benches probe.

set labels {
    BL   metal2  1.140 2.000 1.400 2.300
    BLB  metal2  2.100 2.000 2.360 2.300
    WL   metal1  0.000 0.435 0.300 0.665
    VSS  metal1  0.000 0.000 0.300 0.295
    VDD  metal1  0.000 2.660 0.300 2.955
    Q    locali  0.635 1.400 0.805 1.600
    QB   locali  2.695 1.400 2.865 1.600
}
foreach {net layer x1 y1 x2 y2} $labels {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $net c $layer
}

box 0 0 [iu $width] [iu $height]
property FIXED_BBOX "0 0 [iu $width] [iu $height]"

select top cell
puts "CELL $width x $height um, [format %.3f [expr {$width * $height}]] um2"

file mkdir build/layout
cd build/layout
save sram_cell
gds write sram_cell.gds
quit -noprompt
