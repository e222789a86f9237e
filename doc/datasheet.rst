virga_bias datasheet
====================

virga_bias is a trimmed 100 nA current reference for the always-on domain of an
SoC on SKY130 (sky130A, nfet_01v8 and pfet_01v8 only). It sinks two currents,
IOUTA and IOUTB, for wake-up comparators, retention regulators and clock
monitors. The current is set by a threshold-cancelling MOS resistor, in which
MR runs in triode and a replica MR' carries V_TH into its gate, so V_TH drops
out of the current. A 5-bit binary trim on pins corrects the remaining spread.
Each output is (29 + code) units of 2.381 nA, which is 100 nA at the nominal
code 13.

Block diagram
-------------

::

   VDD ──┬─────────────┬───────────────┬──────────────────────────┐
         │             │               │                          │
     vb_startup    vb_pmirror ──PC── vb_cascode_bias ──NC──┐      │
     kick on PG    diode PG, copies                        │      │
     and PC        into every branch                       ▼      │
         │             │  │  │  └──── IIN ────────► vb_output_mirror ──► IOUTA
         └──PG, PC──►  ▼  ▼  ▼                     36 : 29 + code  ──► IOUTB
                   vb_core: MR, MR', M1/M2 and               ▲
                   M6/M7 ladders, tail, cascode     CG4..CG0 │
                                                    vb_trim_switch ◄── TRIM4..TRIM0
   VSS ─────────────────────────────────────────────────────────────────┘

Every block is drawn (doc/layout.rst). The six drawings are not yet placed in
a top cell, so the routes between them are estimates in
design/virga_bias.spice.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - Always-on supply, 1.62 to 1.98 V
   * - VSS
     - ground
     - Ground, 0 V
   * - IOUTA
     - output
     - 100 nA sink at code 13, pin between 0.3 and 1.3 V
   * - IOUTB
     - output
     - Second 100 nA sink, same code and range as IOUTA
   * - TRIM4..TRIM0
     - input
     - Static CMOS trim code, TRIM4 the most significant bit, nominal 13

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Output pin voltage
     - 0.3
     -
     - 1.3
     - V
   * - Trim code
     - 0
     - 13
     - 31
     -
   * - Wait after a trim code change before a reading
     - 50
     -
     -
     - us

Each output drives a diode-connected pfet next stage through 10 kOhm, as in
every testbench (benches/next_stage.inc). The supply ramps from 0 V in 10 us or
in 1 ms. The production trim reads output A at code 16 at 27 C and 1.8 V and
sets one code for both outputs (virga_trim).

The macro recovers from supply interruptions. After the supply falls to 0 V
for 0.5 to 200 us, or dips to 0.3, 0.6, 1.0 or 1.3 V for 100 us, both outputs
are back at their values 1 ms after the supply returns (interrupt bench, rows
interrupt_low and interrupt_high at every corner). The slowest case, a dip to
0.3 V at ss, is back within 5 % after 474 us (records of the interrupt bench at
ss, six leaves extracted).

The corners of the characteristics are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss
     - ss
     - 1.62
     - 0
     - res and cap high
   * - ff
     - ff
     - 1.98
     - 70
     - res and cap low

Electrical characteristics
--------------------------

The table holds every row of signoff/virga_bias.toml, the specification's rows
and the project's own. Its values come from ``make datasheet``, which runs
every bench in one ``signoff sim`` call (run folder build/datasheet/signoff) at
the corners of its rows, as ``signoff run`` does, with signoff's default 30
mismatch samples at each corner for trim_a and trim_b.

- Min and Max are taken over the row's own corners and samples. Rows that the
  specification gives at one corner (tt, or ss for compliance) have that
  corner only.
- Typ is the tt value, or the mean of the 30 tt samples for trim_a and trim_b.
  A row without tt has no Typ.
- The view names the extracted leaves: every figure comes from the
  capacitance extractions of the six drawn leaves, with the routes between
  them estimated. model_agreement compares the Verilog-A model with that same
  view.
- The table gives values, not verdicts. Whether a row is met is the verdict of
  ``signoff run`` (README.md), and every open item is listed in
  signoff/pending.

.. include:: datasheet_characteristics.rst

Typical performance
-------------------

Every plot is made by doc/datasheet_plots.py in ``make datasheet``. The trim
transfer, compliance, start-up and trimmed drift come from the run folder
build/datasheet/signoff with the six leaves extracted. Records too long to simulate on
the transistors at every code come from the Verilog-A model
(``make model-sweeps``, build/model/sweeps).

.. figure:: datasheet_drift.png
   :width: 100%

   Both trimmed outputs from 0 to 70 C at each corner's supply, after the
   production trim at 27 C and 1.8 V. drift bench at tt, ss and ff,
   six leaves extracted (spec/drift/<corner>/drift.csv).

.. figure:: datasheet_codes.png
   :width: 100%

   Output A at all 32 trim codes from 0 to 70 C, tt, 1.8 V. Verilog-A model
   (build/model/sweeps/temperature_tt.csv).

.. figure:: datasheet_supply.png
   :width: 100%

   Output A at code 13 against supply. The lines are the Verilog-A model at
   27 C (build/model/sweeps/supply_<corner>.csv). The points are the line
   bench at each corner's own temperature, six leaves extracted
   (spec/line/<corner>/run.log), so the ss and ff points sit apart from the
   model lines by the drift between 27 C and 0 C or 70 C.

.. figure:: datasheet_compliance.png
   :width: 100%

   Both outputs against the forced pin voltage at ss (0 C, 1.62 V), code 13,
   with the band of 1 % around the 0.9 V value. compliance bench,
   six leaves extracted (spec/compliance/ss/compliance.txt).

.. figure:: datasheet_trim.png
   :width: 100%

   Both outputs at every code at tt (top) and the step between adjacent codes
   as a share of 100 nA (bottom). The points are the trimdac bench,
   six leaves extracted (spec/trimdac/tt/trimdac.txt). The lines are the
   Verilog-A model from the model bench (spec/model/tt/compare.csv).

.. figure:: datasheet_lot.png
   :width: 100%

   Trimmed error of both outputs over a simulated lot of 100 parts at tt,
   27 C and 1.8 V, with the 4 % limits. ``make trim-lot`` runs the production
   trim on each part, six leaves extracted, with the kit's mismatch and fixed
   seeds 1000007001 to 1000007100 (build/trim_lot.csv).

.. figure:: datasheet_startup.png
   :width: 100%

   Both outputs after the 10 us and the 1 ms supply ramp at ss and ff, with
   time counted from the supply passing 1.62 V. The marker is the highest pin
   current after that moment, and the dotted red line is the 200 us limit.
   startup bench, six leaves extracted (spec/startup/<corner>/startup_fast.txt
   and startup_slow.txt).

.. figure:: leaves_layout.png
   :width: 100%

   The six drawn leaves: vb_output_mirror (281.9 by 90.4 um) on top, vb_core
   and vb_pmirror, then vb_startup, vb_cascode_bias and vb_trim_switch
   (``make layout-png`` from build/layout/LEAF.gds).

Logic
-----

The macro has no logic, because the trim code is static on its pins and is
decoded by five inverters in vb_trim_switch, so there is no RTL, no OpenROAD
flow and no logic fault.
