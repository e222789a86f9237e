source layout/primitives.tcl
file mkdir build/layout
cd build/layout

device vb_startup_unit    {w 2 l 14 nf 1}
device vb_startup_clamp_n {w 2 l 6 nf 1}
device vb_startup_pullup  {w 0.75 l 16 nf 1} pfet_01v8
device vb_startup_clamp_p {w 2 l 6 nf 1} pfet_01v8
device vb_startup_cascode {w 2 l 3 nf 1} pfet_01v8
device vb_startup_series  {w 2 l 1.5 nf 1} pfet_01v8
device vb_startup_arm     {w 0.75 l 3 nf 1}

load vb_startup

# CELL GEOMETRY
# Offsets from a cell origin, read from the generator's output: the contacts
# sit 0.145 um beyond the gate ends, and the gate contact bar runs above the
# diffusion.
set cells {
    vb_startup_unit    n 14 2
    vb_startup_clamp_n n 6  2
    vb_startup_pullup  p 16 0.75
    vb_startup_clamp_p p 6  2
    vb_startup_cascode p 3  2
    vb_startup_series  p 1.5 2
    vb_startup_arm     n 3  0.75
}
foreach {cell type length width} $cells {
    set contact_x($cell) [expr {$length / 2.0 + 0.145}]
    set contact_y($cell) [expr {$type eq "n" ? -0.155 : -0.18}]
    set contact_top($cell) [expr {$contact_y($cell) + $width / 2.0}]
    set bar_y($cell) [expr {$width / 2.0 + ($type eq "n" ? 0.12 : 0.14)}]
    set bar_end($cell) [expr {$length / 2.0 - 0.02}]
}

# FLOORPLAN
# One column of devices with their contacts at the sides of the column. Nets
# run on metal2 tracks beside the column and reach the devices on metal1. A net
# with a track on each side (VU) takes the one on the contact's side, and a
# metal3 bridge joins the two.
set pitch   3.0
set ring_x  13.1
set track_x(S)    -9.0
set track_x(s2)   -9.0
set track_x(PG)   -9.7
set track_x(OFF)  -10.4
set track_x(PC)   -11.1
set track_x(VU)   {-11.8 9.7}
set track_x(s1)   9.0
set track_x(s3)   9.0
set track_x(copy) 9.0
set track_x(NR)   9.7
set track_x(c1)   10.4
set track_x(ARM)  11.1
foreach net [array names track_x] {
    foreach x $track_x($net) { set track_y($net,$x) {} }
}

proc track_of {net x} {
    global track_x
    foreach track $track_x($net) {
        if {$track * $x > 0} { return $track }
    }
    error "no track of $net on the side of x = $x"
}

proc to_track {net x y} {
    global track_y
    set track [track_of $net $x]
    m1_join [expr {min($x, $track)}] [expr {max($x, $track)}] $y
    via1 $track $y h
    lappend track_y($net,$track) $y
}

proc bridge {net y} {
    global track_x track_y
    lassign $track_x($net) left right
    rect metal3 [expr {$left - 0.17}] [expr {$y - 0.17}] [expr {$right + 0.17}] [expr {$y + 0.17}]
    foreach x [list $left $right] {
        square metal2 $x $y 0.46
        via2 $x $y
        lappend track_y($net,$x) $y
    }
}

# row: one device. left and right name the net of each contact (ring: the
# guard ring on that side), gate names a track (left:NET, right:NET) or ties the
# gate bar to one contact (diode:left, diode:right). Returns the height of the
# contact wires.
proc row {cell y left right gate} {
    global contact_x contact_y contact_top bar_y bar_end ring_x
    place $cell 0 $y
    set cy [expr {$y + $contact_y($cell)}]
    set by [expr {$y + $bar_y($cell)}]
    foreach side {-1 1} net [list $left $right] {
        set cx [expr {$side * $contact_x($cell)}]
        if {$net eq "ring"} {
            m1_join [expr {min($cx, $side * $ring_x)}] [expr {max($cx, $side * $ring_x)}] $cy
        } else {
            to_track $net $cx $cy
        }
    }
    lassign [split $gate :] kind target
    if {$kind eq "diode"} {
        set sign [expr {$target eq "left" ? -1 : 1}]
        set cx [expr {$sign * $contact_x($cell)}]
        rect metal1 [expr {$cx + $sign * 0.115}] [expr {$y + $contact_top($cell) - 0.05}] \
            [expr {$sign * ($bar_end($cell) - 0.08)}] [expr {$by + 0.115}]
    } else {
        set sign [expr {$kind eq "left" ? -1 : 1}]
        to_track $target [expr {$sign * $bar_end($cell)}] $by
    }
    return $cy
}

