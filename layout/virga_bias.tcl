source layout/primitives.tcl
file mkdir build/layout
cd build/layout

# Magic's load reads a cell left from an earlier run and paints over it.
file delete -force virga_bias.mag

proc fail {message} {
    puts "Error: $message"
    quit -noprompt
}

# LEAVES
# Each leaf comes from its own drawing in build/layout: its size from the cell
# and its ports from the labels of its .mag, so a leaf that grows moves the
# floorplan and its routes with it.
proc leaf_box {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value / 200.0}}]
}

proc leaf_labels {cell} {
    set handle [open $cell.mag]
    set labels {}
    while {[gets $handle line] >= 0} {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - layer x1 y1 x2 y2 - name
            dict set labels $name [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        }
    }
    close $handle
    return $labels
}

proc leaf_rects {cell layers} {
    set handle [open $cell.mag]
    set rects {}
    set layer ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line - layer]} continue
        if {[lindex $line 0] eq "rect" && $layer in $layers} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value / 200.0}}]
        }
    }
    close $handle
    return $rects
}

# Leaf box and points as placed: h mirrors left to right, 270 turns a quarter
# anticlockwise (Magic's 270).
proc turned {box orient} {
    lassign $box x1 y1 x2 y2
    switch -- $orient {
        ""  { list $x1 $y1 $x2 $y2 }
        h   { list [expr {-$x2}] $y1 [expr {-$x1}] $y2 }
        270 { list [expr {-$y2}] $x1 [expr {-$y1}] $x2 }
    }
}

proc to_top {cell x y} {
    global origin orient
    lassign $origin($cell) ox oy
    switch -- $orient($cell) {
        ""  { list [expr {$ox + $x}] [expr {$oy + $y}] }
        h   { list [expr {$ox - $x}] [expr {$oy + $y}] }
        270 { list [expr {$ox - $y}] [expr {$oy + $x}] }
    }
}

# pin_at: a port label of a leaf moved by (dx, dy) along its own wire, in the
# leaf's coordinates, returned in the top's
proc pin_at {cell name {dx 0} {dy 0}} {
    global labels
    if {![dict exists $labels($cell) $name]} { fail "$cell has no label $name" }
    lassign [dict get $labels($cell) $name] x y
    to_top $cell [expr {$x + $dx}] [expr {$y + $dy}]
}

# ring_point: where the guard ring on the right side of a turned leaf (its
# upper side as placed) meets the row of a supply label, which marks the wire
# from a device to that ring. The kit's ring is drawn 0.265 um inside the box.
proc ring_point {cell name} {
    global labels own_box
    lassign [dict get $labels($cell) $name] x y
    to_top $cell [expr {[lindex $own_box($cell) 2] - 0.265}] $y
}

set leaves {
    vb_output_mirror h
    vb_core          {}
    vb_pmirror       {}
    vb_startup       270
    vb_cascode_bias  {}
    vb_trim_switch   {}
    vb_enable        270
}
foreach {cell turn} $leaves {
    set orient($cell) $turn
    set own_box($cell) [leaf_box $cell]
    set extent($cell) [turned $own_box($cell) $turn]
    set labels($cell) [leaf_labels $cell]
    lassign $extent($cell) x1 y1 x2 y2
    set width($cell) [expr {$x2 - $x1}]
    set height($cell) [expr {$y2 - $y1}]
}

load virga_bias

proc put {cell left bottom} {
    global origin extent orient
    lassign $extent($cell) x1 y1
    set ox [expr {$left - $x1}]
    set oy [expr {$bottom - $y1}]
    set origin($cell) [list $ox $oy]
    place $cell $ox $oy $orient($cell)
}

proc left {cell} { global origin extent; expr {[lindex $origin($cell) 0] + [lindex $extent($cell) 0]} }
proc right {cell} { global origin extent; expr {[lindex $origin($cell) 0] + [lindex $extent($cell) 2]} }
proc bottom {cell} { global origin extent; expr {[lindex $origin($cell) 1] + [lindex $extent($cell) 1]} }
proc top {cell} { global origin extent; expr {[lindex $origin($cell) 1] + [lindex $extent($cell) 3]} }

