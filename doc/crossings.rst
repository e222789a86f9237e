Crossings of the ranges
=======================

CI holds virga_bias to its rows at tt (27 C, 1.8 V), ss (0 C, 1.62 V, res and
cap high) and ff (70 C, 1.98 V, res and cap low). Those three corners pair slow
transistors with low supply and cold, and fast transistors with high supply and
heat. Before the corners count as closed, the shortest bench of each block runs
once more at the crossings that the ranges allow, outside CI.

How the run is made
-------------------

``make crossings`` runs the dc, line, startup, interrupt and loop benches in
one ``signoff sim`` call on signoff/crossings/virga_bias_crossings.toml,
without mismatch (``--samples 0``). That configuration includes
signoff/virga_bias.toml and adds the six corners below. Each row is judged at
its own corners: a row given at tt alone (output_a_typical, output_b_typical)
is judged at tt, and every other row at tt, ss, ff and the six crossings. The
target exits with status 1 only when a row is missed or a run fails. CI runs
only the configurations directly in signoff/, so none of these runs gates CI.
The log is kept in build/crossings.log and the runs in
build/signoff/virga_bias_crossings/.

=============  =======  =======  ======  ============
Corner         Process  VDD (V)  T (C)   res and cap
=============  =======  =======  ======  ============
ss_high_vdd    ss       1.98     0       high
ff_low_vdd     ff       1.62     70      low
tt_0c          tt       1.8      0       typical
tt_70c         tt       1.8      70      typical
ff_rc_high     ff       1.98     70      high
ss_rc_low      ss       1.62     0       low
=============  =======  =======  ======  ============

The last two corners set the passives against the transistors. virga_bias
contains no kit resistor or capacitor, so they only move the 10 kOhm
res_high_po of the next stage in the benches.

Results
-------

All figures come from one ``make crossings`` run with the six leaves
extracted and the routes between them estimated in design/virga_bias.spice.
The outputs A and B are equal in every run, because no mismatch is drawn, and
the settled start-up output equals the dc output. The run exited with status 0.

=============  ==========  ========  =========  ========  ===========  =========  =========  =====
Corner         Output      Line      Start      Start     Pin peak     VDD-OFF    Interrupt  Loop
               (nA)        (%/V)     10 us      1 ms      10 us (nA)   (uV)       ratios     gain
                                     (us)       (us)
=============  ==========  ========  =========  ========  ===========  =========  =========  =====
ss_high_vdd    93.51       0.852     78.2       0         108.2        12.9       1.000      0.675
ff_low_vdd     107.67      0.691     94.2       0         107.7        13.9       1.000      0.658
tt_0c          97.50       0.842     71.9       0         107.5        11.2       1.000      0.675
tt_70c         103.54      0.681     71.3       0         103.5        15.4       1.000      0.658
ff_rc_high     107.94      0.691     51.9       0         107.9        23.3       1.000      0.658
ss_rc_low      93.23       0.852     56.3       0         96.7         10.6       1.000      0.675
=============  ==========  ========  =========  ========  ===========  =========  =========  =====

The interrupt column gives the lowest and highest ratio of the nine cases
(0 V for 0.5 to 200 us, dips to 0.3 to 1.3 V), which both read 1.000 at every
crossing. Every row that applies is met at every crossing:

====================================  ================  ==========  ============  ======
Row                                   Limit             Worst       Where         Status
====================================  ================  ==========  ============  ======
output_a_typical, output_b_typical    95 to 105 nA      99.40 nA    tt            met
output_a_corners, output_b_corners    74.1 to 133.3 nA  93.23 nA    ss            met
line                                  at most 2 %/V     0.852 %/V   ss            met
startup_fast                          at most 200 us    94.2 us     ff_low_vdd    met
startup_slow                          at most 200 us    0 us        every corner  met
startup_settled_low                   at least 74.1 nA  93.23 nA    ss            met
startup_settled_high                  at most 133.3 nA  107.94 nA   ff            met
startup_off_drop                      at most 50 mV     0.023 mV    ff            met
startup_kick_level                    at most 50 mV     0.0024 mV   ss_high_vdd   met
startup_peak_fast                     at most 200 nA    108.2 nA    ss_high_vdd   met
startup_peak_slow                     at most 200 nA    109.4 nA    ff            met
interrupt_low, interrupt_high         0.95 to 1.05      1.000       every corner  met
loop_gain                             at most 0.8       0.675       ss            met
====================================  ================  ==========  ============  ======

- No block stopped working and no row failed, so no crossing is added to the
  project's configuration or to signoff/pending.
- The start-up kick is weakest when hot. ff_low_vdd gives the longest start-up,
  94.2 us against the aim of 100 us. The earlier run (2/3 um output units, IIN
  fed by two pfet units, only vb_core extracted) read 86.4 us there.
- The kick is strongest when cold at high supply, but the pin peak at
  ss_high_vdd fell from 196.8 nA in the earlier run to 108.2 nA, 1.16 times the
  settled 93.51 nA. The change came with the four pfet units on IIN, the
  larger output units and the new latch together; we did not run them apart.
- The latch node OFF sits within 23.3 uV of VDD and the kick node S within
  2.4 uV of VSS 1 ms after either ramp, so the start-up block stays at leakage
  at every crossing.
- ff_rc_high and ss_rc_low give the figures of ff and ss to within 0.05 us and
  0.01 nA, so the passives move none of these figures.
