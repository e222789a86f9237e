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
       interrupt_low_mismatch, interrupt_high_mismatch,
       interrupt_recovery_mismatch, interrupt_peak_mismatch

- Both halves use ``--seed 5``, so sample k carries the ngspice seed
  50000 + k, apart from CI's seeds 1 to 30.
- The start-up rows keep the specification's limits (both start-up times at
  most 200 us, the settled output from 74.1 to 133.3 nA) and the project's
  limits on the latch (OFF within 50 mV of VDD and S within 50 mV of VSS 1 ms
  after the ramp) and on supply interruptions (every output back within 5 %
  1 ms after the supply returns, both outputs within 5 % at most 200 us after
  the supply passes 1.62 V on its way back, and a pin peak of at most 200 nA
  after that moment). A sample stuck at zero fails the settled low
  row or an interrupt row, and a kick left on fails the latch rows.
- trim_b_sigma is the project's aim for the spread of output B after trim, a
  sigma of at most 0.8 % at each corner, which puts the specification's 4 % at
  5 sigma.
- Every leaf is simulated as its capacitance extraction, with the routes
  between the leaves on the capacitors of benches/routes.inc, taken from the
  top's extraction. signoff labels such
  runs "configured" in values.csv.
- benches/mismatch_summary.py reads spec/values.csv of each run and prints, for
  each row and corner, the samples found against the samples run, the mean,
  the sample standard deviation and both extremes with their samples. A
  sample without a value, a missing or unreadable file and a value that is not
  a number make it fail. Whether each row is met is signoff's verdict, which
  the logs build/mismatch/trim.log and startup.log keep.

Results
-------

The figures below come from the two halves of ``make mismatch`` on commit
3c03249 (seven leaves extracted, seven kick diode units), run as the targets
with ``MISMATCH_JOBS=8`` and summarised by ``make mismatch-summary``. The
start-up half took 1756 s and the trim half 1410 s. Every sample met its row
(signoff sim verdicts), and no sample stayed at zero or kept the kick on. The
trim half exits 1 for trim_b_sigma alone, missed at ss and ff.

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
     - -0.45
     - 0.70
     - -1.98
     - 1.12
   * - trim_a (%)
     - ss
     - 200
     - -0.64
     - 0.75
     - -2.09
     - 0.77
   * - trim_a (%)
     - ff
     - 200
     - -0.46
     - 0.74
     - -1.93
     - 1.09
   * - trim_b (%)
     - tt
     - 200
     - -0.43
     - 0.78
     - -2.46
     - 1.67
   * - trim_b (%)
     - ss
     - 200
     - -0.60
     - 0.83
     - -2.33
     - 1.27
   * - trim_b (%)
     - ff
     - 200
     - -0.44
     - 0.81
     - -2.41
     - 1.60
   * - startup_fast_mismatch (us)
     - ss
     - 30
     - 83.7
     - 8.0
     - 59.2
     - 94.9
   * - startup_fast_mismatch (us)
     - ff
     - 30
     - 47.4
     - 1.8
     - 44.5
     - 52.2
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
     - 92.0
     - 4.4
     - 84.6
     - 101.7
   * - startup_settled_low_mismatch (nA)
     - ff
     - 30
     - 106.8
     - 4.1
     - 99.8
     - 115.8
   * - startup_settled_high_mismatch (nA)
     - ss
     - 30
     - 92.3
     - 4.4
     - 85.0
     - 102.0
   * - startup_settled_high_mismatch (nA)
     - ff
     - 30
     - 107.1
     - 4.1
     - 100.2
     - 116.1
   * - startup_off_drop_mismatch (uV)
     - ss
     - 30
     - 18.0
     - 0.8
     - 16.6
     - 19.8
   * - startup_off_drop_mismatch (uV)
     - ff
     - 30
     - 38.1
     - 3.2
     - 33.0
     - 45.3
   * - startup_kick_level_mismatch (uV)
     - ss
     - 30
     - 1.05
     - 0.03
     - 1.00
     - 1.10
   * - startup_kick_level_mismatch (uV)
     - ff
     - 30
     - 2.27
     - 0.05
     - 2.18
     - 2.35
   * - interrupt_recovery_mismatch (us)
     - ss
     - 30
     - 77.3
     - 10.4
     - 63.4
     - 94.7
   * - interrupt_recovery_mismatch (us)
     - ff
     - 30
     - 50.1
     - 1.9
     - 47.2
     - 55.1
   * - interrupt_peak_mismatch (nA)
     - ss
     - 30
     - 137.2
     - 0.5
     - 136.2
     - 138.3
   * - interrupt_peak_mismatch (nA)
     - ff
     - 30
     - 173.6
     - 4.3
     - 166.5
     - 182.6
   * - interrupt_low_mismatch, interrupt_high_mismatch
     - ss, ff
     - 30 each
     - 1.000
     - 0
     - 1.000
     - 1.000

- The worst trimmed output is trim_b at tt, -2.45 % (sample 50120), against
  4 %, a margin of 1.55 % at the worst of 600 samples. Before the output units
  were enlarged the worst was -3.23 % and the sigma of output B 1.04 to 1.11 %
  (same seeds, vb_core extracted, 2/3 um units).
- Output B's sigma is 0.777, 0.835 and 0.812 % at tt, ss and ff, so the aim of
  0.8 % is missed at ss and ff. Output A, which the trim reads, has a sigma of
  0.70 to 0.75 %, and output B cannot spread less than A. The three unit sizes
  tried are in doc/failures.rst, and the aim stands in signoff/pending. With
  six leaves and estimated routes the same seeds gave 0.833, 0.833 and
  0.752 %, so the spread of the sigma between runs is a few hundredths of a
  percent.
- The untrimmed output at code 13 spreads with a sigma of about 4.4 % (settled
  rows). The lowest sample, 84.6 nA at ss (sample 50008), keeps 10.5 nA of
  margin to the trim range's lower end of 74.1 nA.
- The slowest start-up is 94.9 us (ss, sample 50008, the lowest current),
  against 200 us and the aim of 100 us, and the slowest recovery 94.7 us in
  the same sample.
- The pin peak after an interruption is at most 182.6 nA (ff, sample 50002,
  the highest current), under the project's limit of 200 nA, with the supply
  back at VDD 10 us after it starts to return; a return at the supply ramp's
  slope peaks above 200 nA (doc/datasheet.rst).
- Every interruption and dip returns both outputs to their values in every
  sample (the ratios read 1.000 to four places).