# FLOORPLAN
# From the edge inwards: the VSS ring over the p+ tap ring, the VDD ring, then
# the leaves. Three rows: the output mirror, turned so that its gate lines face
# the trim switch, along the bottom; vb_core and vb_pmirror above it, tops
# level; on top the enable leaf and the start-up leaf side by side from the
# left, so that ARM and OFF stay short, then the cascode bias, and the trim
# switch at the right. Channel 2 between the upper rows holds the bus of the
# nets that set the current, channel 3 above the top row the trim and enable
# lines.
set ring_width  1.5
set vdd_inner   3.6                      ;# inner edge of the VDD ring from the edge
set margin      4.6                      ;# edge to the leaves
set spacing     3.0                      ;# between leaves in a row
set pitch       1.0                      ;# channel tracks
set track_width 0.4

set macro_width [expr {2 * $margin + $width(vb_output_mirror)}]
put vb_output_mirror $margin $margin

set row1_bottom [expr {[top vb_output_mirror] + 2.0}]
set row1_height [expr {max($height(vb_core), $height(vb_pmirror))}]
set row1_top [expr {$row1_bottom + $row1_height}]
put vb_core $margin $row1_bottom
put vb_pmirror [expr {[right vb_core] + $spacing}] [expr {$row1_top - $height(vb_pmirror)}]

set bus {VDD N1 NR NG PG PC NC IIN}
set bus_bottom [expr {$row1_top + 1.2}]
foreach net $bus index [lsearch -all $bus *] {
    set track_y($net) [expr {$bus_bottom + $index * $pitch}]
}
set row2_bottom [expr {$bus_bottom + ([llength $bus] - 1) * $pitch + 1.2}]

put vb_enable $margin $row2_bottom
put vb_startup [expr {[right vb_enable] + $spacing}] $row2_bottom
put vb_cascode_bias [expr {[right vb_startup] + $spacing}] $row2_bottom
put vb_trim_switch [expr {$macro_width - $margin - $width(vb_trim_switch)}] $row2_bottom
set row2_height [expr {max($height(vb_startup), $height(vb_cascode_bias), $height(vb_trim_switch), $height(vb_enable))}]
set row2_top [expr {$row2_bottom + $row2_height}]

set lines {EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ARM OFF}
set lines_bottom [expr {$row2_top + 1.2}]
foreach net $lines index [lsearch -all $lines *] {
    set track_y($net) [expr {$lines_bottom + $index * $pitch}]
}
set macro_height [expr {$lines_bottom + ([llength $lines] - 1) * $pitch + 1.0 + $vdd_inner}]
set W $macro_width
set H $macro_height

# WIRES
# Horizontal runs on metal3 outside the leaves, vertical runs on metal4, which
# no leaf uses, so a metal4 wire may cross any leaf.
proc m3_run {x1 x2 y} {
    global track_width
    set h [expr {$track_width / 2.0}]
    rect metal3 [expr {min($x1, $x2) - 0.25}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.25}] [expr {$y + $h}]
}
proc m4_run {x y1 y2} {
    rect metal4 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

# drop: from a point on a leaf's wire of metal "level" up to metal4, then on
# metal4 to a channel track, where a via3 lands on the track
proc drop {point level along net} {
    global track_y
    lassign $point x y
    if {$level < 4} { stack $x $y $level 4 $along }
    m4_run $x $y $track_y($net)
    stack $x $track_y($net) 3 4
    lappend ::track_x($net) $x
}

# RINGS
# VSS outside, VDD inside, each with metal3 sides along the bottom and top and
# metal4 sides left and right, joined by via3 in the corners.
proc ring_of {inner outer} {
    global W H
    foreach y1 [list $inner [expr {$H - $outer}]] {
        rect metal3 $inner $y1 [expr {$W - $inner}] [expr {$y1 + $outer - $inner}]
    }
    foreach x1 [list $inner [expr {$W - $outer}]] {
        rect metal4 $x1 $inner [expr {$x1 + $outer - $inner}] [expr {$H - $inner}]
    }
    foreach x1 [list $inner [expr {$W - $outer}]] {
        foreach y1 [list $inner [expr {$H - $outer}]] {
            rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x1 + $outer - $inner - 0.2}] [expr {$y1 + $outer - $inner - 0.2}]
        }
    }
}
ring_of 0.0 $ring_width
ring_of [expr {$vdd_inner - $ring_width}] $vdd_inner
set vss_mid [expr {$ring_width / 2.0}]
set vdd_mid [expr {$vdd_inner - $ring_width / 2.0}]

