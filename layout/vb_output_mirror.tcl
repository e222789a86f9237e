source layout/primitives.tcl
file mkdir build/layout
cd build/layout

# Magic's load reads a cell left from an earlier run and paints over it, so the
# cells of this leaf are removed first when it is built on its own.
file delete {*}[glob -nocomplain vb_output_mirror*.mag]

device vb_output_mirror_unit    {w 4 l 6 nf 1}
device vb_output_mirror_cascode {w 2 l 1.5 nf 1}

load vb_output_mirror

# CELL GEOMETRY
# Offsets from a device origin, read from the generator's output.
set contact_x     3.145                  ;# mirror source and drain contacts
set diff_bottom   -2.155
set pad_y         2.12                   ;# gate contact metal of both devices
set pad_top       2.235
set cascode_dx    4.83                   ;# cascode origin from the mirror origin
set cascode_dy    1.0                    ;# gate pads of both devices level
set cascode_s     -0.895                 ;# cascode contacts from its origin
set cascode_d     1.05                   ;# drain riser, clear of the gate pad

# FLOORPLAN
# 26 by 6 units, a ring of dummy units around them, and a p+ strip below every
# row of units.
set columns  28
set rows     8
set pitch_x  9.6
set pitch_y  11.0
set strip_dy -3.0

proc origin_x {column} { global pitch_x columns; expr {($column - ($columns - 1) / 2.0) * $pitch_x - 1.36} }
proc origin_y {row} { global pitch_y rows; expr {($row - ($rows - 1) / 2.0) * $pitch_y} }

# Tracks on metal2, from the row origin. IIN runs over the mirror gate pads
# and the switched CG lines further up, with NC between CG3 and CG4, because
# those two switch in opposite directions from code 15 to 16. Less of the
# charge that a code change dumps then couples into IIN and NC, where it
# settles slowest.
set track_dy {IIN 2.12 CG0 4.1 CG1 4.7 CG2 5.3 CG3 5.9 NC 6.5 CG4 7.1}

# The outputs run on metal3 over the units, each taken from its cascode drain
# contact by a stacked via, between VSS tracks on metal3 and over a VSS plane
# on metal2 that covers the mirror gates. No output wire passes under IIN or
# beside a gate line. Magic counts fringe from a metal3 wire to IIN across the
# plane's edge out to 8 um, so IOUTA keeps 1.2 um below the plane's top with a
# VSS cover between it and IIN. The cover also ties the metal2 VSS track that
# keeps IIN apart from the CG lines.

# The plane is cut in two, because metal2 over 3 um wide needs 0.28 um to its
# neighbours.
set output_dy {IOUTA 0.6 IOUTB -0.7}
set shield_dy  {-0.05 -1.35}             ;# VSS tracks between and below the outputs
set cover_dy   {1.1 3.06}                ;# VSS cover over IIN, metal3
set guard_dy   2.9                       ;# VSS track between IIN and CG0, metal2
set plane_dy   {-1.14 1.82}              ;# 0.14 um below the IIN track
set lower_dy   {-2.7 -1.28}              ;# rest of the mirror gates

# Ties to VSS: the plane to the mirror source contacts, and each metal3 VSS
# shape down to the plane.
set plane_tie_dy  {1.25 -1.5}
set shield_tie_dy {-0.05 -1.55}
set cover_tie_dy  1.5
set drain_via  0.895                     ;# cascode drain contact from its origin
set drain_bottom -0.155

# UNIT PLAN
# Active cells are (i, j) with i from 0 to 25 and j from 0 to 5. The input
# units fill the middle two rows between i = 4 and 21. Output A takes the
# cells with i + j even and output B those with i + j odd, so A and B alternate
# in every row. Each A group takes cells in pairs placed point-symmetric about
# the centre, and B is A mirrored about the vertical axis.
set units {FIX 29 B4 16 B3 8 B2 4 B1 2 B0 1}
set last_i 25
set last_j 5

proc input_cell {i j} { expr {($j == 2 || $j == 3) && $i >= 4 && $i <= 21} }

