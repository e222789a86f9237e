Design failures
===============

Each failure met while building the macro, with its cause and the fix. All runs
are schematic unless a section names another view.

Kick on PG alone never started the core
---------------------------------------

The first start-up block pulled only PG down. In the zero state the NC diode
carries no current, so the PC sink is off and the weak pfet diode lifts PC to
VDD. Every pfet cascode was then off, PG went to 0 V and no branch received
current. We added a second kick device on PC with the same gate. Without it the
macro stays at zero at tt, ss and ff (2 ms scratch runs).

Slow start-up tail after the kick
---------------------------------

With ladder units of W = 20 um and L = 1.5 um, N1 and NR carried about 10 pF of
gate, and the sense device on IIN released the kick before NR had risen. The
output then crept to its final value with a time constant of about 30 us, set by
the core pole divided by 1 - T, and took up to 135 us at ss (10 us ramp). We
shrank the ladder unit to W = 4 um, L = 0.75 um and MR, MR' to W = 1.5 um, and
moved the sense device to NR as a weak device (W = 2 um, L = 14 um), so the kick
holds until the slowest core node is close to its final value. Settling is now
about 75 us at every corner.

Ratio by fingers moved with corner
----------------------------------

An nf = 8 device against an nf = 1 device of the same finger width gave a
current ratio of 8.40 at tt, 8.70 at ss and 8.12 at ff. A ratio that moves with
corner shifts V_DS of MR by up to 4 % of U_T ln 8. Every ratio in the core is
now whole ladders in parallel, which is exact at every corner.

Line sensitivity of 2.2 %/V
---------------------------

The first core gave 2.18 %/V at tt and 2.40 %/V at ss against the limit of
2 %/V. Holding the output pins at a fixed voltage changed little, and so did
longer pfet mirror devices. Cascoding the M2 ladder in a scratch copy dropped it
to 0.8 %/V. The M2 ladder drain sat on PG, which moves with the supply, and the
output conductance of the short ladder devices changed the M2 current against
M1. We added the cascode XC2 with its gate on NG.

DC operating point at ss finds a low-current state
--------------------------------------------------

At ss, 0 C and 1.62 V a .op with the usual nodesets converged to a state with
about 1 nA in every branch and the kick off. A transient started from that
point and perturbed by 1 nA either way went to the normal state, so it is the
unstable middle point of the self-biased loop. Every figure of the project
comes from a settled transient, never from a .op.

Ammeter current rang with the trapezoidal rule
----------------------------------------------

With ngspice's default integration, the current through the 0 V ammeter on a
pin alternated from point to point on the pin capacitance, and a reading at one
time point was 88.6 nA at ss against 93.95 nA settled. After a code change or a
tester move in the middle of a run the error reached 50 nA. Every bench now
integrates with Gear and averages over a window.

Slow simulation of the 1 ms ramp at ff
--------------------------------------

The M2 cascode made Newton crawl below about 0.6 V of supply, and the start-up
bench took four minutes at ff. With vntol = 10 uV in that deck it takes about
70 s. Every node that sets the current sits above 50 mV, where reltol already
allows more than 10 uV.

First drawn core failed Magic's rules
-------------------------------------

The first run of Magic's full DRC rules on the drawn core (scratch run, before
any signoff run) found 733 errors. Most came from via1: the generator's contact
metal and our metal1 wires are 0.23 um wide against a 0.26 um via1, and Magic
wants metal 0.03 um past the via along two whole opposite edges. Each via1 now
has its own metal1 pad, wires run 0.16 um past a via centre and the metal2
tracks are 0.32 um wide. The metal3 columns ended in a bare via2, so via2 got a
0.34 um metal3 pad. The kit's guard ring procedure with vias over the full
length of all four sides put the mcon strips of two sides too close at every
corner, so the top and bottom sides now carry vias over 90 % of their length.
The core then had no violation in either deck (signoff run).

Port label on a device cell's metal
-----------------------------------

The D2 label was first placed on the drain contact of XC2, whose metal belongs
to the generator's cell. Magic moved the label to space in the top cell, where
it names no net. We drew a metal1 strip over that contact in the top cell and
put the label on it.

Turned row 3 too far from the substrate ring
--------------------------------------------

