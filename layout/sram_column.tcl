# ----------------------------------------------------------------------------
# sram_column.tcl  Layout of the read column slice
# ----------------------------------------------------------------------------
# Four bitline pairs enter at the top edge; precharge and mux sit on the
# column pitch, mirrored per bitline pair. Below them the sense core (the
# latch on the data lines and its tail), then the write driver with the
# output NORs. D, OUT and OUTB leave at the bottom edge. Every line that
# passes a data line runs mirrored about the slice's vertical axis, so that
# DL and DLB see the same wiring.

# ============================================================================
# Devices
# ============================================================================
# One line for each schematic device. A device with two fingers is drawn as
# two instances of half the width, which LVS merges back.

set devices {
    pre/XMPBL     pfet_01v8      0.42  0.15  1
    pre/XMPBLB    pfet_01v8      0.42  0.15  1
    pre/XMEQ      pfet_01v8      0.42  0.15  1

    mux/XMN       nfet_01v8      1.00  0.15  1
    mux/XMP       pfet_01v8      1.00  0.15  1
    mux/XMNB      nfet_01v8      1.00  0.15  1
    mux/XMPB      pfet_01v8      1.00  0.15  1

    write/XMPD    pfet_01v8_hvt  0.84  0.15  1
    write/XMND    nfet_01v8      0.42  0.15  1
    write/XMPHA1  pfet_01v8      0.42  0.15  1
    write/XMPHA2  pfet_01v8      0.42  0.15  1
    write/XMNHA1  nfet_01v8      1.26  0.15  1
    write/XMNHA2  nfet_01v8      1.26  0.15  1
    write/XMPHB1  pfet_01v8      0.42  0.15  1
    write/XMPHB2  pfet_01v8      0.42  0.15  1
    write/XMNHB1  nfet_01v8      1.26  0.15  1
    write/XMNHB2  nfet_01v8      1.26  0.15  1
    write/XMPGB   pfet_01v8_hvt  2.00  0.15  1
    write/XMNGB   nfet_01v8      0.64  0.15  1
    write/XMPGA   pfet_01v8_hvt  2.00  0.15  1
    write/XMNGA   nfet_01v8      0.64  0.15  1
    write/XMNDL   nfet_01v8      2.40  0.18  1
    write/XMNDLB  nfet_01v8      2.40  0.18  1
    write/XMPHDL  pfet_01v8      2.00  0.15  1
    write/XMPHDLB pfet_01v8      2.00  0.15  1

    sense/XMPDL   pfet_01v8      1.00  0.15  1
    sense/XMPDLB  pfet_01v8      1.00  0.15  1
    sense/XMEDL   pfet_01v8      1.00  0.15  1
    sense/XMPL    pfet_01v8      2.00  0.25  2
    sense/XMPR    pfet_01v8      2.00  0.25  2
    sense/XMNL    nfet_01v8_lvt  4.00  0.25  2
    sense/XMNR    nfet_01v8_lvt  4.00  0.25  2
    sense/XMNT    nfet_01v8      2.00  0.15  2
    sense/XMPO    pfet_01v8      1.00  0.15  1
    sense/XMNO    nfet_01v8      0.42  0.15  1
    sense/XMPOB   pfet_01v8      1.00  0.15  1
    sense/XMNOB   nfet_01v8      0.42  0.15  1
}

# ============================================================================
# Floorplan constants, um
# ============================================================================

set width        14.0
set column_pitch 3.5
set slot_pitch   1.2
set write_pitch  1.05
set axis         [expr {$width / 2}]

set track_pitch  0.48
set track_width  0.30
set riser_width  0.40
set rail_half    0.25
set strap_width  0.40

# clearance from an element's edge to the nearest track centre
set clear_sd     0.45
set clear_gate   0.55
set clear_rail   0.30

# gencell geometry, internal units of 5 nm
set pad_reach(n) 88
set pad_reach(p) 97
set end_reach    26

# ============================================================================
# Nets of the slice
# ============================================================================
# Tracks that cross the slice from edge to edge, so that four slices abut,
# as {channel net}. PCHB stays in channel A, where the precharge, the mux's
# PMOS row and the data line precharge all take it.

set crossing {
    {A PCHB} {A SELB0} {A SELB1} {A SELB2} {A SELB3}
    {C SEL0} {C SEL1} {C SEL2} {C SEL3}
    {S2G SAE} {S1G WREN}
}