# FIX and B0 have odd counts, so they split one pair beside the input block.
# B0 of A sits at (13, 1) and the odd FIX unit of A at (12, 4), and B takes
# their mirror images. The B0 units of A and B are thus neighbours, half a
# pitch either side of the centre line and one and a half rows below centre.
set split_cell {13 1}

set pairs {}
for {set j 0} {$j <= 2} {incr j} {
    for {set i 0} {$i <= $last_i} {incr i} {
        if {($i + $j) % 2 || [input_cell $i $j] || [list $i $j] eq $split_cell} continue
        lappend pairs [list $i $j]
    }
}
set pairs [lsort -integer -index 0 $pairs]

# Pairs go to the groups in turn, each group taking the next pair when it has
# fallen furthest behind its share, so every group spreads along the rows. A
# pair that no group takes is drawn as dummy units.
set demand {}
foreach {group count} $units {
    if {$group ne "B0"} { dict set demand $group [expr {$count / 2}] }
}
set total 0
dict for {group count} $demand { incr total $count }
foreach group [dict keys $demand] { set given($group) 0 }
set step 0
foreach cell $pairs {
    incr step
    set best ""
    set lag -1
    dict for {group count} $demand {
        if {$given($group) >= $count} continue
        set behind [expr {double($count) * $step / $total - $given($group)}]
        if {$behind > $lag} { set lag $behind; set best $group }
    }
    if {$best eq ""} continue
    incr given($best)
    lassign $cell i j
    set group_of($i,$j) $best
    set group_of([expr {$last_i - $i}],[expr {$last_j - $j}]) $best
}
lassign $split_cell i j
if {[dict get $units B0]} { set group_of($i,$j) B0 }
if {[dict get $units FIX] % 2} { set group_of([expr {$last_i - $i}],[expr {$last_j - $j}]) FIX }

# cell_nets gives the cascode gate and drain of a cell, or nothing for a dummy.
proc cell_nets {i j} {
    global last_i last_j group_of
    if {$i < 0 || $i > $last_i || $j < 0 || $j > $last_j} { return {} }
    if {[input_cell $i $j]} { return {NC IIN} }
    if {($i + $j) % 2 == 0} {
        set key $i,$j
        set drain IOUTA
    } else {
        set key [expr {$last_i - $i}],$j
        set drain IOUTB
    }
    if {![info exists group_of($key)]} { return {} }
    set group $group_of($key)
    set gate [expr {$group eq "FIX" ? "NC" : "CG[string index $group 1]"}]
    return [list $gate $drain]
}

# STRIPS AND RING
# Every row of units has a p+ strip on VSS below it, 11 um apart, so every
# n-diffusion lies within 8 um of a tap. The strips end in the ring.
set left_edge   [expr {[origin_x 0] - 3.29}]
set right_edge  [expr {[origin_x [expr {$columns - 1}]] + 6.0}]
set ring_left   [expr {$left_edge - 9.0}]
set ring_right  [expr {$right_edge + 4.0}]
set ring_bottom [expr {[origin_y 0] + $strip_dy - 2.0}]
set ring_top    [expr {[origin_y [expr {$rows - 1}]] + $pitch_y + $strip_dy}]

proc strip {y} {
    global ring_left ring_right
    rect psd $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
    rect psc [expr {$ring_left + 1.0}] [expr {$y - 0.085}] [expr {$ring_right - 1.0}] [expr {$y + 0.085}]
    rect li $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
    rect metal1 $ring_left [expr {$y - 0.17}] $ring_right [expr {$y + 0.17}]
    for {set x [expr {$ring_left + 1.5}]} {$x < $ring_right - 1.0} {set x [expr {$x + 1.0}]} {
        square mcon $x $y 0.17
    }
}

for {set row 0} {$row < $rows} {incr row} {
    strip [expr {[origin_y $row] + $strip_dy}]
}
ring [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}] \
    [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}]

