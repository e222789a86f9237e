source layout/primitives.tcl
file mkdir build/layout
cd build/layout

device vb_cascode_bias_p {w 2 l 14 nf 1} pfet_01v8
device vb_cascode_bias_n {w 2 l 14 nf 1} nfet_01v8

load vb_cascode_bias

# CELL GEOMETRY
# Offsets from a cell origin, read from the generator's pfet. The nfet sits
# 25 nm higher, which the pads and lines cover.
set contact_x 7.145                       ;# contact metal, 7.03 to 7.26
set contact_y -0.18                       ;# middle of the contact columns
set column_top 0.82
set gate_y    1.14                        ;# gate contact metal, 1.025 to 1.255, ends at 6.98

# FLOORPLAN
# The pfet chain stacked from VDD down to PC, every other device flipped so
# that each series node is a short strap on one side. XNS sits on XNC.
set row_y(XPC0) 0.0
set row_y(XPC1) -3.0
set row_y(XPC2) -6.0
set row_y(XPC3) -9.0
set row_y(XNS) -14.5
set row_y(XNC) -17.5
set ring_x 9.0
set ntap_top 2.5
set ntap_bottom -11.0
set ptap_top -12.6
set ptap_bottom -19.6

# DEVICES
foreach row {XPC0 XPC2} {
    place vb_cascode_bias_p 0 $row_y($row)
}
foreach row {XPC1 XPC3} {
    place vb_cascode_bias_p 0 $row_y($row) h
}
foreach row {XNS XNC} {
    place vb_cascode_bias_n 0 $row_y($row)
}

# strap: a series node on metal1. It runs just outside the contact columns,
# because a column carried past the gate metal would sit 50 nm from its end.
proc strap {side upper lower} {
    global contact_x contact_y
    set inner [expr {$side * ($contact_x + 0.055)}]
    set outer [expr {$side * ($contact_x + 0.315)}]
    rect metal1 $inner [expr {$upper + $contact_y}] $outer [expr {$lower + $contact_y}]
}

# diode: a contact column up into its own gate metal
proc diode {side y} {
    global contact_x column_top gate_y
    rect metal1 [expr {$side * ($contact_x - 0.245)}] [expr {$y + $column_top - 0.1}] \
        [expr {$side * ($contact_x + 0.115)}] [expr {$y + $gate_y + 0.115}]
}

# PFET CHAIN
strap 1 $row_y(XPC0) $row_y(XPC1)
strap -1 $row_y(XPC1) $row_y(XPC2)
strap 1 $row_y(XPC2) $row_y(XPC3)
diode -1 $row_y(XPC3)
m1_line 0 [expr {$row_y(XPC3) + $gate_y}] [expr {$row_y(XPC0) + $gate_y}]
m1_join -$ring_x -$contact_x [expr {$row_y(XPC0) + $contact_y}]

# NFET PAIR
diode 1 $row_y(XNC)
m1_line 0 [expr {$row_y(XNC) + $gate_y}] [expr {$row_y(XNS) + $gate_y}]
foreach row {XNS XNC} {
    m1_join -$ring_x -$contact_x [expr {$row_y($row) + $contact_y}]
}

# XNS drain to PC on metal2, over the sink and into the gate metal of XPC3
set pc_y [expr {$row_y(XPC3) + $gate_y}]
via1 $contact_x [expr {$row_y(XNS) + $contact_y}]
rect metal2 [expr {$contact_x - 0.16}] [expr {$row_y(XNS) + $contact_y - 0.16}] \
    [expr {$contact_x + 0.16}] [expr {$pc_y + 0.16}]
set pc_x 5.0
rect metal2 [expr {$pc_x - 0.16}] [expr {$pc_y - 0.16}] [expr {$contact_x + 0.16}] [expr {$pc_y + 0.16}]
via1 $pc_x $pc_y h

# GUARD RINGS
ring 0 [expr {($ntap_top + $ntap_bottom) / 2.0}] [expr {2 * $ring_x}] [expr {$ntap_top - $ntap_bottom}] ntap
ring 0 [expr {($ptap_top + $ptap_bottom) / 2.0}] [expr {2 * $ring_x}] [expr {$ptap_top - $ptap_bottom}]

# LABELS
tag VDD metal1 0 $ntap_top 1
tag VSS metal1 0 $ptap_bottom 1
tag PC metal1 0 [expr {$row_y(XPC2) + $gate_y}] 1
tag NC metal1 0 [expr {$row_y(XNC) + $gate_y}] 1

finish vb_cascode_bias
quit -noprompt
