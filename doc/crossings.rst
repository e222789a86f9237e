Crossings of the ranges
=======================

CI holds virga_bias to its rows at tt (27 C, 1.8 V), ss (0 C, 1.62 V, res and
cap high) and ff (70 C, 1.98 V, res and cap low). Those three corners pair slow
transistors with low supply and cold, and fast transistors with high supply and
heat. Before the corners count as closed, the shortest bench of each block runs
once more at the crossings that the ranges allow, outside CI.

How the run is made
-------------------

``make crossings`` runs the dc, line, startup and loop benches in one
``signoff sim`` call on signoff/crossings/virga_bias_crossings.toml, without
mismatch (``--samples 0``). That configuration includes signoff/virga_bias.toml
and adds the six corners below. CI runs only the configurations directly in
signoff/, so none of these runs gates CI. The log is kept in
build/crossings.log and the runs in build/signoff/virga_bias_crossings/.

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

The run below simulated vb_core as its capacitance extraction from the layout
(build/layout/vb_core.gds, made by ``make layout``) and every other block as
its schematic.

Results
-------

All figures come from one ``make crossings`` run, vb_core extracted and the
other blocks schematic. The outputs A and B are equal in every run, because no
mismatch is drawn, and the settled start-up output equals the dc output.

=============  ==========  ========  =========  ========  ===========  ======  =====
Corner         Output      Line      Start      Start     Pin peak     Branch  Loop
               (nA)        (%/V)     10 us      1 ms      10 us (nA)   (pA)    gain
                                     (us)       (us)
=============  ==========  ========  =========  ========  ===========  ======  =====
ss_high_vdd    93.53       0.905     69.0       0         196.8        7.6     0.675
ff_low_vdd     107.68      0.719     86.4       0         107.7        8.1     0.658
tt_0c          97.51       0.894     62.2       0         176.7        7.0     0.675
tt_70c         103.56      0.722     63.5       0         107.9        8.5     0.658
ff_rc_high     107.96      0.719     30.8       0         123.8        10.2    0.658
ss_rc_low      93.23       0.905     56.7       0         147.6        6.4     0.675
=============  ==========  ========  =========  ========  ===========  ======  =====

Against the specification's limits every row that applies is met at every
crossing:

====================================  ================  ==========  ============  ======
Row                                   Limit             Worst       Where         Status
====================================  ================  ==========  ============  ======
output_a_corners, output_b_corners    74.1 to 133.3 nA  93.23 nA    ss_rc_low     met
line                                  at most 2 %/V     0.905 %/V   ss_high_vdd   met
startup_fast                          at most 200 us    86.4 us     ff_low_vdd    met
startup_slow                          at most 200 us    0 us        every corner  met
startup_settled_low                   at least 74.1 nA  93.23 nA    ss_rc_low     met
startup_settled_high                  at most 133.3 nA  107.96 nA   ff_rc_high    met
loop_gain                             at most 0.8       0.675       ss_rc_low     met
====================================  ================  ==========  ============  ======

- ``--corner`` also puts output_a_typical and output_b_typical at every
  crossing, and the run reports them missed at the four corners whose output
  lies outside 95 to 105 nA (worst 107.96 nA at ff_rc_high). The specification
  gives that window at tt only, so these are not misses, but they make
  ``make crossings`` exit with status 1.
- No block stopped working and no row failed, so no crossing is added to the
  project's configuration or to signoff/pending.
- The start-up kick is weakest when hot. At ff_low_vdd and tt_70c the kick
  leaves the outputs 9 to 21 % under their final value, and they creep up
  with the slow mode of the core loop. ff_low_vdd gives the longest start-up,
  86.4 us against the aim of 100 us.
- The kick is strongest when cold at high supply, where the clamp on the
  pull-up gate no longer limits its V_SG. At ss_high_vdd the pin peak is
  196.8 nA, 2.10 times the settled 93.53 nA, just over the aim of twice the
  settled value. No row covers the peak. We kept the kick, because a weaker one
  lengthens the start-up at ff_low_vdd, the slowest crossing.
- The start-up branch draws at most 10.2 pA 1 ms after either ramp, so it
  stays at leakage at every crossing.
- ff_rc_high and ss_rc_low give the figures of ff and ss to within 0.01 us
  and 0.01 nA (startup and dc benches, signoff sim on signoff/virga_bias.toml
  at ff and ss, same view), so the passives move none of these figures.