# UNITS
# A unit is the mirror device with its cascode beside it, drain of the one
# joined to the source of the other. net_x collects the via positions of
# every track.
# Risers are as wide as a via1 pad, because a pad that steps out of a narrower
# riser next to the cascode drain contact leaves a metal1 notch under 0.14 um.
proc riser {x y1 y2} { rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

proc unit {column row nets} {
    global contact_x diff_bottom pad_y pad_top cascode_dx cascode_dy cascode_s cascode_d
    global strip_dy track_dy output_dy drain_via net_x stacks
    set x [origin_x $column]
    set y [origin_y $row]
    set cx [expr {$x + $cascode_dx}]
    set cy [expr {$y + $cascode_dy}]
    set strip_y [expr {$y + $strip_dy}]
    place vb_output_mirror_unit $x $y
    place vb_output_mirror_cascode $cx $cy
    rect metal1 [expr {$x + $contact_x - 0.115}] [expr {$y + 0.2}] [expr {$cx + $cascode_s + 0.115}] [expr {$y + 0.8}]
    m1_line [expr {$x - $contact_x}] $strip_y [expr {$y + $diff_bottom}]
    set drain_x [expr {$cx + $cascode_d}]

    if {$nets eq ""} {
        # dummy: every terminal to the strip
        rect metal1 [expr {$x - $contact_x - 0.115}] [expr {$y + 1.7}] [expr {$x - 2.9}] [expr {$y + $pad_top}]
        m1_line [expr {$x + $contact_x}] $strip_y [expr {$y + $diff_bottom}]
        riser $drain_x $strip_y [expr {$y + $pad_top}]
        rect metal1 [expr {$cx + 0.6}] [expr {$y + $pad_top - 0.23}] [expr {$drain_x + 0.13}] [expr {$y + $pad_top}]
        return
    }

    via1 $x [expr {$y + $pad_y}] h
    lappend net_x($row,IIN) $x
    lassign $nets gate drain
    set risers [list $gate $cx [expr {$y + $pad_top}]]
    if {[dict exists $output_dy $drain]} {
        lappend stacks($row,$drain) [expr {$cx + $drain_via}]
    } else {
        lappend risers $drain $drain_x $cy
    }
    foreach {net riser_x from} $risers {
        set track_y [expr {$y + [dict get $track_dy $net]}]
        riser $riser_x $from [expr {$track_y + 0.16}]
        via1 $riser_x $track_y
        lappend net_x($row,$net) $riser_x
    }
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        unit $column $row [cell_nets [expr {$column - 1}] [expr {$row - 1}]]
    }
}

# COLUMNS
# One metal3 column a net beside the array joins the row tracks: the gate
# lines on the left, the outputs on the right.
set column_x {}
set k 0
foreach net {IIN NC CG4 CG3 CG2 CG1 CG0} {
    dict set column_x $net [expr {$left_edge - 1.5 - $k}]
    incr k
}

dict for {net x} $column_x {
    set ys {}
    for {set row 1} {$row < $rows - 1} {incr row} {
        if {![info exists net_x($row,$net)]} continue
        set y [expr {[origin_y $row] + [dict get $track_dy $net]}]
        set xs [lsort -real [concat $net_x($row,$net) $x]]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.16}]
        via2 $x $y
        lappend ys $y
    }
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.5}]
    set label_y($net) [expr {[lindex $ys 0] - 0.35}]
}

# OUTPUTS
# Each row has its plane with a hole round every output via, landing on the
# source contact of every unit, and its metal3 tracks over it. On the right the
# outputs meet their metal3 columns with a VSS column between them, IOUTB
# passing under the IOUTA column on metal2.
proc clear {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    erase $layer
}
proc m3_track {x1 x2 y} { rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc m2_pad {x y} { rect metal2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}] }

set output_column_x [dict create IOUTA [expr {$right_edge + 1.0}] IOUTB [expr {$right_edge + 3.0}]]
set shield_column_x [expr {$right_edge + 2.0}]
set row_left   [expr {[origin_x 0] - 3.6}]
set row_right  [expr {$right_edge + 0.55}]      ;# 0.3 um short of the IOUTA column
set plane_right [expr {$right_edge - 0.3}]
set drop_x     [expr {$right_edge + 0.3}]       ;# IOUTB from metal3 to metal2
set shield_ys  {}
set output_ys  {IOUTA {} IOUTB {}}