The first signoff run of signoff/vb_core.toml with row 3 turned failed drc
with 22 errors of LU.2 in Magic's rules (N-diff more than 15 um from a P-tap),
one at the bottom end of each row 3 device. The devices are 14.3 um tall, and
their bottom ends lay 16.0 um from the top side of the guard ring and 17.6 um
from its bottom side. We added a p+ tap strip under row 3, tied to VSS through
the metal1 spines of the row 3 dummies, and the next signoff run passed drc in
both decks.

Start-up pull-up kept drawing current after start
--------------------------------------------------

The first start-up block pulled its kick node up through ten long pfets with
their gates on NG. NG is the highest core node, but it settles near 0.81 V, so
the chain kept a V_SG of 1.17 V at ff (1.98 V, 70 C) and carried 14.8 nA after
start, and 1.2 nA at tt (scratch runs with an ammeter in the supply of the
block, 1 ms after the 10 us ramp, schematic). The iq bench read 338.8 nA at ff
against 298.6 nA at tt (signoff sim, schematic). The pull-up gate is now a latch
node OFF that half a mirror unit lifts to VDD once the kick has ended, and with
OFF at VDD nothing in the block conducts. The branch draws 7.2, 6.4 and 10.2 pA
at tt, ss and ff (branch_na, startup bench) and iq reads 297.4, 278.6 and
324.0 nA (signoff sim at tt, ss and ff with --schematic).

Kick of microamperes ran every mirror copy fully on
---------------------------------------------------

Nothing loaded the old kick node S but the sense device, so the pull-up lifted
it to VDD and the two 0.75/1.5 um kick devices pulled PG and PC to VSS with
microamperes. After the 10 us ramp passed 1.62 V the pins peaked at 3635, 882
and 9326 nA at tt, ss and ff, and stayed above 190 nA until 28 to 33 us (peak
by startup_post.peak_current on the records of signoff sim at tt, ss and ff,
schematic). S is now a node of eight diode units and each kick device is one
more unit, so the kick is an eighth of the pull-up current, 65 to 77 nA at every
corner while it runs (scratch runs, schematic). The pin peak is 146.9, 147.1 and
122.3 nA, at most 1.58 times the settled value, and startup_fast is 40.8, 53.3
and 28.9 us (startup bench, signoff sim at tt, ss and ff with --schematic).

The number of diode units sets the trade between the two figures. In scratch
runs of the 10 us ramp (schematic, tt, ss and ff) seven units gave 52, 63 and
31 us with peaks up to 166 nA, eight units 41, 54 and 29 us with peaks up to
149 nA, and nine units 38, 50 and 55 us with peaks up to 136 nA. We kept eight
units, since both figures then meet their aims at every corner.

Kick current followed the supply
--------------------------------

The first bounded kick took its pull-up current from long pfets with their gates
at VSS, and that current grows with (VDD - V_TH) squared: 180, 320 and 490 nA
at ss, tt and ff. A kick strong enough for ss put 368 nA on the pins at ff, and
one that suited ff took 129 us at ss (scratch runs, schematic). The pull-up is
now one pfet whose gate is held by a pfet diode and an nfet diode in series
below VDD while the kick runs, so its V_SG is set by two thresholds and not by
the supply. It carries 519, 609 and 545 nA at ss, tt and ff during the kick
(scratch runs, schematic).

Release latch stayed off at power-up
------------------------------------

With the pull-up gate on the latch node OFF, the supply ramp coupled OFF towards
VDD through the pull-up gate and the clamp diodes. With OFF high and the core
off the latch rests in its off state, and the macro stayed at zero for the whole
1 ms at tt, ss and ff (scratch runs, schematic). A 4/8 um nfet capacitor on OFF
made it start, but OFF still reached 0.44 V at ss, close to cutting off the
pull-up. We added XI, an nfet from OFF to NR with its gate on PC. While the core
is off PC follows VDD and MR' holds NR at VSS, so OFF stays low on any ramp. In
operation PC - NR is at most 0.22 V (ff) and XI only leaks. A first version
returned OFF to NG, but NG floats while the core is off because M7 sits on the
unbiased NZ. The clamp current then lifted NG and OFF to 0.53 V at ss and the
start took 219 us there (scratch run, schematic).