# ============================================================================
# Rows and channels, top to bottom
# ============================================================================
# A row lists {x device finger left right gate ?gate?}. Its source and
# drain wires leave on its sd side, its gates on the other; a trailing
# "gate" puts a narrow device against the gate side. A channel lists its
# tracks; nets in braces share one track, {} leaves a track empty, and |
# marks an nwell edge. NET~n is a second track of NET in one channel.

proc column_x {column offset} {
    global column_pitch
    return [expr {$column * $column_pitch + $offset}]
}
proc slot {k {pitch ""}} {
    global axis slot_pitch
    if {$pitch eq ""} { set pitch $slot_pitch }
    return [expr {$axis + $k * $pitch}]
}
proc write_slot {k} {
    global write_pitch
    return [slot $k $write_pitch]
}

# precharge and mux, mirrored per bitline pair; the data line precharge
# and equalizer sit in the mux's PMOS row between the columns, on PCHB's
# own channel, the equalizer on the axis
set precharge {}
set mux_p {}
set mux_n {}
for {set i 0} {$i < 4} {incr i} {
    lappend precharge \
        [list [column_x $i 0.600] pre/XMPBL  0 VDD   BL$i  PCHB] \
        [list [column_x $i 1.750] pre/XMEQ   0 BL$i  BLB$i PCHB] \
        [list [column_x $i 2.900] pre/XMPBLB 0 BLB$i VDD   PCHB]
    lappend mux_p \
        [list [column_x $i 1.050] mux/XMP  0 DL    BL$i SELB$i] \
        [list [column_x $i 2.450] mux/XMPB 0 BLB$i DLB  SELB$i]
    lappend mux_n \
        [list [column_x $i 1.050] mux/XMN  0 DL    BL$i SEL$i] \
        [list [column_x $i 2.450] mux/XMNB 0 BLB$i DLB  SEL$i]
}
lappend mux_p \
    [list 3.5  sense/XMPDL  0 VDD DL  PCHB] \
    [list 7.0  sense/XMEDL  0 DL  DLB PCHB] \
    [list 10.5 sense/XMPDLB 0 DLB VDD PCHB]
set bitline_group {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3}

# sense core about the slice axis: the latch pairs ABBA (A = XMNL, XMPL,
# drain on DL; B = XMNR, XMPR, drain on DLB) with the tail's two fingers
# outside them
set core_n [list \
    [list [slot -3] sense/XMNT   0 VSS   TAIL  SAE ] \
    [list [slot -2] sense/XMNL   0 TAIL  DL    DLB ] \
    [list [slot -1] sense/XMNR   0 DLB   TAIL  DL  ] \
    [list [slot  1] sense/XMNR   1 TAIL  DLB   DL  ] \
    [list [slot  2] sense/XMNL   1 DL    TAIL  DLB ] \
    [list [slot  3] sense/XMNT   1 TAIL  VSS   SAE ] ]
set core_p [list \
    [list [slot -2] sense/XMPL   0 VDD   DL    DLB ] \
    [list [slot -1] sense/XMPR   0 DLB   VDD   DL  ] \
    [list [slot  1] sense/XMPR   1 VDD   DLB   DL  ] \
    [list [slot  2] sense/XMPL   1 DL    VDD   DLB ] ]

# write driver and output inverters, on a closer pitch, mirrored pair by
# pair about the axis: each side's NAND2 of WREN and the data (HDL, HDLB)
# drives its own hold and, through an inverter, the other side's
# pull-down; each output inverter sits beside its data line's driver, so
# that OUT and OUTB stay in these rows, with its pull-up source on a local
# SAE track; the D inverter takes the axis
set write_n [list \
    [list [write_slot -6] write/XMNHA2 0 VSS    NHA    D    ] \
    [list [write_slot -5] write/XMNHA1 0 NHA    HDL    WREN ] \
    [list [write_slot -4] write/XMNGB  0 GDLB   VSS    HDL  ] \
    [list [write_slot -2] sense/XMNOB  0 OUTB   VSS    DL~n gate] \
    [list [write_slot -1] write/XMNDL  0 DL     VSS    GDL  ] \
    [list [write_slot  0] write/XMND   0 DB     VSS    D    ] \
    [list [write_slot  1] write/XMNDLB 0 VSS    DLB    GDLB ] \
    [list [write_slot  2] sense/XMNO   0 VSS    OUT    DLB~n gate] \
    [list [write_slot  4] write/XMNGA  0 VSS    GDL    HDLB ] \
    [list [write_slot  5] write/XMNHB1 0 HDLB   NHB    WREN ] \
    [list [write_slot  6] write/XMNHB2 0 NHB    VSS    DB   ] ]
