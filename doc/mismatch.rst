Mismatch run
============

The trimmed outputs and the start-up of virga_bias depend on device matching,
so we draw more samples than CI does. CI holds trim_a and trim_b to 30 samples
at tt, ss and ff with signoff's default seeds (samples 1 to 30), and runs the
start-up rows without mismatch. ``make mismatch`` takes a second, fixed draw
that CI never sees, and adds start-up under mismatch at the two extreme
corners.

How the run is made
-------------------

``make mismatch`` runs two ``signoff sim`` calls on
signoff/mismatch/virga_bias_mismatch.toml, which includes
signoff/virga_bias.toml and adds start-up rows with samples. CI runs only the
configurations directly in signoff/, so these rows gate nothing there.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench
     - Corners
     - Samples
     - Rows
   * - ``make mismatch-trim``
     - trim
     - tt, ss, ff (trim at 27 C and 1.8 V)
     - 200 a corner (TRIM_SAMPLES)
     - trim_a, trim_b
   * - ``make mismatch-startup``
     - startup
     - ss, ff
     - 30 a corner (STARTUP_SAMPLES)
     - startup_fast_mismatch, startup_slow_mismatch,
       startup_settled_low_mismatch, startup_settled_high_mismatch,
       startup_branch_mismatch

- Both halves use ``--seed 5``, so sample k carries the ngspice seed
  50000 + k, apart from CI's seeds 1 to 30.
- The start-up rows keep the specification's limits (both start-up times at
  most 200 us, the settled output from 74.1 to 133.3 nA) and the project's
  limit of 2 nA on the start-up branch 1 ms after the ramp. A sample stuck at
  zero fails the settled low row, and a kick left on fails the branch row.
- vb_core is simulated as its capacitance extraction (build/layout/vb_core.gds)
  and every other block as its schematic. signoff labels such runs
  "schematic" in values.csv, because not every block is drawn.
- benches/mismatch_summary.py reads spec/values.csv of each run and prints, for
  each row and corner, the samples found against the samples run, the mean,
  the sample standard deviation and both extremes with their samples. A
  sample without a value, a missing or unreadable file and a value that is not
  a number make it fail. Whether each row is met is signoff's verdict, which
  the logs build/mismatch/trim.log and startup.log keep.

Results
-------

``make mismatch MISMATCH_JOBS=8`` took 51 minutes on 8 cores. Every sample met
its row (signoff sim verdicts), and no sample stayed at zero or kept the kick
on.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples
     - Mean
     - Sigma
     - Least
     - Greatest
   * - trim_a (%)
     - tt
     - 200
     - -0.11
     - 0.83
     - -2.29
     - 1.88
   * - trim_a (%)
     - ss
     - 200
     - -0.11
     - 0.78
     - -2.09
     - 2.27
   * - trim_a (%)
     - ff
     - 200
     - -0.10
     - 0.77
     - -1.83
     - 1.68
   * - trim_b (%)
     - tt
     - 200
     - -0.20
     - 1.11
     - -2.87
     - 2.50
   * - trim_b (%)
     - ss
     - 200
     - -0.24
     - 1.11
     - -3.23
     - 3.10
   * - trim_b (%)
     - ff
     - 200
     - -0.24
     - 1.04
     - -2.78
     - 2.13
   * - startup_fast_mismatch (us)
     - ss
     - 30
     - 57.7
     - 7.4
     - 44.3
     - 71.6
   * - startup_fast_mismatch (us)
     - ff
     - 30
     - 34.2
     - 5.7
     - 29.0
     - 48.1
   * - startup_slow_mismatch (us)
     - ss, ff
     - 30 each
     - 0
     - 0
     - 0
     - 0
   * - startup_settled_low_mismatch (nA)
     - ss
     - 30
     - 93.2
     - 3.9
     - 87.2
     - 104.4
   * - startup_settled_low_mismatch (nA)
     - ff
     - 30
     - 107.9
     - 3.6
     - 102.4
     - 118.2
   * - startup_settled_high_mismatch (nA)
     - ss
     - 30
     - 93.8
     - 3.9
     - 88.2
     - 105.7
   * - startup_settled_high_mismatch (nA)
     - ff
     - 30
     - 108.5
     - 3.6
     - 103.3
     - 119.4
   * - startup_branch_mismatch (pA)
     - ss
     - 30
     - 6.38
     - 0.002
     - 6.38
     - 6.39
   * - startup_branch_mismatch (pA)
     - ff
     - 30
     - 10.26
     - 0.20
     - 9.90
     - 10.61

- The worst trimmed output is trim_b at ss, -3.23 % (sample 50096), against
  4 %. Output B spreads more than output A (sigma 1.0 to 1.1 % against 0.8 %),
  because the code is computed from output A alone and B adds the mismatch of
  its own units. The margin to the row is about 0.7 % at the worst of 600
  samples.
- The untrimmed output at code 13 spreads with a sigma of about 4 % (settled
  rows). The lowest sample, 87.2 nA at ss, keeps 13 nA of margin to the
  trim range's lower end of 74.1 nA.
- The pin peak of the 10 us ramp stays between 116 and 160 nA over the 60
  start-up samples (signoff sim's own summary of peak_fast_na in
  build/mismatch/startup.log), under the project's limit of 200 nA.
