Layout
======

Every leaf of virga_bias is drawn by its own Magic script in layout/, which
places cells of the kit's device generators (nfet_01v8 and pfet_01v8) and
wires them. The scripts share the drawing primitives of layout/primitives.tcl
(rectangles, vias, labels, a generator call in a cell of its own, the kit's
guard ring). ``make layout`` empties build/layout and builds every leaf from
nothing into build/layout/LEAF.mag and LEAF.gds, and then the top cell
virga_bias from layout/virga_bias.tcl, which places the seven leaves and
writes the macro's GDS and LEF. Nothing that the scripts write is committed.

Each leaf has a configuration of kind analog, signoff/LEAF.toml, that holds it
to zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match, a capacitance extraction and one row of its own from a short bench on the
extracted leaf alone. All seven end in SIGNOFF PASS in ``signoff run`` (figures
below from ``signoff run signoff/LEAF.toml`` in make test; rows at tt, ss and
ff).

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Devices (LVS)
     - Wiring (fF)
     - Own row, limit
     - tt, ss, ff
   * - vb_core
     - 140.5 x 34.1
     - 221
     - 379.1
     - core_balance, 0.95 to 1.05
     - 0.9972, 0.9770, 1.0252
   * - vb_output_mirror
     - 281.9 x 90.4
     - 312
     - 2913.9
     - mirror_copy, 0.985 to 1.015
     - 1.0016, 1.0016, 1.0020
   * - vb_pmirror
     - 124.5 x 16.7
     - 26
     - 389.5
     - copy_error, at most 2 %
     - 0.0053, 0.0031, 0.0071 %
   * - vb_startup
     - 26.7 x 74.2
     - 22
     - 157.2
     - startup_block_branch, at most 2 nA
     - 0.0110, 0.0094, 0.0159 nA
   * - vb_cascode_bias
     - 18.5 x 22.6
     - 6
     - 59.3
     - mirror_headroom, 100 to 300 mV
     - 167.7, 154.7, 185.5 mV
   * - vb_trim_switch
     - 35.5 x 16.2
     - 20
     - 65.2
     - cg_error, at most 5 mV
     - 0.017, 0.016, 0.029 mV
   * - vb_enable
     - 26.5 x 106.4
     - 44
     - 315.6
     - enable_block_armed, at most 10 mV; enable_block_leak, at most 20 pA;
       enable_block_trigger_current, at most 20 nA at tt
     - 4.64, 3.57, 5.92 mV; 1.12, 1.12, 1.74 pA; 12.9 nA at tt

Dummies drawn with every terminal on one supply are dropped by LVS and are not
in the schematics. The top cell places them and joins them (The top, below).

.. image:: leaves_layout.png

``make layout-png`` renders doc/leaves_layout.png (layout/plot_layout.py on the
seven GDS files). From the top: vb_output_mirror; vb_core and vb_pmirror;
vb_startup, vb_cascode_bias, vb_trim_switch and vb_enable.

Core
----

layout/vb_core.tcl draws the core from the kit's nfet_01v8 generator. The circuit is exactly design/vb_core.spice: 20 ladders of ten
series devices (W = 4 um, L = 0.75 um), the cascode XC2 of the same size, and
MR and MR', each ten series devices of W = 1.5 um, L = 13.7 um.

A ladder is one generator call with nf = 10. The generator gives every finger
its own source and drain contact, and we leave the nine inner contacts
unwired, so the fingers run in series and only the two outer contacts are
strapped. The gate contacts are on one side of the device only, where a metal1
bar joins the ten gates.

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator parameters
     - Used for
   * - vb_core_unit
     - w = 4, l = 0.75, nf = 10
     - M1, M2, tail, M6 and M7 ladders
   * - vb_core_cascode
     - w = 4, l = 0.75, nf = 1
     - XC2
   * - vb_core_mr
     - w = 1.5, l = 13.7, nf = 1, gate metal over the middle half only
     - MR, MR' and their end dummies, placed turned by 90 degrees
   * - vb_core_dummy
     - w = 4, l = 0.75, nf = 2
     - end dummies of rows 1 and 2

Placement
---------