# p+ tap ring under the VSS ring, tied to it every 10 um. On the right the ties
# stop below channel 3, where the trim and enable lines cross on metal3.
ring [expr {$W / 2.0}] [expr {$H / 2.0}] [expr {$W - $ring_width}] [expr {$H - $ring_width}]
for {set x 10.0} {$x < $W - 5.0} {set x [expr {$x + 10.0}]} {
    stack $x $vss_mid 1 3 h
    stack $x [expr {$H - $vss_mid}] 1 3 h
}
for {set y 10.0} {$y < $H - 5.0} {set y [expr {$y + 10.0}]} {
    stack $vss_mid $y 1 4 v
    if {$y < $row2_top} { stack [expr {$W - $vss_mid}] $y 1 4 v }
}

# PLACEMENT CHECKS
# The bit lines run down to the output mirror's gate columns beside vb_pmirror.
if {[right vb_pmirror] + 3.0 > [lindex [pin_at vb_output_mirror CG4] 0]} {
    fail "vb_pmirror reaches the bit lines beside it"
}
if {[right vb_cascode_bias] + $spacing > [left vb_trim_switch]} { fail "the top row does not fit" }

# VSS INTO THE LEAVES
# Metal1 bridges from the guard rings of vb_core and vb_output_mirror to the
# tap ring, under the VDD ring.
set core_ring [expr {[left vb_core] + 0.265}]
foreach fraction {0.2 0.5 0.8} {
    set y [expr {[bottom vb_core] + $fraction * $height(vb_core)}]
    rect metal1 $vss_mid [expr {$y - 0.25}] $core_ring [expr {$y + 0.25}]
}
set om_ring_bottom [expr {[bottom vb_output_mirror] + 0.265}]
set om_ring_left [expr {[left vb_output_mirror] + 0.265}]
set om_ring_right [expr {[right vb_output_mirror] - 0.265}]
foreach fraction {0.1 0.3 0.5 0.7 0.9} {
    set x [expr {[left vb_output_mirror] + $fraction * $width(vb_output_mirror)}]
    rect metal1 [expr {$x - 0.25}] $vss_mid [expr {$x + 0.25}] $om_ring_bottom
    set y [expr {[bottom vb_output_mirror] + $fraction * $height(vb_output_mirror)}]
    rect metal1 $vss_mid [expr {$y - 0.25}] $om_ring_left [expr {$y + 0.25}]
    rect metal1 $om_ring_right [expr {$y - 0.25}] [expr {$W - $vss_mid}] [expr {$y + 0.25}]
}

# TAP STRIP UNDER VB_PMIRROR
# vb_pmirror has no substrate tap of its own, so a p+ strip runs below its well
# and joins the guard ring of vb_core.
set strip_y [expr {[bottom vb_pmirror] - 1.6}]
set strip_left [expr {[right vb_core] - 0.265}]
set strip_right [expr {[right vb_pmirror] + 1.0}]
rect psd [expr {$strip_left - 0.085}] [expr {$strip_y - 0.085}] $strip_right [expr {$strip_y + 0.085}]
rect psc [expr {$strip_left + 1.0}] [expr {$strip_y - 0.085}] [expr {$strip_right - 1.0}] [expr {$strip_y + 0.085}]
rect li [expr {$strip_left - 0.085}] [expr {$strip_y - 0.085}] $strip_right [expr {$strip_y + 0.085}]
rect metal1 [expr {$strip_left - 0.115}] [expr {$strip_y - 0.17}] $strip_right [expr {$strip_y + 0.17}]
for {set x [expr {$strip_left + 1.5}]} {$x < $strip_right - 1.0} {set x [expr {$x + 1.0}]} {
    square mcon $x $strip_y 0.17
}

# VDD INTO THE LEAVES
# The lowest track of channel 2 is VDD, from one side of the ring to the other.
m3_run $vdd_mid [expr {$W - $vdd_mid}] $track_y(VDD)
foreach x [list $vdd_mid [expr {$W - $vdd_mid}]] {
    stack $x $track_y(VDD) 3 4
}
drop [pin_at vb_core VDD -50.5] 2 h VDD
drop [pin_at vb_pmirror VDD 54.5] 2 h VDD