Early release left a slow tail
------------------------------

A single sense unit on NR, and a sense made of MR' replicas that let go at 80 %
of the core current, both ended the kick while the output lines were still
charging. The outputs then crept up with the slow mode of the core loop, and
startup_fast read 105 to 112 us (single unit) and 85 to 219 us (replica sense)
at tt, ss and ff (scratch runs, schematic). The sense is now four units in
series, weak enough to trim the overshoot as NR passes its final value, and the
latch copy does the release once the core current has grown well past the kick
or the sense has drained S. Without any sense the copy alone releases at every
corner, at 73 to 88 us with peaks of 245 to 275 nA (scratch runs, schematic).

Model threshold one unit low
----------------------------

The first trim threshold of the Verilog-A model was written as
2 * (0.5 + 0.5 * tanh(x)) for each weighted bit. OpenVAF compiled it as
tanh(x), so every code sank one unit less than its weight in ngspice. The
threshold is now 1 / (1 + limexp(-x)), and tests/test_model_osdi.py compiles
the source and checks each bit weight, so the compiled model is held to its
equation (model only).

Own ngspice runs without the kit's mode
---------------------------------------

signoff starts every simulation with a .spiceinit that sets the kit's
ngspice mode (ngbehavior=hsa). Our own runs outside signoff, the slow
simulation tests and the first simulated trim lot, had no such file, and the
kit's models then gave other currents. Part seed 1 read 102.30 nA at code 16
and took code 15, where the trim bench's sample 1 at tt reads 111.53 nA and
takes code 11 (vb_core extracted). The lot tool now writes the same
.spiceinit into every part folder, the slow tests write it into their run
folders, and a simulated part with seed 1 then reads exactly what the trim
bench's sample 1 reads.

Latch read a dead core as running
---------------------------------

At ss a supply that fell to 0 V for 2 or 10 us and came back in 10 us left both
outputs at 0.005 times their value for good (interrupt bench, ratios 0.0050 and
0.0046, vb_core extracted, other leaves schematic). NR and NG kept about 0.6 V
through the interruption, PC came back near VDD and held every pfet cascode
off, and the M2 ladder pulled PG down to about 0.2 V. The latch copy XM, which
saw PG and no cascode, read that as a running core and held OFF at VDD, so the
kick never fired. The copy now passes through its own cascode XMC on PC, as
every branch of the mirror does, so with PC near VDD it carries nothing, XI
pulls OFF down to NR and the kick fires.

Cascoded copy alone left a creeping state
-----------------------------------------

With XMC alone, a dip of the supply to 0.3 V at ss left the core creeping at
about 2 nA, with PC still high and NR near 0.55 V. XI at 0.75/10 um held OFF
only 0.15 V above NR against the copy, so the kick never fired, and the
outputs took 0.78 ms to creep back (interrupt bench at ss, vb_startup
extracted). XI is now 2/6 um, the size of the clamp diode. At ff PC - NR is
0.217 V in operation, so XI still only leaks. The same dip now recovers within
5 % after 474 us at ss with all six leaves extracted, inside the 1 ms of the
row but the slowest case of the bench. The sense devices still take their gate
from NR, which keeps its charge through a dip, so the pull-up fighting the
sense sets this time. A sense from a cascoded copy would shorten it.

Start-up figures lost to the extraction
---------------------------------------

The startup bench read the start-up block's current from its own devices
(@m...[id]). An extraction renumbers the devices, so with vb_startup drawn that
figure could not be read. The bench now reads the labelled nets OFF and S 1 ms
after either ramp, and the rows hold OFF within 50 mV of VDD and S within
50 mV of VSS, levels at which the pull-up and the kick only leak. The current
itself comes from vb_startup's own bench with OFF forced high (9.2, 7.7 and
12.9 pA at tt, ss and ff, extracted).

Small figures printed in mV
---------------------------

VDD - V(OFF) and V(S) read about 0.01 mV against a limit of 50 mV, and signoff
refused them as figures that seemed to lack their unit's prefix. The rows are
now in V with a limit of 0.05 V. The trim switch's CG error (0.03 mV against
5 mV) is printed in mV and listed in its bench's as_printed, the tool's own
setting for a figure printed as it is meant.

