Crossings of the ranges
=======================

CI holds virga_bias to its rows at tt (27 C, 1.8 V), ss (0 C, 1.62 V, res and
cap high) and ff (70 C, 1.98 V, res and cap low). Those three corners pair slow
transistors with low supply and cold, and fast transistors with high supply and
heat. Before the corners count as closed, the shortest bench of each block runs
once more at the crossings that the ranges allow, outside CI.

How the run is made
-------------------

``make crossings`` runs the dc, line, startup, interrupt, loop, enable and
isolation benches in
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

All figures come from one ``make crossings`` run on the circuits and drawings
of commit 3c03249 (seven kick diode units in vb_startup): the seven leaves
extracted, and the routes between them on the capacitors of
benches/routes.inc, taken from the extracted top. The outputs A and B are
equal in every run, because no mismatch is drawn, and the settled start-up
output equals the dc output. The run exited with status 0 and took 690 s on
8 threads.

=============  =======  =======  =======  =======  =======  =======  =======  =======  =======
Corner         Output   Line     Start    Start    Enable   Interr.  Interr.  Isol.    Loop
               (nA)     (%/V)    peak     (us)     (us)     (us)     peak     (fC)     gain
                                 (nA)                                (nA)
=============  =======  =======  =======  =======  =======  =======  =======  =======  =======
tt             99.39    0.765    106.4    71.3     69.2     46.8     155.2    3.84     0.667
ss             93.22    0.852    99.3     83.1     80.1     76.7     137.3    4.21     0.675
ff             107.92   0.691    111.7    47.7     46.6     50.4     174.7    3.38     0.658
ss_high_vdd    93.50    0.853    115.4    84.8     82.5     83.1     161.1    4.19     0.675
ff_low_vdd     107.65   0.691    107.7    85.4     87.7     88.2     150.4    3.40     0.658
tt_0c          97.49    0.842    112.1    80.2     78.0     76.7     147.6    4.06     0.675
tt_70c         103.53   0.684    103.5    62.2     61.1     65.8     158.3    3.59     0.658
ff_rc_high     107.92   0.691    111.7    47.7     46.6     50.4     174.7    3.39     0.658
ss_rc_low      93.22    0.852    99.3     83.2     80.1     76.6     137.4    4.19     0.675
=============  =======  =======  =======  =======  =======  =======  =======  =======  =======

Start is startup_fast after the 10 us ramp and its pin peak; the 1 ms ramp
settles within 5 % before the supply reaches 1.62 V at every crossing. Enable
is the longest of the three enable cases, and the interrupt columns the
longest recovery and highest pin peak of the nine interruption cases, whose
ratios all read 1.000. The interrupt bench brings the supply back to VDD 10 us
after it starts to return, from any level, and the interrupt peaks hold for
that edge; a return at the supply ramp's slope peaks above 200 nA
(doc/datasheet.rst). Every row that applies is met at every crossing:

====================================  ================  ==========  ============  ======
Row                                   Limit             Worst       Where         Status
====================================  ================  ==========  ============  ======
output_a_typical, output_b_typical    95 to 105 nA      99.39 nA    tt            met
output_a_corners, output_b_corners    74.1 to 133.3 nA  93.22 nA    ss            met
line                                  at most 2 %/V     0.853 %/V   ss_high_vdd   met
startup_fast                          at most 200 us    85.4 us     ff_low_vdd    met
startup_slow                          at most 200 us    0 us        every corner  met
startup_peak_fast                     at most 200 nA    115.4 nA    ss_high_vdd   met
startup_peak_slow                     at most 200 nA    109.8 nA    ff            met
startup_off_drop                      at most 50 mV     0.037 mV    ff            met
startup_kick_level                    at most 50 mV     0.0024 mV   ss_high_vdd   met
interrupt_low, interrupt_high         0.95 to 1.05      1.000       every corner  met
interrupt_recovery                    at most 200 us    88.2 us     ff_low_vdd    met
interrupt_recovery_aim                at most 100 us    88.2 us     ff_low_vdd    met
interrupt_peak (10 us return)         at most 200 nA    174.7 nA    ff            met
enable_time                           at most 100 us    87.7 us     ff_low_vdd    met
enable_peak                           at most 200 nA    112.8 nA    ss_high_vdd   met
isolation                             at most 10 fC     4.21 fC     ss            met
loop_gain                             at most 0.8       0.675       ss            met
====================================  ================  ==========  ============  ======

enable_supply and the two enable_leak rows are given at tt and ff alone and
read 0.105 nA, 0.091 nA and 0.189 nA. At the crossings the leakage is highest
at ff_low_vdd (0.166 nA) and tt_70c (0.152 nA), under the 1 nA of ff.

The start at ff_low_vdd
-----------------------

Hot transistors at the low supply give the slowest start. With eight kick
diode units the start there took 99.5 us, the recovery 101.0 us and the wake
from EN 100.3 us, and interrupt_recovery_aim and enable_time were missed
(make crossings on commit 1fa3842, seven leaves extracted). The latch let go with NR 40 mV below its
final value and the core crept the rest of the way in a tail of about 54 us.
Seven units give a stronger kick, which carries the core nearer its final
state before the latch lets go (doc/failures.rst, "Slow start at ff and
1.62 V"). The price is at tt, where the outputs now pass the 5 % band and come
back: startup_fast there went from 52.4 to 71.3 us (the two make crossings
runs, seven leaves extracted), still inside the aim.

- The latch node OFF sits within 37 uV of VDD and the kick node S within
  2.4 uV of VSS 1 ms after either ramp, so the start-up block stays at leakage
  at every crossing.
- ff_rc_high and ss_rc_low repeat ff and ss to within 0.2 us, 0.1 nA and
  0.02 fC. virga_bias contains no kit resistor or capacitor, so they move only
  the next stage's resistor.
- The isolation charge stays between 3.4 and 4.2 fC, against 10 fC.
