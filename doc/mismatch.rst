Mismatch run
============

The trimmed outputs and the start-up of virga_bias depend on device matching,
so we draw more samples than CI does. CI holds trim_a and trim_b to 30 samples
at tt, ss and ff, drawn with signoff's default seeds (samples 1 to 30), and runs
the start-up rows without mismatch. ``make mismatch`` takes a second, fixed draw
that CI never sees and adds start-up under mismatch at the two extreme corners.

How the run is made
-------------------

``make mismatch`` runs two ``signoff sim`` calls on
signoff/mismatch/virga_bias_mismatch.toml, which includes
signoff/virga_bias.toml and adds start-up rows with samples. CI runs only the
configurations directly in signoff/, so these rows gate nothing there.

.. list-table::
   :header-rows: 1

   * - Half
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

- Both halves use ``--seed 5``, so sample k carries the ngspice seed 50000 + k.
  The draw is fixed and does not overlap CI's seeds 1 to 30.
- The start-up rows keep the specification's limits: both start-up times at
  most 200 us, the settled output between 74.1 and 133.3 nA on either output
  and ramp, and the start-up branch current under 2 nA 1 ms after the ramp.
  A sample stuck at zero fails the settled low row, and a kick that stays on
  fails the branch and settled high rows.
- No ``--schematic`` is passed, so the runs take the extracted core once
  vb_core has a layout key. The summary prints the netlist that every value
  came from.
- Each half writes its log to build/mismatch/trim.log or startup.log and its
  runs to build/mismatch/trim/ or startup/. Both halves run even when one
  fails, then benches/mismatch_summary.py writes build/mismatch/summary.txt.
  The target fails if signoff or the summary reports a failure.
- MISMATCH_JOBS sets the cores (default: all). The smoke run took 26 s of one
  core per trim sample and 80 s per start-up run, so the full count needs
  about 45 minutes on 8 cores (estimate from the smoke run).

Summary
-------

The summary reads spec/values.csv of each run, which holds one value per row,
corner and sample. For each row and corner it prints the samples found against
the samples run, the mean, the sample standard deviation, the worst sample
(the value nearest to or furthest beyond its limit) and the failures. A sample
that gave no value counts as a failure and is named, and a row that gave no
value at all is printed as not measured. A missing or unreadable values.csv,
a value that is not a number, a duplicate sample and more samples than were
run stop the summary with an error. Figures that are not rows (for example
peak_fast_na of the startup bench) are not in values.csv and not summarised.

Results
-------

These figures come from a smoke run, not from the full count:
``make mismatch TRIM_SAMPLES=3 STARTUP_SAMPLES=2 MISMATCH_JOBS=2``, on the
schematic. With 2 and 3 samples the sigma is only indicative.

==================================  ======  =======  =====  =====  ============  ========
Row                                 Corner  Samples  Mean   Sigma  Worst         Failures
==================================  ======  =======  =====  =====  ============  ========
trim_a (%)                          tt      3 of 3   -0.80  0.48   -1.15         0
trim_a (%)                          ss      3 of 3   -0.06  0.83   -1.01         0
trim_a (%)                          ff      3 of 3   1.14   0.54   1.69          0
trim_b (%)                          tt      3 of 3   -0.89  0.44   -1.40         0
trim_b (%)                          ss      3 of 3   0.08   0.86   0.97          0
trim_b (%)                          ff      3 of 3   1.09   0.34   1.36          0
startup_fast_mismatch (us)          ss      2 of 2   69.9   5.9    74.1          0
startup_fast_mismatch (us)          ff      2 of 2   66.4   4.0    69.2          0
startup_slow_mismatch (us)          ss      2 of 2   0      0      0             0
startup_slow_mismatch (us)          ff      2 of 2   0      0      0             0
startup_settled_low_mismatch (nA)   ss      2 of 2   88.6   10.1   81.5          0
startup_settled_low_mismatch (nA)   ff      2 of 2   103.8  9.4    97.1          0
startup_settled_high_mismatch (nA)  ss      2 of 2   88.9   10.4   96.2          0
startup_settled_high_mismatch (nA)  ff      2 of 2   104.0  9.7    110.9         0
startup_branch_mismatch (nA)        ss      0 of 2   -      -      not measured  2
startup_branch_mismatch (nA)        ff      0 of 2   -      -      not measured  2
==================================  ======  =======  =====  =====  ============  ========

The startup bench does not print branch_na yet, so startup_branch_mismatch is
not measured and the run fails on it. Every other sample of the smoke run is
inside its limit.

The settled rows read the untrimmed output at code 13. The trim bench's code-16
reading spread by about 8 % (sigma of read_16_na over the 3 samples of each
corner), and the lowest settled output at ss was 81.5 nA against 74.1 nA. With
30 samples at ss the settled low row may therefore find a sample under its
limit, which the full count will show.