set write_p [list \
    [list [write_slot -6] write/XMPHA2  0 VDD   HDL    D    ] \
    [list [write_slot -5] write/XMPHA1  0 HDL   VDD    WREN ] \
    [list [write_slot -4] write/XMPGB   0 GDLB  VDD    HDL  ] \
    [list [write_slot -2] sense/XMPOB   0 SAE   OUTB   DL   ] \
    [list [write_slot -1] write/XMPHDL  0 DL    VDD    HDL  ] \
    [list [write_slot  0] write/XMPD    0 DB    VDD    D    ] \
    [list [write_slot  1] write/XMPHDLB 0 VDD   DLB    HDLB ] \
    [list [write_slot  2] sense/XMPO    0 OUT   SAE    DLB  ] \
    [list [write_slot  4] write/XMPGA   0 VDD   GDL    HDLB ] \
    [list [write_slot  5] write/XMPHB1  0 VDD   HDLB   WREN ] \
    [list [write_slot  6] write/XMPHB2  0 HDLB  VDD    DB   ] ]

# In each sense channel the data lines take two tracks of one extent, with
# the switching line (TAIL, SAE) or an empty track between them.
set stack [list \
    [list rail    top_vdd  VDD n] \
    [list channel T   metal1 [list $bitline_group]] \
    [list row     R1  p up   $precharge] \
    [list channel A   metal2 {PCHB SELB0 SELB1 SELB2 SELB3}] \
    [list row     R2  p down $mux_p] \
    [list channel B   metal2 {{} | {}}] \
    [list row     R3  n up   $mux_n] \
    [list channel C   metal2 {SEL0 SEL1 SEL2 SEL3}] \
    [list rail    mux_vss  VSS p] \
    [list channel S2N metal2 {DL TAIL DLB}] \
    [list row     N2  n up   $core_n] \
    [list channel S2G metal2 {DLB | SAE DL}] \
    [list row     P2  p down $core_p] \
    [list channel S2P metal2 {DL {} DLB}] \
    [list rail    mid_vdd  VDD n] \
    [list channel S1P metal2 {{HDL GDLB DL DB DLB GDL HDLB} {OUTB OUT} SAE}] \
    [list row     P1  p up   $write_p] \
    [list channel S1G metal2 {{DL DLB} WREN {D HDLB} {HDL DB} | GDLB GDL {DL~n DLB~n}}] \
    [list row     N1  n down $write_n] \
    [list channel S1N metal2 {{NHA GDLB OUTB DL DB DLB OUT GDL NHB} {HDL HDLB}}] \
    [list rail    bot_vss  VSS p] ]

# tracks drawn to a given extent at least, so that the data lines' tracks
# in each sense channel are alike: {channel net x1 x2}
set track_extents {
    {S2N DL  4.67 9.33} {S2N DLB 4.67 9.33}
    {S2G DL  4.40 9.60} {S2G DLB 4.40 9.60}
    {S2P DL  4.67 9.33} {S2P DLB 4.67 9.33}
}

# data line buses, metal3, across the mux channel below the bitline
# risers, as {net channel depth below the row above}. Every mux drain
# drops straight across the channel onto the drain facing it, so that
# each bus lands on wires that are there anyway.
set buses {
    {DL  B 0.55}
    {DLB B 1.25}
}

# data line risers run on metal4, over the crossing lines rather than
# beside them
set upper_risers {DL DLB}

# ============================================================================
# Risers, metal3 and metal4
# ============================================================================
# {net x landings}; top and bottom extend a riser to the slice edge, and a
# row as a landing puts the riser straight onto the device metal of its
# net there. The data lines' risers are a mirrored pair, as are every pair
# beside them.

set risers {}
for {set i 0} {$i < 4} {incr i} {
    lappend risers [list BL$i  [column_x $i 1.270] {top T R2}]
    lappend risers [list BLB$i [column_x $i 2.230] {top T R2}]
}
lappend risers \
    {DL      5.25 {B S2N S2G S2P S1P S1G S1N}} \
    {DLB     8.75 {B S2N S2G S2P S1P S1G S1N}} \
    {OUTB    3.75 {S1P S1N bottom}} \
    {OUT    10.25 {S1P S1N bottom}} \
    {D       0.55 {S1G bottom}} \
    {HDL     1.75 {S1N S1G S1P}} \
    {HDLB   12.25 {S1N S1G S1P}} \
    {GDLB    2.45 {S1N S1G S1P}} \
    {GDL    11.55 {S1N S1G S1P}} \
    {DB      7.0  {S1N S1G S1P}} \
    {SAE     6.3  {S2G S1P}} \
    {SAE     7.7  {S2G S1P}}

