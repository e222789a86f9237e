Layout
======

Every leaf of virga_bias is drawn by its own Magic script in layout/, which
places cells of the kit's device generators (nfet_01v8 and pfet_01v8) and
wires them. The scripts share the drawing primitives of layout/primitives.tcl
(rectangles, vias, labels, a generator call in a cell of its own, the kit's
guard ring). ``make layout`` empties build/layout and builds every leaf from
nothing into build/layout/LEAF.mag and LEAF.gds. Nothing that the scripts write
is committed.

Each leaf has a configuration of kind analog, signoff/LEAF.toml, that holds it
to zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match, a capacitance extraction and one row of its own from a short bench on the
extracted leaf alone. All six end in SIGNOFF PASS in ``signoff run`` (figures
below from ``signoff run signoff/LEAF.toml``; rows at tt, ss and ff).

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
     - 1658.8
     - mirror_copy, 0.985 to 1.015
     - 1.0016, 1.0016, 1.0020
   * - vb_pmirror
     - 124.5 x 16.7
     - 26
     - 389.5
     - copy_error, at most 2 %
     - 0.0053, 0.0031, 0.0071 %
   * - vb_startup
     - 25.3 x 68.2
     - 21
     - 133.0
     - startup_block_branch, at most 2 nA
     - 0.0092, 0.0077, 0.0129 nA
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

Dummies drawn with every terminal on one supply are dropped by LVS and are not
in the schematics. The leaves are not yet placed in a top cell, so the
routes between them are estimates in design/virga_bias.spice.

.. image:: leaves_layout.png

``make layout-png`` renders doc/leaves_layout.png (layout/plot_layout.py on the
six GDS files). From the top: vb_output_mirror; vb_core and vb_pmirror;
vb_startup, vb_cascode_bias and vb_trim_switch.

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
- Metal2 tracks run along every row in a fixed order (IIN over the mirror gate
  pads, IOUTA, IOUTB, CG0 to CG3, NC, CG4) to metal3 columns at the sides: IIN,
  NC and the CG lines on the left, the outputs on the right. The outputs lie
  next to IIN and NC, away from the bit lines, because CG4 beside IOUTA coupled
  a code change into the output (doc/failures.rst).

Extracted wiring (``signoff extract signoff/vb_output_mirror.toml
vb_output_mirror``, all couplings summed, the part to VSS in brackets): IIN
632.8 fF (392.6), NC 403.7 fF (113.5), CG4 269.5 fF (90.0), CG3 213.1 fF (26.5),
CG2 163.0 fF (22.4), CG1 56.7 fF (11.3), CG0 24.4 fF (4.2), IOUTA 311.0 fF
(45.3) and IOUTB 273.4 fF (59.2). The estimates that stood for these lines in
design/virga_bias.spice (100 fF on IIN and NC, 40 fF on each CG line) are gone.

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

layout/vb_startup.tcl stands the 21 devices in one column with their contacts
at the sides, and the nets run on metal2 tracks beside the column. The nfets sit
in a substrate ring on VSS. From the bottom they are the four sense units, the
eight kick diodes with XKC, XD and XKG side by side in the middle of them, then
XI and the clamp nfet XCN. The kick is the ratio of those units, so they share
one orientation and one neighbourhood. The four pfets (XU, XCP, XM and XMC) sit
in their own n-well ring on VDD above. OFF and S are labelled on their tracks,
so the macro's startup bench reads them in the extracted block, and NG is a
labelled piece of metal2 with no device, because the block has none on NG.

Extracted wiring, each port to all other nets: PG 9.3 fF, PC 10.9 fF, NR
18.3 fF, NG 0.25 fF, with OFF at 16.2 fF and S at 35.9 fF. The row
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

Extracted leaves in the macro
-----------------------------

signoff/virga_bias.toml gives every leaf its layout key (build/layout/LEAF.gds,
parasitics "c"), so every bench, the trim, drift and model commands and every
corner simulate the six extracted leaves. What stays estimated are the routes
between the leaves, which design/virga_bias.spice carries as loads of 5 to
20 fF until the top is drawn.

The extraction moves the macro little. The table gives the dc, startup, iq and
loop benches from ``signoff sim signoff/virga_bias.toml dc startup iq loop
--corner tt,ss,ff``, on the six extracted leaves and again with
``--schematic``.

.. list-table::
   :header-rows: 1

   * - Figure at tt, ss, ff
     - Six leaves extracted
     - Schematic
   * - dc output (nA)
     - 99.40, 93.23, 107.94
     - 99.40, 93.23, 108.16
   * - startup_fast (us)
     - 45.6, 56.3, 51.9
     - 45.3, 54.2, 52.6
   * - pin peak, 10 us ramp (nA)
     - 102.5, 96.7, 107.9
     - 101.5, 96.0, 108.2
   * - quiescent supply current (nA)
     - 339.9, 318.5, 369.4
     - 339.9, 318.5, 370.3
   * - loop gain
     - 0.667, 0.675, 0.658
     - 0.667, 0.675, 0.658
