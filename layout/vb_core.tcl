source layout/primitives.tcl
file mkdir build/layout
cd build/layout

device vb_core_unit    {w 4 l 0.75 nf 10}
device vb_core_dummy   {w 4 l 0.75 nf 2}
device vb_core_cascode {w 4 l 0.75 nf 1}
device vb_core_mr      {w 1.5 l 13.7 nf 1 viagate 50} ;# short gate metal, keeps clear of the end contacts

load vb_core

# CELL GEOMETRY
# Offsets from a cell origin, read from the generator's output.
set ladder_end   5.2                      ;# outer contacts of a ladder
set ladder_gates 5.035                    ;# outer edge of its gate metal
set dummy_end    1.04                     ;# outer contacts of a dummy
set dummy_gates  0.875
set diff_bottom  -2.155                   ;# w = 4 um cells
set diff_top     1.845
set pad_y        2.12                     ;# gate contact metal, 2.005 to 2.235
set mr_contact   6.995                    ;# MR and MR' turned: contacts above and below
set mr_contact_x -0.155                   ;# contact metal, -0.905 to 0.595
set mr_gate      0.87                     ;# gate contact metal, 0.755 to 0.985

# FLOORPLAN
set ladder_pitch 11.44
set mr_pitch     2.5
set row1_y       0.0
set row2_y       6.7
set row3_y       18.6                     ;# centre of the turned devices
set ring_x       70.0
set ring_bottom  -6.2
set ring_top     27.5

# Routing tracks on metal2 (channel, net, y). Channels A to C lie between the
# rows, channel D crosses the gates of row 3 and channel X is the link from the
# gate of XC2 to the NG column.
set tracks {
    A DC -3.0   A NX -3.6   A NZ -4.2   A VSS -4.8
    B NZ 2.9    B VDD 3.5   B VSS 4.1
    C NR 9.6    C NG 10.2   C NX 10.8
    D NR 18.2   D NG 19.0
    X NG 2.12
}
foreach {channel net y} $tracks {
    set track_y($channel,$net) $y
    set track_x($channel,$net) {}
}

# STRAPS
# drop: a contact or gate bar reaches its track by metal1 and one via.
proc drop {channel net x y} {
    global track_y track_x
    set ty $track_y($channel,$net)
    set past [expr {$ty < $y ? -0.16 : 0.16}]
    m1_line $x $y [expr {$ty + $past}]
    via1 $x $ty
    lappend track_x($channel,$net) $x
}

proc column {net x from to} {
    global track_y track_x
    rect metal3 [expr {$x - 0.15}] $track_y($from,$net) [expr {$x + 0.15}] $track_y($to,$net)
    foreach channel [list $from $to] {
        via2 $x $track_y($channel,$net)
        lappend track_x($channel,$net) $x
    }
}

# strap: two contacts of a row joined on metal1 beside the row
proc strap {from to edge y} {
    m1_line $from $edge $y
    m1_line $to $edge $y
    m1_join [expr {$from - 0.115}] [expr {$to + 0.115}] $y
}

# bridge: two contacts joined on metal2 over the row
proc bridge {from to y} {
    via1 $from $y h
    via1 $to $y h
    rect metal2 [expr {$from - 0.25}] [expr {$y - 0.16}] [expr {$to + 0.25}] [expr {$y + 0.16}]
}

proc gate_bar {x1 x2 y} {
    global pad_y
    rect metal1 $x1 [expr {$y + $pad_y - 0.115}] $x2 [expr {$y + $pad_y + 0.115}]
}

# LADDER
# One ladder with its drain and source dropped to the channel below the row.
# A drain named "gate" is a diode: it rises into the gate bar.
proc ladder {x y channel drain source side} {
    global diff_bottom diff_top pad_y ladder_end
    place vb_core_unit $x $y
    set left [expr {$x - $ladder_end}]
    set right [expr {$x + $ladder_end}]
    if {$side eq "left"} {
        set drain_x $left; set source_x $right
    } else {
        set drain_x $right; set source_x $left
    }
    if {$drain eq "gate"} {
        m1_line $drain_x [expr {$y + $diff_top}] [expr {$y + $pad_y}]
    } else {
        drop $channel $drain $drain_x [expr {$y + $diff_bottom}]
    }
    drop $channel $source $source_x [expr {$y + $diff_bottom}]
}

