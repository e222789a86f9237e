# DRAWING PRIMITIVES
# Shared by every leaf script. Coordinates are in um and land on the 5 nm grid.
# A script sources this file from the project's root, then works in build/layout.
units internal
snap internal

proc u {x} { return [expr {round($x * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal must pass 0.03 um beyond a via1 along two whole opposite edges, so a
# via1 gets its own metal1 pad (long along the wire), wires run 0.16 um past a
# via centre and tracks are 0.32 um wide.
proc via1 {x y {along v}} {
    if {$along eq "v"} {set dx 0.13; set dy 0.16} else {set dx 0.16; set dy 0.13}
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    square via1 $x $y 0.26
}
proc via2 {x y} {
    square metal3 $x $y 0.34
    square via2 $x $y 0.28
}

proc m1_line {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc m1_join {x1 x2 y} { rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }

proc place {cell x y {orient {}}} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell {*}$orient child 0 0
}

proc tag {name layer x y {port 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# DEVICE CELLS
# One call of the kit's generator in a cell of its own, without a guard ring.
# kind is the generator's device, nfet_01v8 or pfet_01v8.
proc device {name params {kind nfet_01v8}} {
    load $name
    set defaults [sky130::sky130_fd_pr__${kind}_defaults]
    sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults \
        {guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100} $params]
    save $name
}

# GUARD RING
# The kit's ring procedure, centred on (x, y). ptap: p+ on the substrate (VSS);
# ntap: n+ in an n-well (VDD), which also draws the well inside the ring.
proc ring {x y width height {type ptap}} {
    if {$type eq "ptap"} {
        set params {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set params [dict merge $sky130::ruleset $params {viagb 90 viagt 90 viagl 100 viagr 100}]
    box values [u $x] [u $y] [u $x] [u $y]
    sky130::guard_ring $width $height $params
}

# OUTPUT
proc finish {cell} {
    select top cell
    save $cell
    gds write $cell
}

# STACKS
# Vias from metal level "from" up to level "to" at (x, y), each with the pads
# that the kit wants: via1 and via2 pads run 0.085 um past the cut along the
# wire (h or v), via3 pads 0.09 um, and a metal3 pad is long enough for the
# 0.24 um2 of met3.6 on its own. The metal4 pad is square, for a wire of any
# direction. Every pad goes down before the first cut, because paint laid over
# a cut can take its place.
proc stack {x y from to {along h}} {
    set vias {
        1 {via1 0.26 metal1 0.26 0.32 metal2 0.26 0.32}
        2 {via2 0.28 metal2 0.28 0.37 metal3 0.34 0.71}
        3 {via3 0.32 metal3 0.34 0.71 metal4 0.34 0.34}
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $vias $level] cut size lower across1 long1 upper across2 long2
        foreach {layer across long} [list $lower $across1 $long1 $upper $across2 $long2] {
            if {$along eq "h"} {
                set dx [expr {$long / 2.0}]; set dy [expr {$across / 2.0}]
            } else {
                set dx [expr {$across / 2.0}]; set dy [expr {$long / 2.0}]
            }
            rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $vias $level] cut size
        square $cut $x $y $size
    }
}