The devices sit in three rows, row 1 at the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Order, left to right
     - Gates
   * - 1
     - dummy, M2 x4, T, M1, T, M2 x4, dummy, then XC2
     - N1 (one bar over the whole row)
   * - 2
     - dummy, M6 x4, M7, M6 x4, dummy
     - NR on the M6 groups, NG on M7
   * - 3
     - dummy, MR0, MR'0, MR1, MR'1 ... MR9, MR'9, dummy
     - NG on MR, NR on MR'

- Rows 1 and 2 are common-centroid about M1 and M7. The tail ladders flank M1,
  and every ladder right of the centre is the mirror of its partner on the
  left, with its drain on the outer side.
- Row 3 is turned by 90 degrees, so the gate length runs across the row. Its
  22 devices stand 2.5 um apart, and each is 14.3 um tall. Device k of a chain
  is joined to device k + 1 above the row for even k and below it for odd k,
  so both chains start and end at the bottom, next to row 2. Each strap
  passes the device of the other chain, MR on metal1 just beyond the contacts
  and MR' on metal2 over them. Two metal2 tracks cross the row halfway up and
  carry NG to the MR gates and NR to the MR' gates.
- XC2 sits at the right end of row 1, outside the row and its dummy.

Between the rows the nets run on metal2 tracks, reached from the contacts by
metal1 and one via. Nets that join two channels run on metal3 columns (NX and
NZ beside rows 1 and 2, NG beside XC2, NG and NR at the ends of row 3, where
they reach the gate tracks). The ports (VDD, VSS, D2, N1, NR, NG) and the
inner nets NX, NZ and DC are labelled on metal in the top cell, so a bench
probe such as v(xdut.xopen.xcore.nx) finds its net in the extracted core too.

Dummies and guard ring
----------------------

Each row ends in a dummy on both sides: two fingers of the ladder unit in rows
1 and 2, one MR-sized device in row 3. Gate, drain and source of every dummy go
to VSS, so LVS drops them. One p+ substrate ring (the kit's guard ring
procedure, on VSS) surrounds the whole core, and the devices have no rings of
their own. The VSS tracks and the row 3 dummies end on the ring's metal1.

Each row 3 dummy has its gate and both contacts on a metal1 spine beside it.
The spines also reach down to a p+ tap strip that runs under row 3, 0.9 um
below its diffusion. The strip is needed because the bottom ends of the row 3
devices lie at least 16.0 um from the ring, beyond the 15 um of rule LU.2.

Area
----

The core is 140.5 um by 34.1 um, 4794 um^2 (vb_core.area_um2 = 4793.9 in
``signoff run signoff/vb_core.toml``). Row 1 with XC2 and the metal3 columns
sets the width. The turned row 3, 55.9 um wide with its tap strip, sits above
row 2 and leaves the space beside it empty.

.. image:: vb_core_layout.png

The figure is made by ``make layout-png`` (layout/plot_layout.py on the GDS)
and shows the whole core, row 1 at the bottom and row 3 at the top.

Sign-off of the core
--------------------

``signoff run signoff/vb_core.toml`` holds the drawn core on its own:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation, in the kit's KLayout deck and in Magic's full rules
   * - lvs
     - 221 devices and 6 ports match (dummies dropped)
   * - pex
     - 379.1 fF of wiring, capacitance only (vb_core.wiring_fF)
   * - core_balance, 0.95 to 1.05
     - 0.9972 at tt, 0.9770 at ss, 1.0252 at ff (extracted core)
   * - fault layout_m2_short
     - caught by lvs

The row comes from benches/core.sp. It feeds N1, NR and NG with the design
branch current of 42.9 nA from ideal sources, holds D2 at VDD - 0.95 V (the
level of PG in the macro) and reads the M2 branch current over 42.9 nA. The
schematic gives 0.9972, 0.9770 and 1.0259 at tt, ss and ff. Scratch runs on
schematic copies of vb_core.spice gave the figure's sensitivity at tt:

- one MR device shorted: +8 %
- one M2 ladder missing: -3.6 %
- one M6 ladder missing: -1.7 %
- MR gate on NR: -31 %
- one M2 ladder device shorted: +0.4 %

The last one is the planted layout fault, which only LVS can see.