# End dummy of a ladder row: gate, drain and source all on VSS.
proc dummy {x y channel outer} {
    global diff_bottom diff_top pad_y dummy_end dummy_gates
    place vb_core_dummy $x $y
    set sign [expr {$outer eq "left" ? -1 : 1}]
    set outer_x [expr {$x + $sign * $dummy_end}]
    gate_bar [expr {$outer_x + $sign * 0.115}] [expr {$x - $sign * $dummy_gates}] $y
    m1_line $outer_x [expr {$y + $diff_top}] [expr {$y + $pad_y}]
    foreach dx [list -$dummy_end 0 $dummy_end] {
        drop $channel VSS [expr {$x + $dx}] [expr {$y + $diff_bottom}]
    }
}

# ROW 1: M1, M2 AND TAIL
# M1 in the centre, the tail ladders beside it and four M2 ladders on each
# side, every pair mirrored about M1. All gates are N1.
set row1 {M2 M2 M2 M2 T M1 T M2 M2 M2 M2}
set centre [expr {([llength $row1] - 1) / 2.0}]
foreach name $row1 index [lsearch -all $row1 *] {
    set x [expr {($index - $centre) * $ladder_pitch}]
    set side [expr {$index <= $centre ? "left" : "right"}]
    switch $name {
        M1 { ladder $x $row1_y A gate VSS $side }
        M2 { ladder $x $row1_y A DC NX $side }
        T  { ladder $x $row1_y A NZ VSS $side }
    }
}
set row1_end [expr {$centre * $ladder_pitch + $ladder_gates}]
gate_bar -$row1_end $row1_end $row1_y
dummy [expr {-$row1_end - 1.96}] $row1_y A left
dummy [expr {$row1_end + 1.96}] $row1_y A right
tag N1 metal1 0 [expr {$row1_y + $pad_y}] 1

# M2 CASCODE
# XC2 sits beyond the right dummy of row 1. Its gate reaches NG by metal2 and
# the NG column.
set cascode_x 67.5
place vb_core_cascode $cascode_x $row1_y
drop A DC [expr {$cascode_x - 0.52}] [expr {$row1_y + $diff_bottom}]
via1 $cascode_x $track_y(X,NG) h
lappend track_x(X,NG) $cascode_x
m1_line [expr {$cascode_x + 0.52}] [expr {$row1_y + $diff_bottom}] [expr {$row1_y + $diff_top}]
tag D2 metal1 [expr {$cascode_x + 0.52}] $row1_y 1

# ROW 2: M6 AND M7
# M7 in the centre, four M6 ladders on each side. Gate bars: NR on the M6
# groups, NG on M7, each raised to its track above the row.
set row2 {M6 M6 M6 M6 M7 M6 M6 M6 M6}
set centre [expr {([llength $row2] - 1) / 2.0}]
set bar_top [expr {$row2_y + $pad_y + 0.115}]
foreach name $row2 index [lsearch -all $row2 *] {
    set x [expr {($index - $centre) * $ladder_pitch}]
    set side [expr {$index <= $centre ? "left" : "right"}]
    switch $name {
        M6 { ladder $x $row2_y B VDD NZ $side }
        M7 {
            ladder $x $row2_y B gate NZ left
            gate_bar [expr {$x - $ladder_end - 0.115}] [expr {$x + $ladder_gates}] $row2_y
            drop C NG $x $bar_top
        }
    }
}
set group [expr {$ladder_pitch - $ladder_gates}]
set row2_end [expr {$centre * $ladder_pitch + $ladder_gates}]
gate_bar -$row2_end -$group $row2_y
gate_bar $group $row2_end $row2_y

# one NR riser for each M6 group
foreach side {-1 1} {
    drop C NR [expr {$side * 2.5 * $ladder_pitch}] $bar_top
}
dummy [expr {-$row2_end - 1.96}] $row2_y B left
dummy [expr {$row2_end + 1.96}] $row2_y B right