# strap: metal4 from the top side of a ring down to a point of a leaf's ring
# or rail of metal "level"
proc strap {net point level along} {
    global H vss_mid vdd_mid
    lassign $point x y
    set ring_y [expr {$H - ($net eq "VSS" ? $vss_mid : $vdd_mid)}]
    stack $x $ring_y 3 4
    m4_run $x $ring_y $y
    if {$level < 4} { stack $x $y $level 4 $along }
}
strap VDD [ring_point vb_startup VDD] 1 h
strap VSS [ring_point vb_startup VSS] 1 h
strap VDD [ring_point vb_enable VDD] 1 h
strap VSS [ring_point vb_enable VSS] 1 h
strap VDD [pin_at vb_cascode_bias VDD -5.0] 1 h
strap VSS [pin_at vb_cascode_bias VSS 9.0 3.6] 1 v
strap VDD [pin_at vb_trim_switch VDD 10.5] 3 h
strap VSS [pin_at vb_trim_switch VSS 12.0] 3 h

# CORE ROW TO THE BUS
# Every point lies on the port's own wire, clear of that wire's vias.
drop [pin_at vb_core D2] 1 v PG
drop [pin_at vb_core N1 51.48] 1 h N1
drop [pin_at vb_core NR 14.0] 2 h NR
drop [pin_at vb_core NG 30.0] 2 h NG
drop [pin_at vb_pmirror PG -4.0] 2 h PG
drop [pin_at vb_pmirror PC 4.0] 2 h PC
drop [pin_at vb_pmirror N1 5.645] 2 h N1
drop [pin_at vb_pmirror NR 5.645] 2 h NR
drop [pin_at vb_pmirror NG 5.645] 2 h NG
drop [pin_at vb_pmirror NC] 2 h NC

# TOP ROW TO THE BUS
drop [pin_at vb_startup PG 0 -11.5] 2 h PG
drop [pin_at vb_startup PC 0 -16.5] 2 h PC
drop [pin_at vb_startup NR 0 -4.15] 2 h NR
drop [pin_at vb_startup NG] 2 h NG
drop [pin_at vb_cascode_bias PC 7.145 -7.14] 2 v PC
drop [pin_at vb_cascode_bias NC] 1 v NC
drop [pin_at vb_trim_switch NC -15.8] 3 h NC
foreach net {PG PC N1 NR NG IIN NC} {
    drop [pin_at vb_enable $net] 2 h $net
}

# IIN AND NC TO THE OUTPUT MIRROR
# Two tracks just above the output mirror, from vb_pmirror to the tops of the
# mirror's IIN and NC columns.
set track_y(IIN_LOW) [expr {[top vb_output_mirror] + 0.8}]
set track_y(NC_LOW) [expr {$track_y(IIN_LOW) + $pitch}]
set iin [pin_at vb_pmirror IIN 93.645]
drop $iin 2 h IIN_LOW
drop $iin 4 h IIN
drop [pin_at vb_pmirror NC] 4 h NC_LOW

# column_top: upper end of a metal3 column of the output mirror through its label
proc column_top {net} {
    global labels
    lassign [dict get $labels(vb_output_mirror) $net] x y
    set spans {}
    foreach rect [leaf_rects vb_output_mirror {metal3 via2 via3}] {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= $x && $x <= $x2} { lappend spans [list $y1 $y2] }
    }
    set end $y
    foreach span [lsort -real -index 0 $spans] {
        lassign $span y1 y2
        if {$y1 <= $end && $y2 > $end} { set end $y2 }
    }
    return [to_top vb_output_mirror $x [expr {$end - 0.2}]]
}
foreach {net track} {IIN IIN_LOW NC NC_LOW} {
    lassign [column_top $net] x y
    stack $x $y 3 4 v
    m4_run $x $y $track_y($track)
    stack $x $track_y($track) 3 4
    lappend track_x($track) $x
}