# supply straps, metal4, as {net x rails}, each landing on the rails named
# and on the source of any device right under it (the data line
# precharge, whose row has no supply track). The VDD pair that joins the
# rails runs at the edges, away from the data line risers, and VSS on the
# axis shields one riser from the other.
set straps {
    {VDD  0.30 {top_vdd mid_vdd}}
    {VDD 13.70 {top_vdd mid_vdd}}
    {VDD  3.28 {top_vdd}}
    {VDD 10.72 {top_vdd}}
    {VSS  7.00 {mux_vss bot_vss}}
}

# port labels on the top cell
set port_labels {
    BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3
    SELB0 SELB1 SELB2 SELB3 PCHB WREN SAE D OUT OUTB VDD VSS
}

# ============================================================================
# Geometry helpers
# ============================================================================

proc iu {um} { return [expr {int(round($um * 200.0))}] }

set shapes {}

proc rect {layer x1 y1 x2 y2 {net ""}} {
    global shapes
    set net [lindex [split $net ~] 0]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
}

proc square {layer x y size {net ""}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $net
}

# stacked vias from metal1 up to the named metal
proc via_stack {x y from to net {top_pad 1}} {
    set levels {metal1 metal2 metal3 metal4}
    set cuts   {via1 via2 via3}
    set sizes  {0.26 0.28 0.32}
    set pads   {0.32 0.37 0.50 0.40}
    set first [lsearch $levels $from]
    set last  [lsearch $levels $to]
    for {set i $first} {$i < $last} {incr i} {
        square [lindex $levels $i] $x $y [lindex $pads $i] $net
        square [lindex $cuts $i]   $x $y [lindex $sizes $i] $net
    }
    if {$top_pad} { square [lindex $levels $last] $x $y [lindex $pads $last] $net }
}

proc device_kind {model} {
    return [expr {[string match nfet* $model] ? "n" : "p"}]
}

# ============================================================================
# Vertical placement
# ============================================================================

# Source and drain metal covers 10% of a finger wider than 0.5 um, at the
# end its wire leaves from, as the full strip beside every gate was most
# of a data line's device wiring; local interconnect carries the rest of
# the finger. Extraction is capacitance only, so that interconnect's
# resistance (up to about 130 ohm along a 2.4 um finger) is not simulated.
array set cover_row {R2 10 R3 10 N2 10 P2 10 P1 10 N1 10}
proc partial {row w} {
    global cover_row
    return [expr {[info exists cover_row($row)] && $w > 0.5}]
}

array set device_model {}
array set device_w {}
array set device_l {}
array set device_fingers {}
foreach {name model w l fingers} $devices {
    set device_model($name)   $model
    set device_w($name)       $w
    set device_l($name)       $l
    set device_fingers($name) $fingers
}

proc finger_w {name} {
    global device_w device_fingers
    return [expr {$device_w($name) / double($device_fingers($name))}]
}

proc row_height {devices} {
    set height 0
    foreach entry $devices {
        set w [finger_w [lindex $entry 1]]
        if {$w > $height} { set height $w }
    }
    return $height
}

array set element_kind {}
array set row_sd {}
array set row_edge {}
array set row_devices {}
array set row_type {}
array set track_y {}
array set channel_layer {}
array set rail_y {}
array set rail_net {}
set channel_order {}
set row_order {}
set rail_order {}
set nwell_edges {}