for {set row 1} {$row < $rows - 1} {incr row} {
    set y [origin_y $row]
    lassign $plane_dy plane_bottom plane_top
    lassign $cover_dy cover_bottom cover_top
    set low_y [expr {$y + [dict get $output_dy IOUTB]}]

    # plane, with an arm under the VSS column above the IOUTB wire
    rect metal2 $row_left [expr {$y + $plane_bottom}] $plane_right [expr {$y + $plane_top}]
    rect metal2 $row_left [expr {$y + [lindex $lower_dy 0]}] $plane_right [expr {$y + [lindex $lower_dy 1]}]
    rect metal2 $plane_right [expr {$low_y + 0.4}] [expr {$shield_column_x + 0.25}] [expr {$y + $plane_top}]
    dict for {net dy} $output_dy {
        foreach x $stacks($row,$net) {
            clear metal2 [expr {$x - 0.39}] [expr {$y + $dy - 0.3}] [expr {$x + 0.39}] [expr {$y + $dy + 0.3}]
        }
    }
    for {set column 0} {$column < $columns} {incr column} {
        set x [origin_x $column]
        foreach dy $plane_tie_dy {
            via1 [expr {$x - $contact_x}] [expr {$y + $dy}]
        }
        foreach dy [concat $shield_tie_dy $cover_tie_dy $guard_dy] {
            via2 $x [expr {$y + $dy}]
        }
    }

    # output stacks and tracks
    dict for {net dy} $output_dy {
        set track_y [expr {$y + $dy}]
        foreach x $stacks($row,$net) {
            if {$dy < $drain_bottom} {
                rect metal1 [expr {$x - 0.13}] [expr {$y + $drain_bottom}] [expr {$x + 0.13}] [expr {$track_y - 0.16}]
            }
            via1 $x $track_y
            m2_pad $x $track_y
            via2 $x $track_y
        }
        set first [expr {[tcl::mathfunc::min {*}$stacks($row,$net)] - 0.17}]
        set last [expr {$net eq "IOUTA" ? [dict get $output_column_x IOUTA] : $drop_x}]
        m3_track $first [expr {$last + 0.15}] $track_y
        dict lappend output_ys $net $track_y
    }
    via2 $drop_x $low_y
    rect metal2 [expr {$drop_x - 0.25}] [expr {$low_y - 0.16}] [expr {[dict get $output_column_x IOUTB] + 0.25}] [expr {$low_y + 0.16}]
    via2 [dict get $output_column_x IOUTB] $low_y

    # VSS tracks and cover
    foreach dy $shield_dy {
        m3_track $row_left $row_right [expr {$y + $dy}]
    }
    rect metal3 $row_left [expr {$y + $cover_bottom}] $row_right [expr {$y + $cover_top}]
    rect metal2 $row_left [expr {$y + $guard_dy - 0.16}] $row_right [expr {$y + $guard_dy + 0.16}]
    via2 $shield_column_x [expr {$y + 1.3}]
    lappend shield_ys [expr {$y + 1.3}]
}

dict for {net x} $output_column_x {
    set ys [dict get $output_ys $net]
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.5}]
    dict set column_x $net $x
    set label_y($net) [expr {[lindex $ys 0] - 0.35}]
}
rect metal3 [expr {$shield_column_x - 0.15}] [expr {[lindex $shield_ys 0] - 0.5}] \
    [expr {$shield_column_x + 0.15}] [expr {[lindex $shield_ys end] + 0.5}]

# LABELS
# Ports in the order of the subcircuit.
tag VSS metal1 0 [expr {[origin_y 1] + $strip_dy}] 1
foreach net {IIN NC CG4 CG3 CG2 CG1 CG0 IOUTA IOUTB} {
    tag $net metal3 [dict get $column_x $net] $label_y($net) 1
}

finish vb_output_mirror
quit -noprompt