# TRIM SWITCH TO THE OUTPUT MIRROR
# Each bit line leaves the trim switch at its lower edge on metal2, turns onto
# a channel 2 track right of the bus, and runs down beside vb_pmirror on metal4
# to the top of its column.
foreach bit {4 3 2 1 0} track {N1 NR NG PG PC} {
    lassign [pin_at vb_trim_switch CG$bit] x y
    set ty $track_y($track)
    rect metal2 [expr {$x - 0.16}] [expr {$ty - 0.185}] [expr {$x + 0.16}] $y
    stack $x $ty 2 3 v
    lassign [column_top CG$bit] cx cy
    m3_run $x $cx $ty
    stack $cx $ty 3 4
    m4_run $cx $ty $cy
    stack $cx $cy 3 4 v
}

# BUS
foreach net [concat [lrange $bus 1 end] IIN_LOW NC_LOW] {
    set xs [lsort -real $track_x($net)]
    m3_run [lindex $xs 0] [lindex $xs end] $track_y($net)
}

# OUTPUTS
# Each column runs on down on metal3, clear of the mirror's VSS tracks that end
# beside its lowest row, to a via3; from there straight down on metal4 to the
# lower edge, with a VSS shield on metal4 between the two.
lassign [pin_at vb_output_mirror IOUTA] xa ya
lassign [pin_at vb_output_mirror IOUTB] xb yb
if {abs($xa - $xb) < 1.3} { fail "IOUTA and IOUTB leave no room for a shield" }
set out_y [expr {min($ya, $yb) - 1.5}]
foreach x [list $xa $xb] y [list $ya $yb] {
    rect metal3 [expr {$x - 0.15}] $out_y [expr {$x + 0.15}] $y
    stack $x $out_y 3 4 v
    m4_run $x $out_y 0.17
}
set shield_x [expr {($xa + $xb) / 2.0}]
m4_run $shield_x $vss_mid $out_y
stack $shield_x $vss_mid 3 4

# TRIM PINS
# TRIM4 to TRIM0 leave the trim switch at its upper edge on metal2 and run on
# metal3 to the right edge.
foreach bit {4 3 2 1 0} {
    lassign [pin_at vb_trim_switch TRIM$bit] x y
    set ty $track_y(TRIM$bit)
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$ty + 0.185}]
    stack $x $ty 2 3 v
    rect metal3 [expr {$x - 0.25}] [expr {$ty - 0.2}] $W [expr {$ty + 0.2}]
}

# ENABLE, ARM AND OFF
# All in channel 3, away from the bus: EN from vb_enable to the right edge,
# ARM and OFF from vb_enable to vb_startup. The start-up leaf labels OFF beside
# ARM, so its drop leaves from lower down the OFF track.
drop [pin_at vb_enable EN] 2 h EN
drop [pin_at vb_enable ARM] 2 h ARM
drop [pin_at vb_startup ARM] 2 h ARM
drop [pin_at vb_enable OFF] 2 h OFF
drop [pin_at vb_startup OFF 0 -2.0] 2 h OFF
rect metal3 [expr {$track_x(EN) - 0.25}] [expr {$track_y(EN) - 0.2}] $W [expr {$track_y(EN) + 0.2}]
m3_run {*}$track_x(ARM) $track_y(ARM)
m3_run {*}$track_x(OFF) $track_y(OFF)

# PINS
# Every pin is labelled on its metal at the edge: VDD and VSS at the top, the
# outputs at the bottom, TRIM4 to TRIM0 and EN on the right.
set vdd_pin_x [expr {$W / 2.0}]
stack $vdd_pin_x [expr {$H - $vdd_mid}] 3 4
rect metal4 [expr {$vdd_pin_x - 1.0}] [expr {$H - $vdd_mid}] [expr {$vdd_pin_x + 1.0}] $H
tag VDD metal4 $vdd_pin_x [expr {$H - 0.2}] 1
tag VSS metal3 [expr {$vdd_pin_x + 10.0}] [expr {$H - 0.2}] 1
tag IOUTA metal4 $xa 0.2 1
tag IOUTB metal4 $xb 0.2 1
foreach net {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN} {
    tag $net metal3 [expr {$W - 0.2}] $track_y($net) 1
}

# OUTLINE
# The kit's ring procedure fixes the cell's box to the ring's centre line, which
# would cut the pins and the rings out of the LEF, so the box is the whole
# outline again.
property FIXED_BBOX "0 0 [u $W] [u $H]"

finish virga_bias
lef write -hide
quit -noprompt