set cursor 0.0
set previous_clear 0.0
set previous {}
foreach element $stack {
    set kind [lindex $element 0]
    set name [lindex $element 1]
    set element_kind($name) $kind
    switch $kind {
        rail {
            if {$previous eq ""} {
                set centre [expr {$cursor - 2 * $rail_half}]
            } else {
                set centre [expr {$cursor - $clear_rail - $rail_half}]
            }
            set rail_y($name)   $centre
            set rail_net($name) [lindex $element 2]
            set rail_type($name) [lindex $element 3]
            lappend rail_order $name
            set cursor [expr {$centre - $rail_half}]
            set previous_clear $clear_rail
        }
        channel {
            set channel_layer($name) [lindex $element 2]
            lappend channel_order $name
            set y [expr {$cursor - $previous_clear}]
            set first 1
            foreach group [lindex $element 3] {
                if {$group eq "|"} {
                    lappend nwell_edges [expr {$y - $track_pitch / 2.0}]
                    continue
                }
                if {!$first} { set y [expr {$y - $track_pitch}] }
                set first 0
                foreach net $group { set track_y($name,$net) $y }
            }
            set cursor $y
        }
        row {
            set type [lindex $element 2]
            set sd   [lindex $element 3]
            set devs [lindex $element 4]
            set height [row_height $devs]
            set row_type($name) $type
            set row_sd($name) $sd
            set row_devices($name) $devs
            lappend row_order $name
            set top_clear [expr {$sd eq "up" ? $clear_sd : $clear_gate}]
            set bottom_clear [expr {$sd eq "up" ? $clear_gate : $clear_sd}]
            set top [expr {$cursor - $top_clear}]
            set bottom [expr {$top - $height}]
            set row_edge($name) [expr {$sd eq "up" ? $top : $bottom}]
            set cursor $bottom
            set previous_clear $bottom_clear
        }
    }
    set previous $name
}
set bottom_edge [expr {$cursor - 0.25}]
set height [expr {-$bottom_edge}]

# neighbours of each row, for the channels its wires reach
set names {}
foreach element $stack { lappend names [lindex $element 1] }
proc neighbour {name direction} {
    global names
    set i [lsearch $names $name]
    set j [expr {$direction eq "up" ? $i - 1 : $i + 1}]
    return [lindex $names $j]
}
proc beyond {name direction} {
    return [neighbour [neighbour $name $direction] $direction]
}

# ============================================================================
# Wires from the devices
# ============================================================================
# Each terminal's metal1 runs from the device to its track and drops a via1
# there; a supply terminal runs on to the rail beyond the channel. A gate
# with no track of its own joins the gate across the channel, and a drain
# that faces a drain of its own net across a channel joins it straight.

array set track_xs {}
array set bus_xs {}
array set strap_landings {}
set instances {}

proc strap_at {net x} {
    global straps
    foreach strap $straps {
        lassign $strap strap_net strap_x
        if {$strap_net eq $net && abs($strap_x - $x) < 0.005} { return 1 }
    }
    return 0
}

proc add_track_x {channel net x} {
    global track_xs
    lappend track_xs($channel,$net) $x
}

proc bus_y {net channel} {
    global buses row_edge
    foreach bus $buses {
        lassign $bus bus_net bus_channel depth
        if {$bus_net eq $net && $bus_channel eq $channel} {
            return [expr {$row_edge([neighbour $channel up]) - $depth}]
        }
    }
    return ""
}

# a terminal of the net at x in the row
proc has_terminal {row net x} {
    global row_devices device_l element_kind
    if {$element_kind($row) ne "row"} { return 0 }
    foreach entry $row_devices($row) {
        lassign $entry dx name finger left right
        set offset [expr {$device_l($name) / 2 + 0.145}]
        if {$left eq $net && abs($dx - $offset - $x) < 0.01} { return 1 }
        if {$right eq $net && abs($dx + $offset - $x) < 0.01} { return 1 }
    }
    return 0
}

proc terminal_wire {row x y_start direction net width {across ""}} {
    global track_y element_kind rail_y rail_net channel_layer bus_xs row_edge
    set channel [neighbour $row $direction]
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set facing [neighbour $channel $direction]
    set y [bus_y $net $channel]
    if {$y ne "" || [has_terminal $facing $net $x]} {
        set end [expr {$row_edge($facing) + $sign * 0.35}]
        rect metal1 [expr {$x - $width / 2}] $y_start [expr {$x + $width / 2}] $end $net
        if {$y ne ""} {
            via_stack $x $y metal1 metal3 $net 0
            lappend bus_xs($net) $x
        }
        return
    }
    if {[info exists track_y($channel,$net)]} {
        set y $track_y($channel,$net)
        rect metal1 [expr {$x - $width / 2}] $y_start [expr {$x + $width / 2}] \
            [expr {$y + $sign * 0.16}] $net
        if {$channel_layer($channel) eq "metal2"} {
            square via1 $x $y 0.26 $net
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] \
                [expr {$y + 0.16}] $net
        }
        add_track_x $channel $net $x
        return
    }
    set next [neighbour $channel $direction]
    if {$element_kind($next) eq "rail" && $rail_net($next) eq $net} {
        rect metal1 [expr {$x - $width / 2}] $y_start [expr {$x + $width / 2}] \
            $rail_y($next) $net
        return
    }
    if {$across ne ""} {
        rect metal1 [expr {$x - $width / 2}] $y_start [expr {$x + $width / 2}] \
            $across $net
        return
    }
    error "no track for $net in channel $channel below row $row at x = $x"
}

