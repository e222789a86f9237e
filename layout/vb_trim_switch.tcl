source layout/primitives.tcl
file mkdir build/layout
cd build/layout

device vb_trim_switch_n {w 0.75 l 3 nf 1} nfet_01v8
device vb_trim_switch_p {w 0.75 l 3 nf 1} pfet_01v8

load vb_trim_switch

# CELL GEOMETRY
# Offsets from a cell origin, read from the generator's output.
set contact_x 1.645                       ;# source left, drain right
set contact_y -0.155                      ;# middle of the contact columns
set gate_y    0.495                       ;# gate contact metal, 0.38 to 0.61

# FLOORPLAN
# One column for each bit, bit 4 on the left. Rows from the top: inverter
# pfet in its own n-well ring, then inverter nfet, pull-down and pass device
# in one substrate ring.
set bit_pitch 7.0
set row_y(PI) 5.0
set row_y(NI) 0.0
set row_y(ND) -3.0
set row_y(NP) -6.0
set ring_x    17.5
set jog_y     -1.4                        ;# TRIMB turns from the drains to the ND gate
set pin_top   7.3
set pin_bottom -8.6

# via1 and via2 stacked, from a metal1 contact up to a metal3 rail
proc stack {x y} {
    via1 $x $y
    square metal2 $x $y 0.46
    via2 $x $y
}

proc m2_line {x y1 y2} {
    rect metal2 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.16}] \
        [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.16}]
}

# DEVICES
foreach bit {4 3 2 1 0} {
    set x0 [expr {(2 - $bit) * $bit_pitch}]
    set bit_x($bit) $x0
    place vb_trim_switch_p $x0 $row_y(PI)
    foreach row {NI ND NP} {
        place vb_trim_switch_n $x0 $row_y($row)
    }
}

# SOURCES
# Every source drops to the metal3 rail of its row.
foreach bit {4 3 2 1 0} {
    set xs [expr {$bit_x($bit) - $contact_x}]
    foreach row {PI NI ND NP} {
        stack $xs [expr {$row_y($row) + $contact_y}]
    }
}

# BIT NETS
# TRIMk on the three gates it drives, TRIMBk from the inverter drains to the
# pull-down gate, CGk from the pull-down and pass drains to the bottom edge.
foreach bit {4 3 2 1 0} {
    set x0 $bit_x($bit)
    set xd [expr {$x0 + $contact_x}]
    set xb [expr {$x0 + 1.0}]

    foreach row {PI NI NP} {
        via1 $x0 [expr {$row_y($row) + $gate_y}] h
    }
    m2_line $x0 $pin_top [expr {$row_y(NP) + $gate_y}]

    foreach row {PI NI} {
        via1 $xd [expr {$row_y($row) + $contact_y}]
    }
    m2_line $xd [expr {$row_y(PI) + $contact_y}] $jog_y
    rect metal2 [expr {$xb - 0.16}] [expr {$jog_y - 0.16}] [expr {$xd + 0.16}] [expr {$jog_y + 0.16}]
    via1 $xb [expr {$row_y(ND) + $gate_y}] h
    m2_line $xb $jog_y [expr {$row_y(ND) + $gate_y}]

    foreach row {ND NP} {
        via1 $xd [expr {$row_y($row) + $contact_y}]
    }
    m2_line $xd [expr {$row_y(ND) + $contact_y}] $pin_bottom
}

# RAILS
# VDD and VSS rails run onto their rings, NC stops short of the ring.
foreach row {PI NI ND} {
    set y [expr {$row_y($row) + $contact_y}]
    rect metal3 [expr {-$ring_x - 0.2}] [expr {$y - 0.2}] [expr {$ring_x + 0.2}] [expr {$y + 0.2}]
    foreach side {-1 1} {
        stack [expr {$side * $ring_x}] $y
    }
}
set nc_y [expr {$row_y(NP) + $contact_y}]
set nc_end [expr {2 * $bit_pitch + $contact_x + 0.5}]
rect metal3 -$nc_end [expr {$nc_y - 0.2}] $nc_end [expr {$nc_y + 0.2}]

# GUARD RINGS
ring 0 $row_y(PI) [expr {2 * $ring_x}] 3.0 ntap
set ptap_top 1.8
set ptap_bottom -7.8
ring 0 [expr {($ptap_top + $ptap_bottom) / 2.0}] [expr {2 * $ring_x}] [expr {$ptap_top - $ptap_bottom}]

# LABELS
tag VDD metal3 0 [expr {$row_y(PI) + $contact_y}] 1
tag VSS metal3 0 [expr {$row_y(NI) + $contact_y}] 1
tag NC metal3 0 $nc_y 1
foreach bit {4 3 2 1 0} {
    tag TRIM$bit metal2 $bit_x($bit) $pin_top 1
}
foreach bit {4 3 2 1 0} {
    tag CG$bit metal2 [expr {$bit_x($bit) + $contact_x}] $pin_bottom 1
}

finish vb_trim_switch
quit -noprompt
