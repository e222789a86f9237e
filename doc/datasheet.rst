virga_bias datasheet
====================

virga_bias is a trimmed 100 nA current reference for the always-on domain of an
SoC on SKY130 (sky130A, nfet_01v8 and pfet_01v8 only). It sinks two currents,
IOUTA and IOUTB, for wake-up comparators, retention regulators and clock
monitors. The current is set by a threshold-cancelling MOS resistor, in which
MR runs in triode and a replica MR' carries V_TH into its gate, so V_TH drops
out of the current. A 5-bit binary trim on pins corrects the remaining spread.
Each output is (29 + code) units of 2.381 nA, which is 100 nA at the nominal
code 13. A pin EN powers the macro down, and the macro restarts by itself after
a supply interruption. It is one hard macro of 291.2 by 180.3 um with a LEF.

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

   EN ──► vb_enable: EN buffer, collapse detector and reset timer, switches
          on PG, PC, N1, NR, NG, IIN and NC, ARM and OFF to vb_startup

Every block is drawn and placed in the top cell virga_bias (doc/layout.rst).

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
   * - EN
     - input
     - Static CMOS enable, high = on, low = power-down

VDD (metal4) and VSS (metal3) sit at the top edge, IOUTA and IOUTB (metal4) at
the bottom edge, and TRIM4..TRIM0 and EN (metal3) at the right edge. The macro
uses metal1 to metal4, and its LEF covers every other metal with obstructions.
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

EN low holds the macro in its power-on state: PG and PC at VDD, the core
nets, IIN and NC at VSS, the start-up latch armed and its pull-up's supply
opened. It then draws 0.105 nA at tt, and each pin leaks at most 0.091 nA at tt
and 0.189 nA at ff. EN rising restarts it as a supply ramp does, within 80.1 us
at every corner and with a pin peak of at most 109.5 nA, after EN low for 2 us,
for 1 ms or through the supply ramp (enable bench in signoff run, seven leaves
extracted).

The macro recovers from supply interruptions by itself. After the supply falls
to 0 V for 0.5 to 200 us, or dips to 0.3, 0.6, 1.0 or 1.3 V for 100 us, vb_enable
sees the core's cascodes starved, resets the macro to its power-on state for a
few microseconds, and the start-up kick restarts it. Both outputs are back
within 5 % at most 76.7 us after the supply passes 1.62 V on its way back, with
a pin peak of at most 174.7 nA (interrupt bench in signoff run, seven leaves
extracted, rows interrupt_recovery and interrupt_peak at every corner). The
bench brings the supply back to VDD 10 us after it starts to return, from any
level, and the peak holds for that edge. A return at the slope of the 10 us
supply ramp raises the peak above 200 nA while the edge lasts (extracted top at
tt, ss and ff after a dip to 1.3 V, a run outside the repository).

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
  capacitance extractions of the seven drawn leaves, with the routes between
  them taken from the top's extraction (benches/routes.inc). model_agreement
  compares the Verilog-A model with that same view. The rows of the drawn top
  itself (signoff/virga_bias_top.toml) are in doc/layout.rst.
- The table gives values, not verdicts. Whether a row is met is the verdict of
  ``signoff run`` (README.md), and every open item is listed in
  signoff/pending.

.. include:: datasheet_characteristics.rst

Typical performance
-------------------

Every plot is made by doc/datasheet_plots.py in ``make datasheet``. The trim
transfer, compliance, start-up and trimmed drift come from the run folder
build/datasheet/signoff with the seven leaves extracted. Records too long to simulate on
the transistors at every code come from the Verilog-A model
(``make model-sweeps``, build/model/sweeps).

.. figure:: datasheet_drift.png
   :width: 100%

   Both trimmed outputs from 0 to 70 C at each corner's supply, after the
   production trim at 27 C and 1.8 V. drift bench at tt, ss and ff,
   seven leaves extracted (spec/drift/<corner>/drift.csv).

.. figure:: datasheet_codes.png
   :width: 100%

   Output A at all 32 trim codes from 0 to 70 C, tt, 1.8 V. Verilog-A model
   (build/model/sweeps/temperature_tt.csv).

.. figure:: datasheet_supply.png
   :width: 100%

   Output A at code 13 against supply. The lines are the Verilog-A model at
   27 C (build/model/sweeps/supply_<corner>.csv). The points are the line
   bench at each corner's own temperature, seven leaves extracted
   (spec/line/<corner>/run.log), so the ss and ff points sit apart from the
   model lines by the drift between 27 C and 0 C or 70 C.

.. figure:: datasheet_compliance.png
   :width: 100%

   Both outputs against the forced pin voltage at ss (0 C, 1.62 V), code 13,
   with the band of 1 % around the 0.9 V value. compliance bench,
   seven leaves extracted (spec/compliance/ss/compliance.txt).

.. figure:: datasheet_trim.png
   :width: 100%

   Both outputs at every code at tt (top) and the step between adjacent codes
   as a share of 100 nA (bottom). The points are the trimdac bench,
   seven leaves extracted (spec/trimdac/tt/trimdac.txt). The lines are the
   Verilog-A model from the model bench (spec/model/tt/compare.csv).

.. figure:: datasheet_lot.png
   :width: 100%

   Trimmed error of both outputs over a simulated lot of 100 parts at tt,
   27 C and 1.8 V, with the 4 % limits. ``make trim-lot`` runs the production
   trim on each part, seven leaves extracted, with the kit's mismatch and fixed
   seeds 1000007001 to 1000007100 (build/trim_lot.csv).

.. figure:: datasheet_startup.png
   :width: 100%

   Both outputs after the 10 us and the 1 ms supply ramp at ss and ff, with
   time counted from the supply passing 1.62 V. The marker is the highest pin
   current after that moment, and the dotted red line is the 200 us limit.
   startup bench, seven leaves extracted (spec/startup/<corner>/startup_fast.txt
   and startup_slow.txt).

.. figure:: datasheet_rejection.png
   :width: 100%

   Output A's current against a signal on the supply, with pin A held at
   0.9 V and pin B on its next stage (solid), and with both pins on their next
   stages (dashed), where each pin follows the supply and its own 0.45 pF
   adds to the figure. supply_rejection bench at tt, ss and ff, seven leaves
   extracted (spec/supply_rejection/<corner>/supply_rejection.txt).

.. figure:: virga_bias_layout.png
   :width: 100%

   The drawn macro, 291.2 by 180.3 um: the output mirror along the bottom,
   vb_core and vb_pmirror above it, and vb_enable, vb_startup,
   vb_cascode_bias and vb_trim_switch in the top row (``make layout-png``
   from build/layout/virga_bias.gds).

Logic
-----

The macro has no logic, because the trim code is static on its pins and is
decoded by five inverters in vb_trim_switch, so there is no RTL, no OpenROAD
flow and no logic fault.