# source and drain edge of a device; one marked "gate" sits against the
# row's gate side instead, which shortens a gate wire that matters more
# than its source and drain wires
proc device_edge {row entry} {
    global row_edge row_sd row_devices
    set e $row_edge($row)
    if {[lindex $entry 6] ne "gate"} { return $e }
    set shift [expr {[row_height $row_devices($row)] - [finger_w [lindex $entry 1]]}]
    return [expr {$row_sd($row) eq "up" ? $e - $shift : $e + $shift}]
}

# gate pad y, from the gate side of the row, for a device at x
proc gate_pad {row x} {
    global row_devices row_edge row_sd row_type
    foreach entry $row_devices($row) {
        if {abs([lindex $entry 0] - $x) < 0.01} {
            set w [finger_w [lindex $entry 1]]
            set e [device_edge $row $entry]
            set gate [lindex $entry 5]
            if {$row_sd($row) eq "up"} {
                return [list $gate [expr {$e - $w - 0.25}]]
            } else {
                return [list $gate [expr {$e + $w + 0.25}]]
            }
        }
    }
    return {}
}

foreach row $row_order {
    set type $row_type($row)
    set sd $row_sd($row)
    set gate_side [expr {$sd eq "up" ? "down" : "up"}]
    foreach entry $row_devices($row) {
        lassign $entry x name finger left right gate
        set e [device_edge $row $entry]
        set model $device_model($name)
        if {[device_kind $model] ne $type} {
            error "$name is [device_kind $model] but row $row is $type"
        }
        set w [finger_w $name]
        set l $device_l($name)
        set offset [expr {$l / 2 + 0.145}]
        lappend instances [list $row $name $finger $x $model $w $l $e]

        # source and drain
        if {$sd eq "up"} {
            set start [expr {$e - ([partial $row $w] ? 0.35 : 0.05)}]
        } else {
            set start [expr {$e + ([partial $row $w] ? 0.35 : 0.05)}]
        }
        foreach {tx net} [list [expr {$x - $offset}] $left [expr {$x + $offset}] $right] {
            if {[strap_at $net $tx]} {
                # the strap drops onto the device's own source metal
                set ymid [expr {$sd eq "up" ? $e - $w / 2 : $e + $w / 2}]
                via_stack $tx $ymid metal1 metal4 $net
                lappend strap_landings($net,[format %.3f $tx]) $ymid
            } else {
                terminal_wire $row $tx $start $sd $net 0.23
            }
        }

        # gate, to its track or straight to the facing gate
        set pad_y [lindex [gate_pad $row $x] 1]
        set channel [neighbour $row $gate_side]
        set across ""
        if {![info exists track_y($channel,$gate)]} {
            set facing [neighbour $channel $gate_side]
            if {$element_kind($facing) eq "row"} {
                set other [gate_pad $facing $x]
                if {[lindex $other 0] eq $gate} { set across [lindex $other 1] }
            }
        }
        terminal_wire $row $x $pad_y $gate_side $gate 0.26 $across
    }
}


# ============================================================================
# Risers
# ============================================================================

# cuts from a track up to a riser, which covers the last cut; a track
# encloses its cut along its length, a lone pad must on its own
proc riser_landing {x y from to net} {
    set levels {metal1 metal2 metal3 metal4}
    set cuts   {via1 via2 via3}
    set sizes  {0.26 0.28 0.32}
    set pads   {0.32 0.40 0.50}
    set first [lsearch $levels $from]
    set last  [lsearch $levels $to]
    for {set i $first} {$i < $last} {incr i} {
        set pad [lindex $pads $i]
        if {$i == $first && $from eq "metal2"} { set pad 0.34 }
        if {$i == $first && $from eq "metal3"} { set pad 0.40 }
        square [lindex $levels $i] $x $y $pad $net
        square [lindex $cuts $i] $x $y [lindex $sizes $i] $net
    }
}