Capacitance of the drawn core (``signoff extract signoff/vb_core.toml
vb_core``, build/extracted/vb_core.spice, wiring only, all couplings summed,
with the part to VSS in brackets):

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Estimate before the core was drawn
   * - N1
     - 79.0 fF (26.2 fF)
     - 30 fF
   * - NR
     - 116.2 fF (42.3 fF)
     - 30 fF
   * - NG
     - 74.4 fF (29.2 fF)
     - 30 fF
   * - D2
     - 0.8 fF (0.3 fF)
     - 10 fF


Output mirror
-------------

layout/vb_output_mirror.tcl draws 156 units, each a 4/6 um mirror device with
a 2/1.5 um cascode beside it, as an array of 26 by 6 units inside a ring of
dummy units (28 by 8 cells, 281.9 by 90.4 um).

- The 36 input units fill the middle of the two centre rows.
- A and B alternate in every row as a checkerboard. Each group of output A
  takes cells in pairs placed point-symmetric about the array's centre, and
  output B is output A mirrored about the vertical axis, so every group has
  its centroid at the centre.
- Bit 0 has one unit a side and cannot be placed so. The two bit 0 units sit
  side by side, half a pitch either side of the centre line and 1.5 rows below
  the centre. The fixed units and bit 0 together have their centroid at the
  centre.
- A p+ strip on VSS runs under every row of units, the rows being 11 um apart,
  so every n-diffusion lies within about 6 um of a tap (LU.2 asks for 15 um).
  The strips end on the substrate ring.
- IIN, NC and the CG lines run on metal2 tracks along every row to metal3
  columns on the left, with a VSS metal2 track between IIN and the CG lines.
- The outputs do not run on metal2. Each cascode drain rises by a stacked via
  to a metal3 track of its own over the units, IOUTA and IOUTB each between
  VSS metal3 shields, and a VSS metal3 cover lies over IIN. A VSS metal2 plane,
  cut in two so that no part is wider than 3 um, covers the mirror gates under
  the outputs. The outputs reach metal3 columns on the right, with a VSS
  column between them.

The shields took the coupling that the first drawing had (``signoff extract
signoff/vb_output_mirror.toml vb_output_mirror``):

.. list-table::
   :header-rows: 1

   * - Pair
     - First drawing (fF)
     - Shielded (fF)
   * - IOUTA to IOUTB
     - 132.4
     - 0.55
   * - IIN to IOUTA
     - 105.2
     - 1.01
   * - IIN to IOUTB
     - 10.1
     - 1.48
   * - NC to IOUTA, IOUTB
     - 12.1, 21.0
     - 3.97, 3.95
   * - largest CG line to an output
     - 13.3
     - 2.2
   * - IIN to VSS
     - 393
     - 911
   * - IOUTA, IOUTB to VSS
     - 45, 59
     - 455, 458

Each output carries about 0.4 pF more to VSS, most of it from the plane. That
costs 3.4 us of startup_fast at ss and doubles what a supply signal puts on a
pin whose next stage moves with the supply (datasheet). The outputs stay away
from the bit lines, because CG4 beside IOUTA once coupled a code change into an
output (doc/failures.rst).

The row mirror_copy (benches/output_mirror.sp) feeds 85.7 nA into IIN from an
ideal source, biases NC from an nfet diode at 21.4 nA as in the macro, sets
the CG lines for code 13 and holds both outputs near 0.9 V. It reads each output
over 42/36 of the input current, and one unit too many or too few moves it by
2.4 %.

Pfet mirror
-----------

layout/vb_pmirror.tcl draws one row of 13 pfet units at an 8 um pitch, each a
mirror device (w = 4, l = 6) above its cascode (w = 4, l = 3), with a dummy unit
on VDD at each end. The single NC unit takes the centre and the two diode units
flank it. The other branches are placed symmetric about the centre (IIN at 8
and 48 um either side, N1 at 24, NR at 32, NG at 40), so every branch has its
centroid at the centre. PG and PC run on metal2 over the gate metal of their
rows, the branch outputs on metal2 tracks below the row, and the diode drains
reach the mirror gates through one metal3 column. One n-well ring on VDD
surrounds the row. The leaf has no substrate tap of its own, because VSS is not
one of its ports, so the top must tap the substrate around it.

