Production trim
===============

Each output of virga_bias is (29 + code) units, and the 5-bit code on
TRIM4..TRIM0 is chosen once per part on the tester at 27 C and 1.8 V. The
procedure is virga_trim/procedure.py, and it sees the part only through the
tester channel in virga_trim/instrument.py. ngspice serves that channel in CI,
and a hardware tester can serve it with the same procedure.

Procedure
---------

The tester takes the place of the next stage on the output being read, as an
analog test bus would. It forces the pin side of an ideal 100 kOhm sense
resistor (tester hardware, not the kit's) to 0.9 V and reads the voltage across
it, so 10 mV is 100 nA.

- Code 16 is set and output A is read after 50 us.
- The code is round(4500 nA / I_16 - 29), with half a step rounding up, and
  clamped to 0..31. A computed code more than 8 steps outside 0..31 is refused
  as a broken part or connection, so I_16 is accepted from 66.2 to 214.3 nA.
- The chosen code is set, and after 50 us both outputs are read.
- The part passes when both readings are within 4 % of 100 nA.

Every read waits 50 us after a code change or a tester move, because a bit
switching dumps charge onto the cascode line NC. A missing reading (none, empty
or NaN), a garbled one (text that is no number, a list) and an out-of-range one
(zero, negative, infinite, or a code asked for far outside 0..31) raise, and the
part fails.

==========================  =====================================================
Tester call                 Action
==========================  =====================================================
``set_code(code)``          drives TRIM4..TRIM0 with an integer 0..31
``connect_tester(pin)``     moves output A or B from its next stage to the tester
``disconnect_tester(pin)``  gives the output back to its next stage
``wait(seconds)``           lets the part settle
``read_output(pin)``        returns the voltage across the sense resistor in V
==========================  =====================================================

Tester scale error
------------------

The procedure checks its own readings, so it cannot see a tester whose scale
is wrong. A tester reading 0.9 of the truth picks a code that leaves the pins
about 11 % high, and one reading 1.1 of the truth leaves them about 9 % low,
while the verify readings still sit near 100 nA and the part passes. The signoff trim
bench therefore judges trim_a and trim_b on the pin currents through 0 V
sources with the next stages back in place, never on the procedure's readings.
On a real tester the sense path must be calibrated against a known load.

Lot tool
--------

``python3 -m virga_trim lot`` trims a lot of parts and writes one CSV row for
each part, in part order. The lot loop takes any part that yields a tester
channel, and parts run in parallel threads. A part that fails, or cannot be
read at all, gets its row with the reason, and the lot goes on. The tool then
prints a summary (parts, passed, failed, code counts, error statistics and the
worst part of each output) and exits with 1 if any part failed.

===================  ==============================================  ====================
Option               Meaning                                         Default
===================  ==============================================  ====================
``--parts``          parts in the lot, 1 to 999                      100
``--seed``           lot seed, 1 to 999999 (part k gets              7
                     10^9 + 1000 x seed + k)
``--jobs``           parts simulated at once                         1
``--report``         CSV report                                      build/trim_lot.csv
``--workdir``        folder of the part folders                      build/trim_lot
``--extracted``      folder of the extracted leaves (LEAF.spice)     build/extracted
===================  ==============================================  ====================

===================  ==========================================================
Column               Content
===================  ==========================================================
``part``             part number, from 1
``seed``             ngspice seed of a simulated part, empty for hardware
``reading_16_v``     voltage read on output A at code 16
``current_16_na``    the same as a current
``code``             code chosen
``output_a_na``      output A read at the chosen code
``output_b_na``      output B read at the chosen code
``error_a_pct``      output A from 100 nA
``error_b_pct``      output B from 100 nA
``result``           ``pass`` or ``fail``
``reason``           empty for a pass, else one line such as
                     ``output B reads +4.31 %, outside 4 %`` or
                     ``missing reading at code 16: no reading``
===================  ==========================================================

The output currents in the report are the procedure's own verify readings
with the tester at 0.9 V. A field that was not read stays empty, and a part
that stopped keeps whatever it read before. A simulation that fails gives a
reason starting with ``ngspice:``.

Simulated parts
---------------

A simulated part is the whole macro at tt, 27 C and 1.8 V in the trim
testbench of virga_trim/bench.py, with the seven leaves as their capacitance
extractions and the route capacitors of benches/routes.inc
(build/extracted/LEAF.spice, written by ``signoff extract
signoff/virga_bias.toml`` with the leaves listed in EXTRACTED_CELLS of
virga_trim/lot.py). The model header is the one that signoff writes for a
sampled run:

- the kit's continuous combined models under $PDK_ROOT (default /opt/pdk) with
  MC_MM_SWITCH=1 and the tt parameter files,
- ``.option seed=N`` with the part's own seed, ``.temp 27`` and
  ``.param vdd=1.8``.

Each part works in its own folder build/trim_lot/part_NNN, which keeps its
deck trim.sp, its log trim.log, the header, the cell list and a .spiceinit.
The .spiceinit sets the kit's ngspice mode (``ngbehavior=hsa``), as signoff
does for its benches. Without it ngspice reads the sky130 models differently
and the currents move by several percent. With it, a simulated part with seed
1 reads 111.53 nA at code 16 and takes code 11, exactly as the trim bench's
sample 1 at tt does in signoff run (both vb_core extracted, an earlier
check of the lot tool).

signoff draws sample k of ``--seed S`` with the ngspice seed
(S mod 100000) x 10000 + k, so every seed it uses lies at or below 10^9 for
up to 10000 samples a run. Part seeds start above 10^9, so no part of any lot
shares a draw with CI's samples (seeds 1 to 30), with ``make mismatch``
(50001 to 50200) or with any other signoff run. Lot seed 7 gives the part seeds
1000007001 to 1000007100. Before, part k of lot S had the seed 1000 x S + k,
and lot 50 drew the same samples as ``make mismatch``.

Running a lot
-------------

``make trim-lot`` extracts the leaves, then trims 100 parts with lot seed 7 on
TRIM_LOT_JOBS threads (default 3). It writes build/trim_lot.csv and the log
build/trim_lot.log, prints the summary, and exits with 1 when a part failed.
A part takes about 20 s of one core.

The tests are in tests/test_trim_lot.py. Linear fake parts check the codes
and verdicts of parts reading high and low, the clamped ends, the tester scaled
by 0.9 and 1.1, and every kind of bad reading as the first and the last part
of a lot. The known-answer test reads resistors in place of the macro through
the trim testbench (tests/cases/trim_resistor_cells.spice). Output A must read
200.0 nA and output B 90.0 nA within 0.1 %. The slow test runs the simulated
lot on two parts.

Result of the 100-part lot
--------------------------

``make trim-lot`` in ``make datasheet`` (lot seed 7, parts 1 to 100, commit
3c03249 with the seven leaves extracted and the routes of benches/routes.inc,
tt, 27 C, 1.8 V, 8 jobs) took about 3 minutes. Every part passed.

The code-16 reading of output A spread from 91.91 to 123.57 nA (mean 106.91
nA, sigma 5.17 nA). A part giving exactly 100 nA at code 13 reads 107.1 nA
there (45/42 of 100 nA).

=====  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==
Code   7   9   10  11  12  13  14  15  16  17  18  19  20
Parts  1   1   5   10  22  21  16  12  7   1   1   1   2
=====  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==

===============  =======  ======  =======  =====  ==========
Figure (%)       Least    Mean    Most     Sigma  Worst part
===============  =======  ======  =======  =====  ==========
error_a_pct      -1.443   +0.046  +1.604   0.759  75
error_b_pct      -1.645   +0.031  +1.833   0.829  75
===============  =======  ======  =======  =====  ==========

- The worst part is part 75 (seed 1000007075), with output A at +1.60 % and
  output B at +1.83 %. It read 103.38 nA at code 16 and took code 15.
- The next worst outputs are part 29 (output B +1.70 %, code 14) and part 74
  (output B +1.70 %, code 12).
- Output B spreads more than output A (sigma 0.83 % against 0.76 %), because
  the code is computed from output A alone and B adds the mismatch of its own
  units. The margin to the 4 % window is 2.17 % at the worst of 100 parts.
  With the earlier 2/3 um output units (vb_core alone extracted, seeds 7001 to
  7100) output B had a sigma of 1.06 % and a worst of -3.59 %.
- The lot with six leaves extracted and estimated routes (an earlier
  ``make trim-lot``) had a mean error of -0.108 % on output A, a worst part at
  -2.32 % on output B and sigmas of 0.74 and 0.81 %.

These errors are the tester's readings at 0.9 V, not the pin currents into the
next stage that the signoff trim bench holds to trim_a and trim_b. With seed
1 (an earlier check with vb_core alone extracted) the two differ by about 0.14 % (the simulated part reads -0.80 % and -1.71 %,
and the bench's sample 1 at tt in signoff run has -0.94 % and -1.84 % on the
pins).