foreach riser $risers {
    lassign $riser net x landings
    set layer [expr {[lsearch $upper_risers $net] >= 0 ? "metal4" : "metal3"}]
    set ys {}
    foreach landing $landings {
        switch $landing {
            top    { lappend ys 0.0 }
            bottom { lappend ys $bottom_edge }
            default {
                set y [expr {$element_kind($landing) eq "channel" ? [bus_y $net $landing] : ""}]
                if {$y ne ""} {
                    lappend ys $y
                    lappend bus_xs($net) $x
                    square via3 $x $y 0.32 $net
                    continue
                }
                if {$element_kind($landing) eq "row"} {
                    # straight onto the device's own source or drain metal
                    set y [expr {$row_edge($landing) + ($row_sd($landing) eq "up" ? -0.25 : 0.25)}]
                    lappend ys $y
                    riser_landing $x $y metal1 $layer $net
                    continue
                }
                set keys [array names track_y $landing,$net]
                lappend keys {*}[array names track_y $landing,$net~*]
                if {$keys eq ""} {
                    error "riser $net lands on channel $landing, which has no $net track"
                }
                foreach key $keys {
                    set track [lindex [split $key ,] 1]
                    set y $track_y($key)
                    lappend ys $y
                    add_track_x $landing $track $x
                    riser_landing $x $y $channel_layer($landing) $layer $net
                }
            }
        }
    }
    set top [tcl::mathfunc::max {*}$ys]
    set bottom [tcl::mathfunc::min {*}$ys]
    if {$top < 0.0} { set top [expr {$top + 0.2}] }
    if {$bottom > $bottom_edge} { set bottom [expr {$bottom - 0.2}] }
    set h [expr {$riser_width / 2}]
    rect $layer [expr {$x - $h}] $bottom [expr {$x + $h}] $top $net
}

# ============================================================================
# Tracks
# ============================================================================

foreach key [array names track_y] {
    lassign [split $key ,] channel net
    set y $track_y($key)
    set layer $channel_layer($channel)
    if {[lsearch $crossing [list $channel $net]] >= 0} {
        set x1 0.0
        set x2 $width
    } else {
        if {![info exists track_xs($key)]} {
            error "track $net in channel $channel reaches nothing"
        }
        set x1 [expr {[tcl::mathfunc::min {*}$track_xs($key)] - 0.20}]
        set x2 [expr {[tcl::mathfunc::max {*}$track_xs($key)] + 0.20}]
        if {$layer eq "metal1"} {
            set x1 [expr {$x1 + 0.085}]
            set x2 [expr {$x2 - 0.085}]
        }
        foreach extent $track_extents {
            lassign $extent e_channel e_net e_x1 e_x2
            if {$e_channel eq $channel && $e_net eq $net} {
                if {$e_x1 < $x1} { set x1 $e_x1 }
                if {$e_x2 > $x2} { set x2 $e_x2 }
            }
        }
    }
    set h [expr {$layer eq "metal1" ? 0.16 : $track_width / 2}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] $net
}

foreach bus $buses {
    lassign $bus net channel
    set y [bus_y $net $channel]
    set x1 [expr {[tcl::mathfunc::min {*}$bus_xs($net)] - 0.20}]
    set x2 [expr {[tcl::mathfunc::max {*}$bus_xs($net)] + 0.20}]
    rect metal3 $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}] $net
}

# ============================================================================
# Rails, wells and straps
# ============================================================================

foreach rail $rail_order {
    set y $rail_y($rail)
    set net $rail_net($rail)
    if {$rail_type($rail) eq "n"} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    rect $diff 0.2 [expr {$y - 0.25}] [expr {$width - 0.2}] [expr {$y + 0.25}]
    rect locali 0.0 [expr {$y - 0.17}] $width [expr {$y + 0.17}] $net
    rect $contact 0.4 [expr {$y - 0.085}] [expr {$width - 0.4}] [expr {$y + 0.085}]
    rect mcon 0.4 [expr {$y - 0.085}] [expr {$width - 0.4}] [expr {$y + 0.085}] $net
    rect metal1 0.0 [expr {$y - 0.2}] $width [expr {$y + 0.2}] $net
}

# nwell between edges, starting on at the top edge
set edges [concat 0.0 $nwell_edges $bottom_edge]
for {set i 0} {$i < [llength $edges] - 1} {incr i 2} {
    set y1 [lindex $edges $i]
    set y2 [lindex $edges [expr {$i + 1}]]
    rect nwell 0.0 $y2 $width $y1
}

foreach strap $straps {
    lassign $strap net x rails
    set ys {}
    foreach rail $rails {
        via_stack $x $rail_y($rail) metal1 metal4 $net
        lappend ys $rail_y($rail)
    }
    set key $net,[format %.3f $x]
    if {[info exists strap_landings($key)]} {
        lappend ys {*}$strap_landings($key)
    }
    set h [expr {$strap_width / 2}]
    rect metal4 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $net
}

# ============================================================================
# Spacing check of the hand-placed wires
# ============================================================================
# Catches a slip in the tables before Magic's own checks run.