Extracted wiring: PG 56.5 fF, PC 29.7 fF, N1 10.2 fF, NR 13.4 fF, NG 16.4 fF,
NC 1.5 fF and IIN 17.1 fF. The row copy_error (benches/pmirror.sp) feeds the
diode 42.9 nA, holds each branch output at its level in the macro at tt and PC
at its level at each corner, and reads the worst copy ratio error of a branch
against the diode branch.

Start-up block
--------------

layout/vb_startup.tcl stands the 22 devices in one column with their contacts
at the sides, and the nets run on metal2 tracks beside the column. The nfets sit
in a substrate ring on VSS. From the bottom they are the four sense units, the
seven kick diodes with XKC, XD and XKG side by side in the middle of them
(the slot of an eighth, taken out for a stronger kick, stays empty), then
XI and the clamp nfet XCN. The kick is the ratio of those units, so they share
one orientation and one neighbourhood. The four pfets (XU, XCP, XM and XMC) sit
in their own n-well ring on VDD above, with the series switch XE in the
pull-up's supply (VU, joined across the column by a metal3 bridge), and the
OFF pull-down XOD sits at the top of the nfets. ARM and OFF are ports, S is
labelled on its track, so the macro's startup bench reads it in the extracted
block, and NG is a
labelled piece of metal2 with no device, because the block has none on NG.

The row
startup_block_branch (benches/startup_block.sp) starts OFF at VDD, holds PG, PC
and NR at their running levels and reads the current from VDD.

Cascode bias and trim switch
----------------------------

layout/vb_cascode_bias.tcl stacks the four l = 14 um pfets of the PC diode in
an n-well ring, every other device flipped so that each series node is a short
strap. XNS sits directly on XNC in a substrate ring. Extracted wiring: PC
15.0 fF, NC 7.7 fF. Its row mirror_headroom (benches/cascode_bias.sp) feeds
21.4 nA into NC and reads the V_SD that PC leaves a pfet mirror device.

layout/vb_trim_switch.tcl draws one column a bit, bit 4 on the left. The
inverter pfet sits in its own n-well ring, and the inverter nfet, the pull-down
and the pass device in a substrate ring. TRIM4 to TRIM0 enter on metal2 at the
top edge, CG4 to CG0 leave on metal2 at the bottom edge, and VDD, VSS and NC run
on metal3 rails. Extracted wiring: CG4 to CG0 1.05 to 1.07 fF, NC 4.8 fF, TRIM4
to TRIM0 5.4 to 5.5 fF. Its row cg_error (benches/trim_switch.sp) sets codes 0,
13 and 31, each from its own NC diode, and reads the worst CG level against NC
for a set bit and VSS for a clear bit.

Enable and re-arm
-----------------

