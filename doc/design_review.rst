Design review findings
======================

The plan of virga_bias was reviewed before any circuit was drawn. Reviewers who
had no part in the plan worked concrete cases through it (headroom, range,
stability and start-up at the worst corner, with real loads) and reported only
faults that they could show. The table keeps each finding, what we changed and
the run that now covers it. Severity S is a finding that fails a row of the
specification as planned; M is a finding that costs margin or hides a fault;
L is a finding that leaves the rows met with less margin than planned.

.. list-table::
   :header-rows: 1
   :widths: 5 35 5 30 25

   * - #
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Covered by
   * - R1
     - A bit built as one kit device with mult = 2^k carries one unit, since the
       nfet_01v8 wrapper uses mult only in its mismatch term. Code 13 would give
       35 units (77.8 nA) and the code 15 to 16 step would be negative.
     - S
     - Every unit sink is its own device pair, typed out by
       design/gen_output_mirror.py. No device in the macro carries m or mult.
     - trimdac rows and its per-bit weights bit0_units to bit4_units;
       output_a_typical, output_b_typical
   * - R2
     - The nfet_01v8 bins end at L = 20.2 um, and ratios made by width cross bin
       edges, which moves kt1 and vth0 between matched devices.
     - S
     - Every device sits inside one bin and away from its edges. Long devices
       are series chains (MR, MR', the start-up sense, PC diode). Ratios are whole ladders
       in parallel, because nf fingers gave a ratio of 8.4 at tt, 8.7 at ss and
       8.1 at ff for a nominal 8.
     - every bench at tt, ss and ff; drift
   * - R3
     - With bulks at VSS the gate-coupled M1/M2 pair sets V_DS of MR to
       U_T ln(K2/K1), not eta U_T ln(K2/K1). Sized by the plain equation the
       core runs low.
     - S
     - The hand evaluation uses U_T for M1/M2, eta U_T for M6/M7 and carries the
       residual of MR' (doc/core_current.rst).
     - dc; output_a_typical, output_b_typical
   * - R4
     - Breaking the loop at PG by a voltage measures the diode's own local loop
       (about 450), so loop_gain fails whatever the core does.
     - S
     - The loop bench breaks between the M2 branch drain D2 and the mirror diode
       PG and reads the return ratio as a ratio of currents.
     - loop (loop_gain at every corner); tests/test_loop_known.py
   * - R5
     - OpenVAF has no bus ports or arrays, so a TRIM[4:0] port does not
       compile.
     - S
     - The model takes five scalar inputs TRIM0 to TRIM4.
     - model_agreement (model bench, 0.042 % at tt in signoff run);
       tests/test_model_osdi.py
   * - R6
     - Trim figures taken from the procedure's own readings cancel a scale error
       of the instrument. A kit res_high_po as sense resistor moves by +13.8 % at
       ss and -14.8 % at ff while both rows still read about 0 %.
     - S
     - The tester's sense resistor is ideal (tester hardware). trim_a and trim_b
       hold the pin currents that ngspice measures through 0 V sources with the
       chosen code and the next stages back in place.
     - trim; pytest cases with the instrument scaled by 0.9 and 1.1
   * - R7
     - A sense device too weak leaves the kick on, the core overruns, and a
       start-up time measured against the output's own final value still passes.
     - S
     - startup_settled_low and startup_settled_high bound the value 1 ms after
       the ramp. The time ends when both outputs stay within 5 %. dc reads 2 ms
       after a supply ramp. The planted start-up fault wires the pull-up gate to
       PC instead of the latch node OFF. PC follows VDD while the core is off,
       so the pull-up only leaks, the kick never fires and the core stays at
       zero (startup_fast reads 1e6 us at tt, ss and ff, signoff sim on a
       patched copy, vb_core extracted). The fault entry is aimed at
       startup_fast.
     - startup rows; dc rows; the start-up [[fault]]
   * - R8
     - At ss the supply is exactly 1.62 V, and through 10 Ohm the macro sees
       slightly less, so a trigger on VDD reaching 1.62 V never fires.
     - S
     - Start-up time counts from t_ramp x 1.62/vdd, taken from the ramp itself.
     - startup_fast, startup_slow at ss
   * - R9
     - Reading the trim current with the next stage still on the pin leaves the
       sense resistor at about zero current.
     - S
     - The tester reaches the pin in place of the next stage for every read.
     - trim, drift
   * - R10
     - The loop gain is T = (1 + X rho)/(1 + X), with positive feedback through
       MR'. At the first sizing of the plan it reached 1.01 (no stable point).
     - S
     - We sized K2/K1 = K6/K7 = 8 and let MR' run well above threshold. The
       loop bench reads 0.658 to 0.675 over tt, ss and ff (signoff run,
       schematic).
     - loop_gain at every corner
   * - R11
     - With 32 fixed units the range rows need the code-13 output between 96.4
       and 105.5 nA, so a typical of 95.5 nA passes output_a_typical and fails
       trim_reach_up.
     - S
     - 29 fixed units of 2.381 nA, code 13 at 42 units, trim code
       round(4500 nA / I_16 - 29). Any typical from 94.5 to 105 nA keeps the
       range rows.
     - trimdac rows; output_a_typical, output_b_typical

Minor findings adopted
----------------------

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Finding
     - What we did
     - Covered by
   * - ute depends on the width bin (-1.31 under 1 um, -2.03 from 1 to 3 um).
     - MR and MR' use W = 1.5 um, inside the 1 to 3 um bin.
     - drift
   * - trim_reach_down is set by the higher output at code 0.
     - The trimdac bench takes the higher of the two outputs.
     - trim_reach_down
   * - A bit fault of 7 units makes a zero step that trim_monotonic passes, and a
       model fitted per bit would follow it.
     - The planned bit fault has 6 units, and the model keeps ideal binary
       weights.
     - bit-weight figures of trimdac; fault bit3_six_units, caught by
       model_agreement with 5.73 % at tt in signoff run
   * - Quiescent current must exclude the next stages.
     - The iq bench feeds the next stages from a separate source.
     - quiescent
   * - A bit switching dumps charge onto NC and glitches both outputs.
     - Reads after a code change wait at least 50 us. A 0 to 31 change at ss
       settled within 0.1 % in 30 us in an output-mirror fixture with ideal bias
       sources (not committed, schematic).
     - trim, trimdac
   * - Off cascodes and the kick leak into the core at 70 C.
     - Both stay long (trim switch L = 3 um, kick L = 14 um). Every off bit
       line sat within 12 nV of VSS at ff, 70 C in the same fixture, and the
       bit weights of the trimdac bench at ff read 0.997 to 15.95 units
       (signoff sim at ff, schematic).
     - trimdac at code 0; drift
   * - The highest core node can approach 1.3 V at ss.
     - The highest core node is NG, at 0.818 V at tt (dc bench, core_nr_mv plus
       core_shift_mv, schematic), well under what the mirror can reach at
       1.62 V. The line and start-up benches pass at ss.
     - line, startup at ss
   * - Two stacked diodes for PC need about 1.9 V at ss and 0 C.
     - PC comes from one weak pfet diode, drawn as four long devices in series.
     - every bench at ss
   * - The NC line adds start-up time at ss.
     - The cascode gates are short (L = 1.5 um), the kick also pulls PC, and the
       sense device watches NR, the slowest core node.
     - startup rows
   * - Both reads of a trim sample must share one mismatch draw.
     - The trim bench keeps one ngspice process for the whole sample.
     - trim

Review of the first macro
-------------------------

A second review read the landed netlists, benches and waveforms of the first
macro (schematic, every row but the model met). Its findings and what we
changed:

.. list-table::
   :header-rows: 1
   :widths: 5 35 5 30 25

   * - #
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Covered by
   * - F1
     - The start-up pull-up (gates on NG) kept 1.2 nA at tt and 14.8 nA at ff
       after start (scratch runs with an ammeter in the block's supply), and
       iq read 338.8 nA at ff against 298.6 nA at tt (signoff sim, schematic).
     - M
     - The pull-up gate is the latch node OFF, which half a mirror unit lifts
       to VDD once the core runs. The block then draws 6 to 10 pA at tt, ss
       and ff (startup bench in signoff run, vb_core extracted).
     - startup_off_drop and startup_kick_level (OFF and S 1 ms after either
       ramp, startup bench, every corner), which replaced startup_branch once
       the block was drawn (G5); startup_block_branch in
       signoff/vb_startup.toml
   * - F2
     - The kick devices pulled PG and PC with microamperes, so the pins peaked
       at 3.6, 0.9 and 9.3 uA at tt, ss and ff on the 10 us ramp and stayed
       over 190 nA for about 30 us (startup bench at tt, ss and ff, schematic).
     - M
     - The kick node was eight diode units and each kick device one more
       unit, fed by a pull-up whose gate is clamped two diode drops under VDD,
       so the kick was 65 to 77 nA at every corner (scratch runs, schematic);
       it is now seven units, for the start at ff and 1.62 V (doc/failures.rst). The pin peak is at most
       1.58 times the settled value at tt, ss and ff, and startup_fast dropped
       to 31 to 57 us (signoff sim, vb_core extracted). At the crossing ss at 1.98 V the peak is 2.10 times the
       settled value, which we accept to keep start-up short at ff and 1.62 V
       (doc/failures.rst).
     - startup_peak_fast, startup_peak_slow; doc/crossings.rst
   * - F3
     - The corners were closed on the schematic only, with no run at the
       crossings of the ranges and none of start-up under mismatch.
     - M
     - ``make crossings`` (six crossing corners) and ``make mismatch`` (trim
       with 200 samples a corner, start-up with 30 at ss and ff) on the
       extracted core, recorded with their failures.
     - doc/crossings.rst, doc/mismatch.rst
   * - F4
     - Output B after trim has a sigma of 0.8 to 1.1 % over 180 held-out seeds
       (worst 2.72 %), from the A against B mismatch of the weak-inversion
       units and the 2.38 % step. The row holds with about 3.5 sigma.
     - L
     - None now. Larger or longer output units are the lever if a later run
       takes the margin. ``make mismatch`` on the extracted core gave a sigma
       of 1.04 to 1.11 % and a worst of -3.23 % over 600 held-out samples.
     - trim_b; doc/mismatch.rst

Review of the signed-off macro and of the drawn macro's plan
------------------------------------------------------------

A third review ran the signed-off macro (vb_core extracted, the other leaves
schematic) on cases that no bench held, and read the plan for drawing the
remaining leaves and for the power-down mode. Its findings and what we
changed:

.. list-table::
   :header-rows: 1
   :widths: 5 35 5 30 25

   * - #
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Covered by
   * - G1
     - At ss a supply interruption to 0 V of 2 or 10 us left both outputs at
       about 0.005 times their value for good. NR and NG kept about 0.6 V, PC
       came back near VDD and held every pfet cascode off, PG fell to about
       0.2 V, and the uncascoded latch copy XM read that as a running core, so
       the kick never fired (interrupt bench at ss on the landed block).
     - S
     - The latch copy passes through its own cascode XMC on PC, and XI is
       stronger (2/6 um), so a dead or creeping core re-arms the latch. Every
       case returns to its value 1 ms after the supply is back at tt, ss and
       ff, with all six leaves extracted; the slowest case, a dip to 0.3 V at
       ss, is back within 5 % after 474 us (doc/failures.rst).
     - interrupt_low and interrupt_high at every corner (signoff run);
       interrupt_low_mismatch and interrupt_high_mismatch, 30 samples at ss
       and ff (make mismatch); make crossings
   * - G2
     - Both planted circuit faults edited schematics only, so once the output
       mirror and the start-up block were simulated from their drawings the
       faults would have run on the healthy drawings.
     - M
     - bit3_six_units changes design/gen_output_mirror.py and
       layout/vb_output_mirror.tcl together (two bit-3 units a side drawn as
       dummies), with the build ``python3 design/gen_output_mirror.py && make
       layout``. startup_pullup_on_pc changes design/vb_startup.spice and
       layout/vb_startup.tcl together, with the build ``make layout``.
     - both [[fault]] entries of signoff/virga_bias.toml in signoff run
   * - G3
     - One substrate ring around the output mirror array would leave inner
       units 17 to 30 um from a tap, against the 15 um of LU.2.
     - M
     - A p+ strip on VSS runs under every row of units, 11 um apart, so every
       n-diffusion of the array is within about 6 um of a tap.
     - drc of signoff/vb_output_mirror.toml (both decks)
   * - G4
     - Four times the output unit area adds about 6 pF to IIN and would put
       startup_fast near 127 us at ss and 125 us at the ff 1.62 V crossing.
     - M
     - IIN is fed by four pfet units (85.7 nA) into 36 input units, and the
       mirror unit is 4/6 um (four times the area of 2/3 um). startup_fast is
       at most 56.3 us at tt, ss and ff and 93.4 us at the ff 1.62 V crossing.
       Output B's trimmed sigma fell from 1.04 to 1.11 % to 0.75 to 0.83 %
       (make mismatch, 600 samples), against an aim of 0.8 %, which two
       further sizes did not reach (doc/failures.rst).
     - make mismatch (trim_b, trim_b_sigma), make crossings (startup_fast)
   * - G5
     - The start-up branch figure was read from device currents (@m), which
       an extraction renumbers.
     - M
     - OFF and S are labelled in the drawing, and the startup bench holds
       VDD - V(OFF) and V(S) at most 50 mV 1 ms after either ramp. The block's
       own bench gives its current with OFF released (at most 12.9 pA).
     - startup_off_drop and startup_kick_level at every corner (signoff run);
       startup_block_branch (signoff run of signoff/vb_startup.toml)
   * - G6
     - Power-down as first planned held OFF at VDD, the released state of the
       latch. After EN low for 2 us nothing would re-arm it, and the macro
       would stay at zero at every corner.
     - S
     - EN low is the armed power-on state: PG and PC at VDD, N1, NR, NG, IIN
       and NC at VSS, the pull-up's supply opened and OFF at VSS. EN rising
       starts the macro as a supply ramp does.
     - enable_time and enable_peak with EN low for 2 us, for 1 ms and through
       the supply ramp, at every corner (signoff run)

Review of the drawn leaves and of the plan for the top and power-down
---------------------------------------------------------------------

A fourth review ran the macro with six drawn leaves on cases that no bench
held, read the interrupt bench's records for recovery time, and read the plan
for brown-out recovery, power-down and the top cell. Figures in the last
column come from the macro with seven leaves extracted and the routes taken
from the top's extraction, in signoff run, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 5 30 25

   * - #
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Covered by
   * - H1
     - Recovery after a supply interruption was slow, because the latch
       stayed released and the core crept back: 145 to 175 us at ss after
       0 V for 0.5 to 200 us, 200 us after a dip to 0.6 V and 474 us after a
       dip to 0.3 V.
     - S
     - vb_enable resets the macro when a cascoded copy of the mirror current
       starves against 2/3 of a plain copy, which is what a collapsed core
       with PC near PG looks like. The reset holds the armed power-on state
       for a few microseconds, timed by TB, and the kick then starts the core.
       Every case now recovers within 46.8, 76.7 and 50.4 us at tt, ss and ff
       (signoff run, seven leaves extracted, seven kick diode units).
     - interrupt_recovery (200 us) and interrupt_recovery_aim (100 us,
       stretch) at every corner; interrupt_recovery_mismatch (make mismatch);
       make crossings
   * - H2
     - IOUTA, IOUTB and IIN ran as neighbouring tracks in the output mirror:
       132 fF from A to B and 105 fF from IIN to A, and a 0.5 V step on one
       pin put +708/-724 nA and 59 fC on the other.
     - S
     - The outputs leave each cascode by a stacked via on metal3 tracks of
       their own between VSS shields, over a VSS metal2 plane: 0.55 fF from
       A to B and 1.0 and 1.5 fF from IIN to the outputs (extraction of
       vb_output_mirror). The held output now sees at most 4.21 fC (isolation
       bench in signoff run, seven leaves extracted).
     - isolation (10 fC) at every corner, both orders
   * - H3
     - interrupt_high judged the lower of the two outputs, so one output
       returning high beside a normal one passed.
     - M
     - Both outputs are judged in every case, and a known-answer test holds
       one output at 1.12 beside a normal one, in both orders.
     - interrupt_low, interrupt_high; tests/test_bench_interrupt.py
   * - H4
     - A top configuration listing only the top would give LVS no leaves,
       its benches probed nodes that a flat extraction lacks, and a row
       relative to another view cannot be held.
     - M
     - signoff/virga_bias_top.toml lists the seven leaves and the top, and
       its benches probe pins only, with absolute rows: 93.2 to 107.9 nA on a
       dc read, startup_fast at most 83.0 us and a pin peak of at most
       111.2 nA (signoff run of signoff/virga_bias_top.toml).
     - output_a_corners, output_b_corners, startup_fast and the pin peak on
       the extracted top
   * - H5
     - A re-arm that left IIN charged would fire the kick into a charged
       output line: 163 to 263 nA on the pins.
     - S
     - The reset pulls IIN and NC to VSS with PG and PC held at VDD. Their
       switches are weak, because a fast fall of NC put up to 183 nA on the
       pins through the output cascodes (doc/failures.rst). The worst pin
       peak after a supply returns to VDD in 10 us is 174.7 nA, at ff after a
       dip to 1.0 V, where the core rides through and no reset is needed.
     - interrupt_peak (200 nA) at every corner and in make mismatch
   * - H6
     - A long, narrow series pfet in the pull-up's supply would drop about
       0.2 V at ss and halve the kick.
     - M
     - XE is 2/1.5 um and drops 10.5 mV at 600 nA at ss, 0 C, 1.62 V
       (operating point on the schematic of vb_startup).
     - startup_fast, enable_time
   * - H7
     - A PG-to-VDD capacitor for supply rejection would cost about 13.6 us
       of start-up a picofarad.
     - L
     - Not taken. The supply rejection bench shows the held output at 2.75,
       10.6 and 37.4 nA/V at 1 kHz, 100 kHz and 1 MHz (tt, signoff sim of the
       bench), below the 51.4 nA/V of the schematic leaves at 1 MHz, so the
       high-frequency figure was the output coupling that H2 removed.
     - supply_rejection bench; datasheet curve
   * - H8
     - The series pfet changed the lines of vb_startup that the fault patch
       used as context.
     - M
     - startup_pullup_on_pc was regenerated for the new vb_startup,
       schematic and drawing together, and is caught (startup_fast fails at
       1e6 us).
     - faults of signoff run
   * - H9
     - Documents gave the interrupt peak without its 10 us supply return, and
       the schematic's trim-change residue as the drawn macro's.
     - M
     - Both state their conditions; the trim note keeps only the time constant.
     - interrupt_peak, 10 us return only

Minor findings, adopted: the floorplan is three rows (291.2 x 180.3 um), the
coupling of PG and PC to VDD stays a capacitor to VDD in benches/routes.inc,
one instance list (virga_bias_open) serves LVS and the loop bench, the output
leakage with EN low was run first (0.091 nA at tt, 0.189 nA at ff), and the
trim, drift and model commands drive EN and list vb_enable.