Interruption ratios identical under mismatch
--------------------------------------------

Every mismatch sample of the interrupt bench printed a ratio of exactly 1, and
signoff refused the mismatch rows because nothing showed that mismatch acted.
The bench now also prints the lower output before the interruption
(before_low_na), which moves from sample to sample.

Magic painted over a cell left by an earlier build
--------------------------------------------------

A leaf built on its own over an earlier build/layout loads the old .mag and
paints the new drawing on top of it. The output mirror kept its earlier unit
plan (LVS found NC shorted to four CG lines), the cascode bias kept an old ring
and the start-up block doubled its labels. make layout empties build/layout
first, and a leaf script that is run alone deletes its own cells first.

Output mirror risers notched metal1
-----------------------------------

In the first drawing of the output mirror a 0.26 um via1 pad sat on a 0.23 um
metal1 riser beside the cascode drain contact, which broke m1.2 (36 errors in
the KLayout deck, 108 in Magic). The risers are now as wide as the via pad. The
bottom row of dummy units was also left off the substrate ring (LVS found 316
devices against 312); a tap strip now runs under every row of units, the
bottom one included.

Bit lines coupled into the outputs
----------------------------------

With NC next to IIN and the outputs at the top of the track stack, CG4 coupled
114 fF into IOUTA, and a code change left a residue at 50 us that raised
trim_step at tt to 2.416 % (trimdac bench, output mirror extracted, schematic
2.373 %). With the outputs next to IIN and NC between CG3 and CG4 it reads
2.390 %.

Output unit area against start-up time
--------------------------------------

Output B's trimmed sigma is the quantisation of one step (0.69 %) and the A
against B mismatch of the output units. We tried three mirror units, with IIN
fed by four pfet units (85.7 nA) into 36 input units. The mismatch part is the
sigma of ib/ia - 1 over 40 samples of the dc bench at tt (seed 5).

.. list-table::
   :header-rows: 1

   * - Mirror unit (um)
     - Mismatch part
     - startup_fast at ss
     - startup_fast at ff, 1.62 V
   * - 2 / 3 (before)
     - not run
     - not run
     - 86.4 us
   * - 4 / 6 (kept)
     - 0.336 % schematic, 0.390 % drawn
     - 53.7 us schematic, 57.0 us drawn
     - 92.8 us schematic, 93.4 us drawn
   * - 4 / 7
     - 0.331 % schematic
     - 65.9 us schematic
     - 95.6 us schematic
   * - 6 / 6
     - 0.319 % schematic
     - 82.4 us schematic
     - 100.0 us schematic

All three used the same seeds, so the draws are alike and the figures compare
closely. The mismatch part barely moves with the mirror's area (0.336 % at
24 um^2, 0.319 % at 36 um^2, where 1/sqrt(area) would give 0.274 %), while
the start-up time grows with it, and 6/6 misses the start-up aim of 100 us at
the ff 1.62 V crossing. We kept 4/6. Over make mismatch's 600 samples output B
then has a sigma of 0.833, 0.833 and 0.752 % at tt, ss and ff against the aim
of 0.8 %, and output A, which the trim reads, 0.740, 0.756 and 0.725 %. Output
A's own sigma is the floor that output B cannot go below, so the A against B
part must fall to about 0.3 % to meet the aim. The area that does not scale
points at a term other than the mirror's threshold, and the next candidates are
the cascode (2/1.5 um) and the input side. The aim stays open in
signoff/pending with its best figure; the specification's limit of 4 % on every
sample is met with a worst of -2.54 % (doc/mismatch.rst). With the seven
leaves extracted and the routes of the top (make mismatch on commit 3c03249)
output B reads 0.777, 0.835 and 0.812 % and the worst sample -2.45 %.

Trim-switch bench hid a wrong gate
----------------------------------

The first trim_switch bench fed the switches of three codes from one NC diode.
A pass device with its gate on TRIMB pulled that shared NC down by 0.7 mV, and
the error read against the same NC stayed at 0.5 mV, so the fault passed. Each
code now has its own switch and its own NC diode, the target comes from an
unloaded reference diode, and every bit toggles into the code under test.

Cascode bias row blind to a short chain
---------------------------------------