array set min_space {metal1 0.14 metal2 0.14 metal3 0.30 metal4 0.30}
set conflicts 0
set n [llength $shapes]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $shapes $i] la ax1 ay1 ax2 ay2 anet
    if {![info exists min_space($la)] || $anet eq ""} continue
    set s $min_space($la)
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $shapes $j] lb bx1 by1 bx2 by2 bnet
        if {$lb ne $la || $bnet eq $anet || $bnet eq ""} continue
        if {$bx1 >= $ax2 + $s - 1e-6 || $ax1 >= $bx2 + $s - 1e-6} continue
        if {$by1 >= $ay2 + $s - 1e-6 || $ay1 >= $by2 + $s - 1e-6} continue
        puts "CONFLICT $la $anet ($ax1 $ay1 $ax2 $ay2) against $bnet ($bx1 $by1 $bx2 $by2)"
        incr conflicts
    }
}
if {$conflicts > 0} { error "$conflicts wire conflicts" }

# ============================================================================
# Drawing
# ============================================================================

drc off
load sram_column -silent
units internal
set lift $height

array set generated {}
foreach instance $instances {
    lassign $instance row name finger x model w l edge
    set kind [device_kind $model]
    set sd $row_sd($row)
    set key "$model,$w,$l,$sd,$row"
    if {![info exists generated($key)]} {
        set parameters [sky130::sky130_fd_pr__${model}_defaults]
        dict set parameters w $w
        dict set parameters l $l
        dict set parameters nf 1
        dict set parameters guard 0
        dict set parameters topc [expr {$sd eq "down" ? 1 : 0}]
        dict set parameters botc [expr {$sd eq "up" ? 1 : 0}]
        if {[partial $row $w]} {
            set cover [expr {$sd eq "up" ? "-" : "+"}]$cover_row($row)
            dict set parameters viasrc $cover
            dict set parameters viadrn $cover
        }
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
        load sram_column
        units internal
    }

    # the generator centres the poly's extent, pad side rounded down
    set w_units [iu $w]
    set total [expr {$w_units + $pad_reach($kind) + $end_reach}]
    set half_pad [expr {$total / 2}]
    set e [iu [expr {$edge + $lift}]]
    if {$sd eq "down"} {
        set origin_y [expr {$e - ($half_pad - $pad_reach($kind) - $w_units)}]
    } else {
        set origin_y [expr {$e - ($w_units + $pad_reach($kind) - $half_pad)}]
    }
    set origin_x [iu $x]
    box $origin_x $origin_y $origin_x $origin_y
    getcell $generated($key) child 0 0 parent $origin_x $origin_y
    set label [string map {/ _} $name]
    identify ${label}_${finger}_[string map {. p} [format %.3f $x]]
}

# contacts go on last, over the layers they join
set contact_layers {nsubdiffcont psubdiffcont mcon via1 via2 via3}
foreach pass {layers contacts} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2 net
        set is_contact [expr {[lsearch $contact_layers $layer] >= 0}]
        if {($pass eq "contacts") != $is_contact} continue
        box [iu $x1] [iu [expr {$y1 + $lift}]] [iu $x2] [iu [expr {$y2 + $lift}]]
        paint $layer
    }
}

# ============================================================================
# Port labels
# ============================================================================

proc place_label {net layer x1 y1 x2 y2} {
    global lift
    box [iu $x1] [iu [expr {$y1 + $lift}]] [iu $x2] [iu [expr {$y2 + $lift}]]
    label $net c $layer
}

foreach net $port_labels {
    set placed 0
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2 shape_net
        if {$shape_net ne $net} continue
        if {$layer eq "metal3" && ($y2 >= -0.001 || $y1 <= $bottom_edge + 0.001)} {
            if {$y2 >= -0.001} {
                place_label $net metal3 $x1 [expr {$y2 - 0.4}] $x2 $y2
            } else {
                place_label $net metal3 $x1 $y1 $x2 [expr {$y1 + 0.4}]
            }
            set placed 1
            break
        }
        if {($layer eq "metal2" || $layer eq "metal1") && $x1 <= 0.001 && $x2 >= $width - 0.001} {
            place_label $net $layer 0.0 $y1 0.3 $y2
            set placed 1
            break
        }
    }
    if {!$placed} { error "port $net has no edge shape to label" }
}

select top cell
puts "SLICE [expr {$width}] x [format %.3f $height] um"
file mkdir build/layout
cd build/layout
save sram_column
gds write sram_column.gds
quit -noprompt