# ROW 3: MR AND MR'
# Turned devices, interleaved device by device (MR0 MR'0 MR1 MR'1 ...) with an
# end dummy on each side. Each chain runs up and down the row, device k joining
# k + 1 above the row for even k and below it for odd k, so both ends of a
# chain are at the bottom next to channel C. Channel D crosses the gates
# halfway up.
set row3_top [expr {$row3_y + $mr_contact}]
set row3_bottom [expr {$row3_y - $mr_contact}]
set row3_count 22
set last [expr {$row3_count - 1}]
for {set index 0} {$index < $row3_count} {incr index} {
    set mr_x($index) [expr {($index - $last / 2.0) * $mr_pitch}]
    set contact_x($index) [expr {$mr_x($index) + $mr_contact_x}]
    place vb_core_mr $mr_x($index) $row3_y 90
}

for {set k 0} {$k < 10} {incr k} {
    set mr [expr {1 + 2 * $k}]
    set mrp [expr {2 + 2 * $k}]

    # gates: MR on NG, MR' on NR
    drop D NG [expr {$mr_x($mr) + $mr_gate}] $row3_y
    drop D NR [expr {$mr_x($mrp) + $mr_gate}] $row3_y

    # series straps: MR on metal1 beyond the contacts, MR' on metal2 over them
    if {$k < 9} {
        set edge [expr {$k % 2 ? $row3_bottom : $row3_top}]
        set beyond [expr {$k % 2 ? -0.5 : 0.5}]
        strap $contact_x($mr) $contact_x([expr {$mr + 2}]) $edge [expr {$edge + $beyond}]
        bridge $contact_x($mrp) $contact_x([expr {$mrp + 2}]) $edge
    }
}

# chain ends: MR from NX, MR' from NR, both sources to the right dummy
drop C NX $contact_x(1) $row3_bottom
drop C NR $contact_x(2) $row3_bottom
m1_join $contact_x(19) $mr_x($last) $row3_bottom

# tap strip under the row
# The bottom of row 3 lies more than 15 um from the guard ring (LU.2), so a p+
# strip runs below it, tied to VSS by mcon on both dummy spines.
set tap_y 10.5
set tap_end [expr {$mr_x($last) + 1.7}]
rect psd -$tap_end [expr {$tap_y - 0.085}] $tap_end [expr {$tap_y + 0.085}]
rect psc [expr {0.12 - $tap_end}] [expr {$tap_y - 0.085}] [expr {$tap_end - 0.12}] [expr {$tap_y + 0.085}]
rect li [expr {0.04 - $tap_end}] [expr {$tap_y - 0.085}] [expr {$tap_end - 0.04}] [expr {$tap_y + 0.085}]

# dummies: both contacts on a metal1 spine beside the device, gate and spine
# to the guard ring, spine down to the tap
foreach index [list 0 $last] sign {-1 1} {
    set spine [expr {$mr_x($index) + $sign * 1.4}]
    m1_line $spine [expr {$tap_y - 0.145}] $row3_top
    square mcon $spine $tap_y 0.17
    m1_join $spine $mr_x($index) $row3_bottom
    m1_join $spine $mr_x($index) $row3_top
    m1_join [expr {$mr_x($index) + $mr_gate}] [expr {$sign * $ring_x}] $row3_y
}

# COLUMNS
# Nets that join two channels run on metal3 beside the rows.
column NX -67.2 A C
column NZ -68.2 A B
column NG 69.0 X C
set row3_edge [expr {$mr_x($last) + 2.0}]
column NG -$row3_edge C D
column NR $row3_edge C D

# GUARD RING
# One substrate tap ring on VSS around the whole core. The VSS tracks end on
# its metal1.
ring 0 [expr {($ring_bottom + $ring_top) / 2.0}] [expr {2 * $ring_x}] [expr {$ring_top - $ring_bottom}]
foreach channel {A B} {
    foreach side {-1 1} {
        via1 [expr {$side * $ring_x}] $track_y($channel,VSS)
        lappend track_x($channel,VSS) [expr {$side * $ring_x}]
    }
}

# TRACKS
foreach {channel net y} $tracks {
    set xs [lsort -real $track_x($channel,$net)]
    rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.16}] \
        [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.16}]
}

# LABELS
# Ports, and the inner nets that the testbenches probe.
tag VDD metal2 0 $track_y(B,VDD) 1
tag VSS metal2 -40 $track_y(A,VSS) 1
tag NR metal2 0 $track_y(C,NR) 1
tag NG metal2 -10 $track_y(C,NG) 1
tag NX metal2 -20 $track_y(A,NX)
tag NZ metal2 0 $track_y(A,NZ)
tag DC metal2 -20 $track_y(A,DC)

finish vb_core
quit -noprompt