layout/vb_enable.tcl stands the 44 devices in one column, nfets in a substrate
ring below and pfets in an n-well ring above, from a table of device rows.
The analog nets (PG, PC, N1, NR, NG, IIN, NC and the copies' nodes) run on
metal2 tracks on the left side, which faces the macro's bus, and the logic on
the right. The comparator inverter on DET sits at the boundary of the two
rings, so DET (about 7 fF) and FIRE stay short, and the 10/16 um timing
capacitor XCT at the bottom. The script refuses any two nets that would share
a track or a metal1 height before Magic draws them.

Its bench (benches/enable_block.sp) holds one copy armed (EN low, PG and PC
each sinking the start-up kick of the corner, 135, 80 and 200 nA, and the other
nets 1 nA) and one copy running (every switched net at its running level at tt,
OFF rising at 20 us as the latch releases). It reads the worst distance of a
switched net from its rail when armed, the worst switch leakage when running,
and the running copy's own supply current, which is the detector's.

The top
-------

layout/virga_bias.tcl places the seven leaves in three rows and joins them by
straight routes between coordinates, with the primitives of the leaves and a
via stack from metal1 to metal4. Every leaf's size is read from its cell and
every port from its labels when the script runs.

- The output mirror lies along the bottom edge, flipped left to right so that
  its gate columns face the trim switch. vb_core and vb_pmirror sit above it
  with their tops level. The top row holds vb_enable, vb_startup (both turned
  by a quarter), vb_cascode_bias and vb_trim_switch.
- VSS (outer) and VDD form a ring, on metal3 along the bottom and top and on
  metal4 along the sides, with straps into every leaf. A p+ tap ring on VSS
  lies under the VSS ring, and a p+ strip runs under vb_pmirror, which has no
  tap of its own. Magic's full rules, LU.2 among them, find nothing more.
- The nets that set the current (PG, PC, N1, NR, NG, IIN, NC) run as a metal3
  bus between the middle and the top row. TRIM4 to TRIM0, EN, ARM and OFF run
  in a channel of their own above the top row, and CG4 to CG0 go down to the
  mirror's columns to the right of vb_pmirror, so no digital wire crosses
  vb_core or the mirror's units.
- IOUTA and IOUTB leave the mirror at the bottom edge on metal4 with a VSS
  shield between them. In the top's extraction IOUTA couples to IOUTB by
  0.76 fF and IIN to the outputs by 1.01 and 1.48 fF.

The macro is 291.2 by 180.3 um (52,504 um^2, virga_bias.area_um2). The top
cell itself uses p+ taps, li, metal1 to metal4 and via1 to via3, and no
metal5. Its pins, as the LEF gives them:

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Side
     - Place (um)
   * - VDD
     - metal4
     - top
     - x 144.61 to 146.61
   * - VSS
     - metal3
     - top
     - x 150.14 to 159.86, the VSS ring
   * - IOUTA
     - metal4
     - bottom
     - x 7.70 to 8.04
   * - IOUTB
     - metal4
     - bottom
     - x 5.70 to 6.04
   * - EN
     - metal3
     - right
     - y 168.49 to 168.89
   * - TRIM4 to TRIM0
     - metal3
     - right
     - y 169.49 to 173.89, one a micrometre

signoff/virga_bias_top.toml (kind analog) lists the seven leaves and the top
as cells with their layouts. ``signoff run signoff/virga_bias_top.toml`` in
make test finds zero DRC errors in both decks, matches all eight cells in LVS
(the top with 10 ports), extracts capacitance (4.36 pF of wiring in the top
itself) and holds the LEF that ``lef write -hide`` gives to its check: class
BLOCK, each pin on its own metal and every other metal under obstructions.
Its rows come from benches that probe only the pins of the whole extracted
top (benches/dc_top.sp, benches/startup_top.sp):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, ss, ff
   * - output_a_corners, output_b_corners (dc read 2 ms after a 10 us ramp)
     - 74.1 to 133.3 nA
     - 99.39, 93.22, 107.92 nA
   * - startup_fast (10 us ramp)
     - at most 200 us
     - 71.3, 83.0, 47.5 us
   * - pin peak after the 10 us ramp passes 1.62 V
     - at most 200 nA
     - 106.4, 99.3, 111.2 nA

.. image:: virga_bias_layout.png

Routes in the macro's benches
-----------------------------

The benches of signoff/virga_bias.toml simulate each leaf's own extraction,
and benches/routes.inc wraps the instance list (virga_bias_open, the same list
that LVS reads) with a capacitor on every net between leaves. Each value is
the net's capacitance in the top's extraction less what the leaves' own
extractions hold on it, as benches/route_caps.py gives it (``signoff extract
signoff/virga_bias_top.toml`` on the top and its leaves). The route's coupling
of PG and PC to VDD stays a capacitor to VDD.

.. list-table::
   :header-rows: 1

   * - Net
     - Route (fF)
     - Estimate before the top
   * - PG, and PG to VDD
     - 30.8, 3.9
     - 20, none
   * - PC, and PC to VDD
     - 31.6, 0.9
     - 20, none
   * - N1, NR, NG
     - 22.2, 24.4, 24.1
     - 10 each
   * - IIN, NC
     - 31.6, 40.9
     - 10, 20
   * - CG4 to CG0
     - 11.0 to 12.0
     - 5 each
   * - ARM, OFF
     - 9.9, 16.4
     - none
   * - IOUTA, IOUTB
     - 3.1, 3.3
     - 10 each

D2 and PG are one net in the top, and the loop bench opens the loop at the
core's D2 port, so the whole route is on PG. The leaves with these routes and
the whole extracted top agree to 0.001 nA on the dc read and within 0.3 us on
startup_fast at every corner (the macro's signoff run against
the top's signoff run).
