Layout
======

Core
----

vb_core is the only drawn block. layout/vb_core.tcl draws it in Magic from the
kit's nfet_01v8 generator and writes build/layout/vb_core.mag and
build/layout/vb_core.gds (``make layout``). Nothing that the script writes is
committed. The circuit is exactly design/vb_core.spice: 20 ladders of ten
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
     - Estimate in design/virga_bias.spice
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

Extracted core in the macro
---------------------------

signoff/virga_bias.toml gives vb_core its layout (build/layout/vb_core.gds,
parasitics "c"), so every bench, the trim and drift commands and every corner
simulate the extracted core with the other blocks as schematics. The
estimated wire loads on D2, N1, NR and NG in design/virga_bias.spice now stand
for the routes between the core and the other blocks only (5 to 10 fF).

The extraction moves the macro very little. The table sets the figures of the
startup, iq and dc benches from ``signoff sim`` at tt, ss and ff with
``--schematic`` against the same runs on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure at tt, ss, ff
     - Extracted core
     - Schematic
   * - dc output (nA)
     - 99.42, 93.23, 107.96
     - 99.42, 93.23, 108.18
   * - startup_fast (us)
     - 43.8, 56.7, 30.8
     - 40.8, 53.3, 28.9
   * - quiescent supply current (nA)
     - 297.4, 278.6, 323.3
     - 297.4, 278.6, 324.0

The loop gain reads 0.667, 0.675 and 0.658 at tt, ss and ff on the extracted
core (``signoff run``), as it did on the schematic.
