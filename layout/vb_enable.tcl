source layout/primitives.tcl
file mkdir build/layout
cd build/layout

device vb_enable_n {w 0.75 l 3 nf 1}
device vb_enable_p {w 0.75 l 3 nf 1} pfet_01v8

load vb_enable

# CELL GEOMETRY
# Offsets from a cell origin, read from the generator's output: the contacts
# sit 0.145 um beyond the gate ends, and the gate contact bar runs above the
# diffusion.
set cells {
    vb_enable_n n 3 0.75
    vb_enable_p p 3 0.75
}
foreach {cell type length width} $cells {
    set contact_x($cell) [expr {$length / 2.0 + 0.145}]
    set contact_y($cell) [expr {$type eq "n" ? -0.155 : -0.18}]
    set bar_y($cell) [expr {$width / 2.0 + ($type eq "n" ? 0.12 : 0.14)}]
    set bar_end($cell) [expr {$length / 2.0 - 0.02}]
}

# FLOORPLAN
# One column of devices, nfets below and pfets above, with their contacts at
# the sides of the column. Nets run on metal2 tracks beside the column and
# reach the devices on metal1. Nets of one column only share a track position
# with a net of the other.
set pitch   2.5
set ring_x  6.0
set track_x(EN)   -2.6
set track_x(PG)   -3.3
set track_x(N1)   -3.3
set track_x(PC)   -4.0
set track_x(NR)   -4.0
set track_x(NG)   -4.7
set track_x(ARM)  2.6
set track_x(ARMB) 3.3
set track_x(IIN)  4.0
set track_x(NC)   4.7
foreach net [array names track_x] { set track_y($net) {} }

proc to_track {net x y} {
    global track_x track_y
    m1_join [expr {min($x, $track_x($net))}] [expr {max($x, $track_x($net))}] $y
    via1 $track_x($net) $y h
    lappend track_y($net) $y
}

# row: one device. left and right name the net of each contact (ring: the
# guard ring on that side), gate names a track on the side that it leaves by
# (left:NET, right:NET). Returns the height of the contact wires.
proc row {cell y left right gate} {
    global contact_x contact_y bar_y bar_end ring_x
    place $cell 0 $y
    set cy [expr {$y + $contact_y($cell)}]
    foreach side {-1 1} net [list $left $right] {
        set cx [expr {$side * $contact_x($cell)}]
        if {$net eq "ring"} {
            m1_join [expr {min($cx, $side * $ring_x)}] [expr {max($cx, $side * $ring_x)}] $cy
        } else {
            to_track $net $cx $cy
        }
    }
    lassign [split $gate :] side target
    set sign [expr {$side eq "left" ? -1 : 1}]
    to_track $target [expr {$sign * $bar_end($cell)}] [expr {$y + $bar_y($cell)}]
    return $cy
}

# NFET COLUMN
# The pull-downs, then the EN buffer's nfets at the top, next to its pfets.
set nfet_rows {
    vb_enable_n ring  NC    right:ARM
    vb_enable_n ring  IIN   right:ARM
    vb_enable_n NG    ring  right:ARM
    vb_enable_n NR    ring  right:ARM
    vb_enable_n N1    ring  right:ARM
    vb_enable_n ring  ARMB  right:ARM
    vb_enable_n ring  ARM   left:EN
}
set y 0.0
foreach {cell left right gate} $nfet_rows {
    set wire_y [row $cell $y $left $right $gate]
    if {$left eq "ring"} {set vss_y $wire_y}
    set top $y
    set y [expr {$y + $pitch}]
}
set nfet_bottom -1.7
set nfet_top [expr {$top + 1.7}]

# PFET COLUMN
# In its own n-well ring above the nfets: the EN buffer's pfets at the bottom,
# then the pull-ups of PG and PC.
set pfet_bottom [expr {$nfet_top + 2.0}]
set y [expr {$pfet_bottom + 1.9}]
set pfet_rows {
    vb_enable_p ring  ARM   left:EN
    vb_enable_p ring  ARMB  right:ARM
    vb_enable_p PG    ring  right:ARMB
    vb_enable_p PC    ring  right:ARMB
}
foreach {cell left right gate} $pfet_rows {
    set wire_y [row $cell $y $left $right $gate]
    if {$left eq "ring"} {set vdd_y $wire_y}
    set top $y
    set y [expr {$y + $pitch}]
}
set pfet_top [expr {$top + 1.7}]

# GUARD RINGS
# A substrate ring on VSS around the nfets and an n-well ring on VDD around the
# pfets. The contacts marked ring reach them on metal1.
ring 0 [expr {($nfet_bottom + $nfet_top) / 2.0}] [expr {2 * $ring_x}] [expr {$nfet_top - $nfet_bottom}] ptap
ring 0 [expr {($pfet_bottom + $pfet_top) / 2.0}] [expr {2 * $ring_x}] [expr {$pfet_top - $pfet_bottom}] ntap

# TRACKS
# Each net's track runs over its own wires, and its port label sits halfway.
foreach net [array names track_y] {
    if {[llength $track_y($net)] == 0} continue
    set ys [lsort -real $track_y($net)]
    set x $track_x($net)
    set low [expr {[lindex $ys 0] - 0.25}]
    set high [expr {[lindex $ys end] + 0.25}]
    rect metal2 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
    set label_y($net) [expr {($low + $high) / 2.0}]
}

# LABELS
# Ports in the schematic's order, then ARMB.
set outside [expr {0.6 - $ring_x}]
tag VDD metal1 $outside $vdd_y 1
tag VSS metal1 $outside $vss_y 1
foreach net {EN PG PC N1 NR NG IIN NC ARM} {
    tag $net metal2 $track_x($net) $label_y($net) 1
}
tag ARMB metal2 $track_x(ARMB) $label_y(ARMB)

finish vb_enable
quit -noprompt