# NFET COLUMN
# The kick diodes, the two kick devices and XD side by side, XD in the centre,
# since the kick is their ratio. The sense chain below, the hold device XI and
# the clamp diode above, both in the clamp's cell, then the OFF pull-down XOD.
# The slot of the eighth diode, taken out for a stronger kick, stays empty, so
# the block keeps its outline and the top its routes.
set nfet_rows {
    vb_startup_unit    ring  s3    right:NR
    vb_startup_unit    s2    s3    right:NR
    vb_startup_unit    s2    s1    right:NR
    vb_startup_unit    S     s1    right:NR
    vb_startup_unit    S     ring  diode:left
    vb_startup_unit    S     ring  diode:left
    vb_startup_unit    S     ring  diode:left
    vb_startup_unit    S     ring  diode:left
    vb_startup_unit    PC    ring  left:S
    vb_startup_unit    OFF   ring  left:S
    vb_startup_unit    PG    ring  left:S
    vb_startup_unit    S     ring  diode:left
    vb_startup_unit    S     ring  diode:left
    vb_startup_unit    S     ring  diode:left
    empty              -     -     -
    vb_startup_clamp_n OFF   NR    left:PC
    vb_startup_clamp_n OFF   c1    diode:right
    vb_startup_arm     OFF   ring  right:ARM
}
set y 0.0
foreach {cell left right gate} $nfet_rows {
    if {$cell eq "empty"} {
        set y [expr {$y + $pitch}]
        continue
    }
    set wire_y [row $cell $y $left $right $gate]
    if {$left eq "ring"} {set vss_y $wire_y}
    set top $y
    set y [expr {$y + $pitch}]
}
set nfet_bottom -2.2
set nfet_top [expr {$top + 2.5}]

# PFET COLUMN
# In its own n-well ring above the nfets. The series switch XE at the bottom,
# next to ARM, then the latch copy XM and its cascode XMC, the clamp and the
# pull-up at the top. XE feeds the clamp and the pull-up through VU.
set pfet_bottom [expr {$nfet_top + 2.0}]
set y [expr {$pfet_bottom + 2.2}]
set pfet_rows {
    vb_startup_series  VU    ring  right:ARM
    vb_startup_cascode OFF   copy  left:PC
    vb_startup_clamp_p ring  copy  left:PG
    vb_startup_clamp_p VU    c1    diode:right
    vb_startup_pullup  S     VU    left:OFF
}
foreach {cell left right gate} $pfet_rows {
    set wire_y [row $cell $y $left $right $gate]
    if {$left eq "ring"} {set vdd_y $wire_y}
    set top $y
    set y [expr {$y + $pitch}]
}
set pfet_top [expr {$top + 1.8}]
bridge VU [expr {$top - $pitch / 2.0}]

# GUARD RINGS
# A substrate ring on VSS around the nfets and an n-well ring on VDD around the
# pfets. The contacts marked ring reach them on metal1.
ring 0 [expr {($nfet_bottom + $nfet_top) / 2.0}] [expr {2 * $ring_x}] [expr {$nfet_top - $nfet_bottom}] ptap
ring 0 [expr {($pfet_bottom + $pfet_top) / 2.0}] [expr {2 * $ring_x}] [expr {$pfet_top - $pfet_bottom}] ntap

# TRACKS
foreach key [array names track_y] {
    if {[llength $track_y($key)] == 0} continue
    set ys [lsort -real $track_y($key)]
    set x [lindex [split $key ,] 1]
    rect metal2 [expr {$x - 0.16}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.16}] [expr {[lindex $ys end] + 0.25}]
}

# NG
# The block has no device on NG. A piece of metal2 carries its port so that the
# cell keeps the schematic's ports.
rect metal2 [expr {$track_x(c1) - 0.16}] 0.0 [expr {$track_x(c1) + 0.16}] 2.0

# LABELS
# Ports in the schematic's order, then the nets that the startup bench probes.
set between [expr {$nfet_top + 1.0}]
set outside [expr {0.6 - $ring_x}]
tag VDD metal1 $outside $vdd_y 1
tag VSS metal1 $outside $vss_y 1
tag PG metal2 $track_x(PG) $between 1
tag PC metal2 $track_x(PC) $between 1
tag NR metal2 $track_x(NR) [expr {($nfet_bottom + $nfet_top) / 2.0}] 1
tag NG metal2 $track_x(c1) 1.0 1
tag ARM metal2 $track_x(ARM) $between 1
tag OFF metal2 $track_x(OFF) $between 1
tag S metal2 $track_x(S) $between
tag VU metal2 [lindex $track_x(VU) 0] [expr {$pfet_bottom + 2.2}]

finish vb_startup
quit -noprompt
