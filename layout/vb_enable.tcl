source layout/primitives.tcl
file mkdir build/layout
cd build/layout

proc fail {message} {
    puts "Error: $message"
    quit -noprompt
}

# DEVICE CELLS
# name, type, width, length
set cells {
    vb_enable_logic_n  n 0.75 3
    vb_enable_logic_p  p 0.75 3
    vb_enable_fast_n   n 0.5  0.75
    vb_enable_fast_p   p 0.5  0.75
    vb_enable_drain    n 0.5  3
    vb_enable_weak     n 0.42 16
    vb_enable_cap      n 10   16
    vb_enable_timer    p 0.5  16
    vb_enable_cascode  p 0.9  14
    vb_enable_copy     p 1.2  12
    vb_enable_hold     p 1.5  3
    vb_enable_diode    n 2    6
}
foreach {cell type width length} $cells {
    device $cell [list w $width l $length nf 1] [expr {$type eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set geometry($cell) [list $type $width $length]
}

load vb_enable

# CELL GEOMETRY
# Offsets from a cell origin, read from the generator's output: the contacts
# sit 0.145 um beyond the gate ends, the gate contact bar runs above the
# diffusion, and the poly reaches 0.285 um (n) or 0.31 um (p) past the width.
proc contact_x {cell} { global geometry; expr {[lindex $geometry($cell) 2] / 2.0 + 0.145} }
proc contact_y {cell} { global geometry; expr {[lindex $geometry($cell) 0] eq "n" ? -0.155 : -0.18} }
proc bar_y {cell} {
    global geometry
    lassign $geometry($cell) type width
    expr {$width / 2.0 + ($type eq "n" ? 0.12 : 0.14)}
}
proc bar_end {cell} { global geometry; expr {[lindex $geometry($cell) 2] / 2.0 - 0.02} }
proc reach {cell} {
    global geometry
    lassign $geometry($cell) type width
    expr {$width / 2.0 + ($type eq "n" ? 0.285 : 0.31)}
}

# FLOORPLAN
# One column of devices, centred, nfets below and pfets above, each in its own
# guard ring. Nets run on metal2 tracks and reach the devices on metal1, from a
# contact either outwards or, for the long devices, inwards over the channel;
# a gate takes its via on the contact bar where its track crosses the bar. The
# left side faces the bus of the macro and holds the analog nets, the right
# side the logic. Nets whose spans do not meet share a track. EN, ARM and ENI
# hold still while the detector decides, so they run between DET, FIRE and OFF.
set ring_x 13.0
set gap    0.6                           ;# poly to poly between rows
set margin 1.3                           ;# poly to the ring's centre line

array set track_x {
    N1   -11.6  NR   -10.9  NG   -10.2  IIN  -9.5   NC   -8.8   nc2  -7.4
    PG   -9.5   PC   -8.8   q    -8.1   u    -3.9
    TB   -2.5   f1   -5.3   rs   -3.2   tb2  -4.6   tb4  -5.3
    DET  2.5    EN   3.2    FIRE 3.9    ARM  4.6    OFF  5.3    ENI  6.0
    A    6.7    RSTB 8.1    TBB  8.8    RST  10.2
    nc1  10.9   tb1  10.9   tb3  11.6
}

# ROUTING RECORD
# Every metal1 piece at the height of a contact or a bar, and every via on a
# track, so that the script can refuse a short before Magic sees one.
set pieces {}
set vias {}
proc piece {y x1 x2 net} {
    lappend ::pieces [list [format %.3f $y] [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $net]
}
proc to_track {net x y} {
    set track $::track_x($net)
    m1_join [expr {min($x, $track)}] [expr {max($x, $track)}] $y
    via1 $track $y h
    piece $y [expr {min($x, $track) - 0.16}] [expr {max($x, $track) + 0.16}] $net
    lappend ::vias [list $net $y]
}

# row: one device centred on the column. left and right name the net of each
# contact (ring: the guard ring on that side), gate the net of the gate.
proc row {name cell left right gate} {
    global y ring_x supply track_x row_y
    set cx [contact_x $cell]
    set cy [expr {$y + [contact_y $cell]}]
    set by [expr {$y + [bar_y $cell]}]
    set bar [bar_end $cell]
    place $cell 0 $y
    set row_y($name) [list $y $cy]

    foreach side {-1 1} net [list $left $right] {
        set x [expr {$side * $cx}]
        if {$net eq "ring"} {
            m1_join [expr {min($x, $side * $ring_x)}] [expr {max($x, $side * $ring_x)}] $cy
            piece $cy $x [expr {$side * $ring_x}] $supply
        } else {
            to_track $net $x $cy
        }
        piece $cy [expr {$x - 0.12}] [expr {$x + 0.12}] [expr {$net eq "ring" ? $supply : $net}]
    }

    piece $by -$bar $bar $gate
    set track $track_x($gate)
    if {abs($track) <= $bar - 0.2} {
        via1 $track $by h
        lappend ::vias [list $gate $by]
    } else {
        to_track $gate [expr {$track < 0 ? -$bar : $bar}] $by
    }
}

# rows: a region's devices from the bottom up, spaced by their poly. Returns
# the centre lines of its guard ring, bottom and top.
proc rows {list bottom} {
    global y gap margin
    set previous ""
    foreach {name cell left right gate} $list {
        if {$previous eq ""} {
            set y [expr {$bottom + $margin + [reach $cell]}]
        } else {
            set y [expr {$y + [reach $previous] + $gap + [reach $cell]}]
        }
        row $name $cell $left $right $gate
        set previous $cell
    }
    list $bottom [expr {$y + [reach $previous] + $margin}]
}

# NFET REGION
# From the bottom: the timing capacitor and its discharge, the weak IIN and NC
# switches, the core line switches, the logic and the detector's diodes, then
# the inverter on DET at the boundary, so that DET and FIRE stay short.
set supply VSS
lassign [rows {
    XCT  vb_enable_cap     ring ring TB
    XTD  vb_enable_drain   TB   ring NC
    XNC2 vb_enable_weak    nc2  ring RST
    XNC1 vb_enable_weak    nc2  nc1  RST
    XNC0 vb_enable_weak    NC   nc1  RST
    XII  vb_enable_weak    IIN  ring RST
    XNG  vb_enable_logic_n NG   ring RST
    XNR  vb_enable_logic_n NR   ring RST
    XN1  vb_enable_logic_n N1   ring RST
    XNT  vb_enable_logic_n ring TBB  TB
    XNB  vb_enable_logic_n ring RSTB RST
    XNR1 vb_enable_logic_n rs   ring A
    XNR0 vb_enable_logic_n rs   RST  ENI
    XNA  vb_enable_logic_n ring ARM  EN
    XNE  vb_enable_logic_n ring ENI  ARM
    XNF1 vb_enable_logic_n f1   ring TBB
    XUD2 vb_enable_diode   u    ring u
    XUD1 vb_enable_diode   u    ring u
    XUD0 vb_enable_diode   u    ring u
    XUM1 vb_enable_diode   ring DET  u
    XUM0 vb_enable_diode   ring DET  u
    XNF0 vb_enable_logic_n f1   A    FIRE
    XDL  vb_enable_fast_n  ring DET  RST
    XOA  vb_enable_logic_n ring OFF  RST
    XND  vb_enable_fast_n  ring FIRE DET
} 0.0] nfet_bottom nfet_top

# PFET REGION
# From the boundary: the inverter on DET, the detector's copies, the
# PG and PC switches beside them, the logic, and the timer chain at the top.
set supply VDD
lassign [rows {
    XPD  vb_enable_fast_p  ring FIRE DET
    XPF0 vb_enable_logic_p ring A    FIRE
    XQC  vb_enable_cascode q    DET  PC
    XQP  vb_enable_copy    q    ring PG
    XUP  vb_enable_copy    u    ring PG
    XPC  vb_enable_hold    PC   ring RSTB
    XPG  vb_enable_hold    PG   ring RSTB
    XPF1 vb_enable_logic_p ring A    TBB
    XPR1 vb_enable_logic_p ring RST  A
    XPR0 vb_enable_logic_p ring RST  ENI
    XPB  vb_enable_logic_p ring RSTB RST
    XPE  vb_enable_logic_p ring ENI  ARM
    XPA  vb_enable_logic_p ring ARM  EN
    XPT  vb_enable_logic_p ring TBB  TB
    XTC0 vb_enable_timer   TB   tb1  RSTB
    XTC1 vb_enable_timer   tb2  tb1  RSTB
    XTC2 vb_enable_timer   tb2  tb3  RSTB
    XTC3 vb_enable_timer   tb4  tb3  RSTB
    XTC4 vb_enable_timer   tb4  ring RSTB
} [expr {$nfet_top + 2.0}]] pfet_bottom pfet_top

# GUARD RINGS
ring 0 [expr {($nfet_bottom + $nfet_top) / 2.0}] [expr {2 * $ring_x}] [expr {$nfet_top - $nfet_bottom}] ptap
ring 0 [expr {($pfet_bottom + $pfet_top) / 2.0}] [expr {2 * $ring_x}] [expr {$pfet_top - $pfet_bottom}] ntap

# LABEL PLACES
# Each port is labelled where the macro's drop to a channel lands: the analog
# ports beside their switches, EN, ARM and OFF beside their gates, each at a
# height of its own so that no two drops meet.
array set label_row {
    EN XNA  ARM XNE  OFF XOA
    PG XPG  PC XPC  N1 XN1  NR XNR  NG XNG  IIN XII  NC XNC0
}
foreach net [array names label_row] {
    lappend vias [list $net [lindex $row_y($label_row($net)) 0]]
}

# TRACKS
foreach {net y} [join $vias] {
    lappend track_ys($net) $y
}
set spans {}
foreach net [array names track_ys] {
    set ys [lsort -real $track_ys($net)]
    set low [expr {[lindex $ys 0] - 0.25}]
    set high [expr {[lindex $ys end] + 0.25}]
    set x $track_x($net)
    rect metal2 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
    lappend spans [list $x $low $high $net]
}

# CHECKS
# Two nets on one track must leave a gap, and so must two metal1 pieces at one
# height.
foreach a $spans {
    foreach b $spans {
        lassign $a xa la ha na
        lassign $b xb lb hb nb
        if {$na ne $nb && $xa == $xb && $la < $hb + 0.2 && $lb < $ha + 0.2} {
            fail "tracks of $na and $nb meet at x = $xa"
        }
    }
}
foreach a $pieces {
    foreach b $pieces {
        lassign $a ya la ha na
        lassign $b yb lb hb nb
        if {$na ne $nb && $ya == $yb && $la < $hb + 0.2 && $lb < $ha + 0.2} {
            fail "metal1 of $na and $nb meet at y = $ya"
        }
    }
}

# LABELS
# Ports in the schematic's order. VDD and VSS sit on the ring wires of XPD and
# XND, where the macro's straps reach the right side of each ring.
set outside [expr {0.6 - $ring_x}]
tag VDD metal1 $outside [lindex $row_y(XPD) 1] 1
tag VSS metal1 $outside [lindex $row_y(XND) 1] 1
foreach net {EN PG PC N1 NR NG IIN NC ARM OFF} {
    tag $net metal2 $track_x($net) [lindex $row_y($label_row($net)) 0] 1
}

finish vb_enable
quit -noprompt
