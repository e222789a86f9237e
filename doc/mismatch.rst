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
signoff/virga_bias.toml and adds rows with samples. CI runs only the
configurations directly in signoff/, so these rows gate nothing there.

.. list-table::
   :header-rows: 1

   * - Target
     - Benches
     - Corners
     - Samples
     - Rows
   * - ``make mismatch-trim``
     - trim
     - tt, ss, ff (trim at 27 C and 1.8 V)
     - 200 a corner (TRIM_SAMPLES)
     - trim_a, trim_b, trim_b_sigma
   * - ``make mismatch-startup``
     - startup, interrupt
     - ss, ff
     - 30 a corner (STARTUP_SAMPLES)
     - startup_fast_mismatch, startup_slow_mismatch,
       startup_settled_low_mismatch, startup_settled_high_mismatch,
       startup_off_drop_mismatch, startup_kick_level_mismatch,
       interrupt_low_mismatch, interrupt_high_mismatch

- Both halves use ``--seed 5``, so sample k carries the ngspice seed
  50000 + k, apart from CI's seeds 1 to 30.
- The start-up rows keep the specification's limits (both start-up times at
  most 200 us, the settled output from 74.1 to 133.3 nA) and the project's
  limits on the latch (OFF within 50 mV of VDD and S within 50 mV of VSS 1 ms
  after the ramp) and on supply interruptions (every output back within 5 %
  1 ms after the supply returns). A sample stuck at zero fails the settled low
  row or an interrupt row, and a kick left on fails the latch rows.
- trim_b_sigma is the project's aim for the spread of output B after trim, a
  sigma of at most 0.8 % at each corner, which puts the specification's 4 % at
  5 sigma.
- Every leaf is simulated as its capacitance extraction, with the routes
  between the leaves estimated in design/virga_bias.spice. signoff labels such
  runs "configured" in values.csv.
- benches/mismatch_summary.py reads spec/values.csv of each run and prints, for
  each row and corner, the samples found against the samples run, the mean,
  the sample standard deviation and both extremes with their samples. A
  sample without a value, a missing or unreadable file and a value that is not
  a number make it fail. Whether each row is met is signoff's verdict, which
  the logs build/mismatch/trim.log and startup.log keep.

Results
-------

The figures below come from the two halves of ``make mismatch`` on the six
extracted leaves, summarised by ``make mismatch-summary``. The trim half ran
as the target's ``signoff sim`` command, with ``-j 6``, before
trim_b_sigma was added to the configuration, so its log holds the verdicts of
trim_a and trim_b only and the sigma of output B is read from the summary. It
ran while vb_startup was keyed through a scratch configuration on a copy of
the same drawing (design/vb_startup.spice and layout/vb_startup.tcl unchanged,
by their hashes). The start-up half ran as committed. Every sample met its
row (signoff sim verdicts), and no sample stayed at zero or kept the kick on.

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
     - -0.43
     - 0.74
     - -2.25
     - 1.04
   * - trim_a (%)
     - ss
     - 200
     - -0.66
     - 0.76
     - -2.11
     - 1.14
   * - trim_a (%)
     - ff
     - 200
     - -0.53
     - 0.73
     - -2.16
     - 1.02
   * - trim_b (%)
     - tt
     - 200
     - -0.41
     - 0.83
     - -2.15
     - 1.62
   * - trim_b (%)
     - ss
     - 200
     - -0.65
     - 0.83
     - -2.54
     - 1.37
   * - trim_b (%)
     - ff
     - 200
     - -0.50
     - 0.75
     - -2.29
     - 1.26
   * - startup_fast_mismatch (us)
     - ss
     - 30
     - 63.6
     - 9.6
     - 54.2
     - 83.6
   * - startup_fast_mismatch (us)
     - ff
     - 30
     - 51.2
     - 2.8
     - 44.2
     - 55.6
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
     - 92.1
     - 4.5
     - 85.0
     - 101.9
   * - startup_settled_low_mismatch (nA)
     - ff
     - 30
     - 106.8
     - 4.2
     - 100.1
     - 116.0
   * - startup_settled_high_mismatch (nA)
     - ss
     - 30
     - 92.4
     - 4.5
     - 85.0
     - 102.0
   * - startup_settled_high_mismatch (nA)
     - ff
     - 30
     - 107.1
     - 4.2
     - 100.2
     - 116.1
   * - startup_off_drop_mismatch (uV)
     - ss
     - 30
     - 10.7
     - 0.4
     - 9.8
     - 11.6
   * - startup_off_drop_mismatch (uV)
     - ff
     - 30
     - 24.1
     - 2.4
     - 19.9
     - 29.4
   * - startup_kick_level_mismatch (uV)
     - ss
     - 30
     - 1.05
     - 0.03
     - 1.00
     - 1.11
   * - startup_kick_level_mismatch (uV)
     - ff
     - 30
     - 2.27
     - 0.05
     - 2.18
     - 2.36
   * - interrupt_low_mismatch, interrupt_high_mismatch
     - ss, ff
     - 30 each
     - 1.000
     - 0
     - 1.000
     - 1.000

- The worst trimmed output is trim_b at ss, -2.54 % (sample 50120), against
  4 %, and the margin to the row is 1.46 % at the worst of 600 samples. Before
  the output units were enlarged the worst was -3.23 % and the sigma of
  output B 1.04 to 1.11 % (same seeds, vb_core extracted, 2/3 um units).
- Output B's sigma is 0.833 % at tt and ss and 0.752 % at ff, so the aim of
  0.8 % is missed at tt and ss. Output A, which the trim reads, has a sigma of
  0.73 to 0.76 %, and output B cannot spread less than A. The three unit sizes
  tried are in doc/failures.rst, and the aim stands in signoff/pending.
- The untrimmed output at code 13 spreads with a sigma of about 4.5 % (settled
  rows). The lowest sample, 85.0 nA at ss, keeps 10.9 nA of margin to the
  trim range's lower end of 74.1 nA.
- The slowest start-up is 83.6 us (ss, sample 50026), against 200 us and the
  aim of 100 us.
- The pin peak of the 10 us ramp stays between 89.3 and 116.1 nA over the 60
  start-up samples (signoff sim's own summary of peak_fast_na in
  build/mismatch/startup.log), under the project's limit of 200 nA.
- Every interruption and dip returns both outputs to their values in every
  sample (the ratios read 1.000 to four places).