The cascode bias row holds the V_SD that PC leaves a pfet mirror device. A PC
diode of three pfets in place of four moves that figure by only 6 to 18 mV,
less than its spread over the corners, so the row cannot see it. LVS of
vb_cascode_bias is what catches a chain of the wrong length.

Re-arm from PC alone missed two collapsed states
------------------------------------------------

The first re-arm detector compared a pfet with its gate on PC against a weak
nfet from PC to NR, so that PC close to VDD with NR still charged would reset
the macro. After 0 V for 0.5 us at ss its output balanced at 0.75 to 0.97 V and
never crossed the next gate's threshold, and after a dip to 0.6 V the core
crept at 6 % with PC only 0.03 V above PG, where that detector cannot see it
(198 to 209 us to recover, schematic leaves). The detector now compares a
cascoded copy of the mirror current, through a cascode weaker than the
mirror's own, with a fraction of a plain copy. The cascode starves in both
states.

Detector too slow on a few hundred picoamperes
----------------------------------------------

In a deep collapse the plain copy carries 0.2 to 0.6 nA, and the first
detector node carried 70 fF of logic gates, so it moved about 1 mV a
microsecond and the reset came after about 1 ms. The comparator inverter now
has 0.5/0.75 um devices and the node about 7 fF.

Fast fall of NC put 180 nA on the pins
--------------------------------------

A 0.42/6 um switch pulled NC from 0.52 V to 0.18 V in 0.2 us. That dragged
the sources of about a hundred output cascodes down, and the pins sank the
charge that restored them: 156 to 183 nA at ss after 0 V for 0.5 us. IIN and
NC now fall through weak switches (0.42/16 um, three in series on NC) over
microseconds, and that case peaks at 96 nA (schematic leaves).

Reset logic oscillated at a cold start
--------------------------------------

A version without a latch and with the detector node floating while both
copies were off left that node at mid-rail at a cold start at tt. The reset
gates then toggled about every 1.5 us, and the interrupt bench ran past its
10 minute limit. The reset now holds the detector node low while it lasts,
and a timer (TB, charged by the reset) sets its length and keeps the detector
out of the start that follows until the running core discharges TB.

Resets from an edge missed slow returns
---------------------------------------

A reset set by the rising edge of the detector, coupled through a gate
capacitor, kept the reset out of every DC solution. But after a dip the
detector output rose with the supply on a 10 us ramp, the edge was too slow to
set the latch, and recovery fell back to the creep (183 to 240 us at ss). The
reset is set by level again, and the two AC benches take their operating point
from a transient (next entry).

DC solution of the loop bench lost with the re-arm
--------------------------------------------------

With the reset acting on the core through its switches, every homotopy of
ngspice's operating point failed, and the transient fallback landed on a dead
or kicked core: loop_gain read 99 at tt and ss and a wrong 1.64 at ff. Seeding
every latch and core net did not help. The loop and supply rejection benches
now take their operating point from 0.6 ms of transient from power-on
(``optran``), as the macro starts. The loop break's 1e9 H and 1 F could not
follow such a transient, so the loop bench now measures the return ratio by
double injection (a series voltage source and a shunt current source in two
AC runs), which needs no DC-holding element and is exact for a drain side of
any impedance (tests/cases/loop_known_drain_load.sp). The loop gains are the
same as before to four digits: 0.667, 0.675 and 0.658.

Latch armed by XI held the detector out
---------------------------------------

The first drawn re-arm ignored the detector while OFF was low, to keep it out
of a cold start. After a dip to 0.3 or 0.6 V, XI holds OFF at NR's retained
0.57 V, where a gate reads it as armed. The kick was weak against the sense
chain on NR, and recovery took 165 to 216 us at ss with every leaf drawn,
where the schematic had 52 to 66 us. The reset now arms the latch itself
through OFF and is kept out of a start by its timer alone, and every cold
start begins with a reset of a few microseconds, which adds 5 to 8 us to
startup_fast (52.4, 65.7 and 57.5 us at tt, ss and ff, drawn leaves).

Detector threshold too close to the creeping state
--------------------------------------------------

