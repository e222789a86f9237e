source layout/primitives.tcl
file mkdir build/layout
cd build/layout

device vb_pmirror_mirror  {w 4 l 6 nf 1} pfet_01v8
device vb_pmirror_cascode {w 4 l 3 nf 1} pfet_01v8

load vb_pmirror

# CELL GEOMETRY
# Offsets from a cell origin, read from the generator's output.
set mirror_contact  3.145                 ;# contact metal, 3.03 to 3.26
set cascode_contact 1.645                 ;# contact metal, 1.53 to 1.76
set contact_y       -0.18                 ;# middle of the contact columns
set diff_bottom     -2.18
set gate_y          2.14                  ;# gate contact metal, 2.025 to 2.255

# FLOORPLAN
# One row of units, each a mirror device above its cascode. The single NC
# unit takes the centre, the diode pair flanks it and every other branch is
# placed symmetric about it, so all six branches share one centroid.
set units {
    DUMMY IIN NG NR N1 IIN PG NC PG IIN N1 NR NG IIN DUMMY
}
set unit_pitch 8.0
set mirror_y   0.0
set cascode_y  -5.5
set ring_x     62.0
set ring_top   3.6
set ring_bottom -12.6

# Routing tracks on metal2 (net, y). PG and PC run over the gate metal of
# their rows, VDD through the mirror sources, the branch outputs below.
set tracks {
    VDD -0.18   PG_GATE 2.14   PC -3.36
    PG -8.4   N1 -9.0   NR -9.6   NG -10.2   IIN -10.8   NC -11.4
}
foreach {net y} $tracks {
    set track_y($net) $y
    set track_x($net) {}
}

proc drop {net x y} {
    global track_y track_x
    set ty $track_y($net)
    set past [expr {$ty < $y ? -0.16 : 0.16}]
    m1_line $x $y [expr {$ty + $past}]
    via1 $x $ty
    lappend track_x($net) $x
}

proc on_track {net x {along v}} {
    global track_y track_x
    via1 $x $track_y($net) $along
    lappend track_x($net) $x
}

proc m2_line {x y1 y2} {
    rect metal2 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.16}] \
        [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.16}]
}

# UNITS
set centre [expr {([llength $units] - 1) / 2.0}]
foreach name $units index [lsearch -all $units *] {
    set x [expr {($index - $centre) * $unit_pitch}]
    place vb_pmirror_mirror $x $mirror_y
    place vb_pmirror_cascode $x $cascode_y
    set source_x [expr {$x - $mirror_contact}]
    set drain_x [expr {$x + $mirror_contact}]
    set output_x [expr {$x - $cascode_contact}]
    set inner_x [expr {$x + $cascode_contact}]

    if {$name eq "DUMMY"} {
        # every terminal of a dummy unit on VDD
        on_track VDD $source_x
        on_track VDD $drain_x
        via1 $x [expr {$mirror_y + $gate_y}] h
        via1 $x [expr {$cascode_y + $gate_y}] h
        via1 $output_x [expr {$cascode_y + $contact_y}]
        via1 $inner_x [expr {$cascode_y + $contact_y}]
        rect metal2 [expr {$output_x - 0.16}] [expr {$cascode_y + $contact_y - 0.16}] \
            [expr {$inner_x + 0.16}] [expr {$cascode_y + $contact_y + 0.16}]
        m2_line $x [expr {$cascode_y + $contact_y}] [expr {$mirror_y + $gate_y}]
        continue
    }

    # mirror source, gates
    on_track VDD $source_x
    on_track PG_GATE $x h
    on_track PC $x h

    # mirror drain to cascode source
    m1_line $drain_x [expr {$mirror_y + $diff_bottom + 0.1}] [expr {$cascode_y + $contact_y - 0.115}]
    m1_join $inner_x [expr {$drain_x + 0.115}] [expr {$cascode_y + $contact_y}]

    # cascode drain to its branch
    drop $name $output_x [expr {$cascode_y + $diff_bottom}]
}

# DIODE
# The diode drains reach the mirror gates by metal3 just inside the left dummy.
set column_x [expr {(0.5 - $centre) * $unit_pitch}]
rect metal3 [expr {$column_x - 0.15}] $track_y(PG) [expr {$column_x + 0.15}] $track_y(PG_GATE)
foreach net {PG PG_GATE} {
    via2 $column_x $track_y($net)
    lappend track_x($net) $column_x
}

# GUARD RING
# One n-well ring on VDD around the row. The VDD track ends on its metal1.
ring 0 [expr {($ring_top + $ring_bottom) / 2.0}] [expr {2 * $ring_x}] [expr {$ring_top - $ring_bottom}] ntap
foreach side {-1 1} {
    on_track VDD [expr {$side * $ring_x}]
}

# TRACKS
foreach {net y} $tracks {
    set xs [lsort -real $track_x($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.16}] \
        [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.16}]
}

# LABELS
tag VDD metal2 0 $track_y(VDD) 1
tag PG metal2 0 $track_y(PG_GATE) 1
tag PC metal2 0 $track_y(PC) 1
foreach net {N1 NR NG NC IIN} {
    tag $net metal2 [lindex $track_x($net) 0] $track_y($net) 1
}

finish vb_pmirror
quit -noprompt