With a ratio of 1/2 between the plain copy and the pull-down, the detector
tripped only when PC came within about 0 mV of PG, and the creeping state
after a dip to 0.6 V sits at +20 to +40 mV. The drawn macro's detector node
balanced at 0.85 V there, and the reset never came. A ratio of 2/3 moves the
trip point to about -35 mV, against -150 to -190 mV in operation, and every
interruption case at tt, ss and ff recovers in 66 us or less (drawn leaves).

Switch and copy sizes of the first drawn vb_enable
--------------------------------------------------

The first drawn vb_enable held PG and PC only 10.9 mV below VDD against the
200 nA kick at ff (0.75/3 um switches), and its detector drew 23.7 nA at tt,
because a 1.2/6 um pfet copy runs at three quarters of a 4/6 um mirror unit's
current. The switches are now 1.5/3 um (5.9 mV) and the copies 1.2/12 um
(12.9 nA).

Interrupt record sampled just below the final supply
----------------------------------------------------

At ss the supply returns to exactly 1.62 V, and the first recovery reader
looked for the 1.62 V crossing only up to the first sample within 1 mV of the
final supply, which lies below 1.62 V. It raised on every case. It now looks
to the end of the record (tests/test_bench_interrupt.py holds the case).

Output shields, first two tries
-------------------------------

VSS metal2 tracks between IIN and the outputs left 10 and 44 fF, because the
output risers passed under the IIN track. Outputs on metal3 over a VSS plane
left 28 and 21 fF through Magic's fringe beyond the plane's edge. The outputs
now rise from each cascode drain by a stacked via to a metal3 track of their
own between VSS metal3 shields, over a VSS metal2 plane cut in two under
3 um each (met2 rule for wide metal): 0.55 fF from IOUTA to IOUTB and 1.0 and
1.5 fF from IIN to the outputs. Each output gains about 0.4 pF to VSS.

Top drawing rule faults
-----------------------

The first top had metal3 pads of via stacks under the minimum area (57 faults
in KLayout), a LEF cut short by the kit's guard-ring procedure, which sets the
cell's box to the ring's centre line, and a metal3 spacing fault where the
shielded mirror's VSS tracks met an output via. The pads are longer, the box
is reset to the outline, and the outputs drop on metal3 below the lowest label
before their via.

Slow start at ff and 1.62 V
---------------------------

At the crossing of ff with 1.62 V and 70 C the macro took 99.5 us to start on
the 10 us ramp, 101.0 us to recover from an interruption and 100.3 us after
EN rose (make crossings, extracted leaves). The kick of eight diode units
carried NR only to 40 mV below its final value before the latch let go, and
the core crept the rest of the way in a tail of about 54 us. The attempts
at ff and 1.62 V:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Start (us)
     - Run
   * - eight units (as drawn)
     - 96.6
     - startup bench, schematic, settled from 10 us
   * - five sense units in series, eight kick units
     - 92.3
     - the same
   * - timer capacitor XCT at w=5
     - 94.9
     - the same
   * - six kick units
     - 68.2, then 68.9 drawn
     - the same; make crossings, extracted leaves
   * - seven kick units
     - 85.4 drawn
     - make crossings, extracted leaves

Six units overshot past the 5 % band at tt after an interruption (67.4 us
against 55.3 us, make crossings on a working copy with six units, extracted
leaves). The kick node is now seven units, near 80 nA, and every
crossing starts, recovers and wakes within 88.2 us (make crossings, extracted
leaves). The typical start is slower for it, 71.3 us against 52.4 us at tt
(signoff run against the earlier make crossings, extracted leaves), since the
outputs pass the band and come back.

Supply rejection bench on a badly scaled switch
-----------------------------------------------

The supply rejection bench picks the held pin by links of 1 mOhm or 1 TOhm.
At ff, with pin B held, its operating point read 100.3 and 92.1 nA on the two
pins where the other cases read 107.9 nA (make datasheet, seven leaves
extracted). Tighter tolerances, in ngspice on the ff deck of that run, moved
the readings to -276 or 499 nA, so the solution was lost in the
conditioning of the matrix, not in the circuit. With links of 1 Ohm every case
reads 107.9 nA at ff and the figures at 1 kHz, 100 kHz and 1 MHz stay within
0.01 nA/V (signoff sim at ff, seven leaves extracted).
