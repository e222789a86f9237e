Behavioural model
=================

virga_bias has a Verilog-A model, model/virga_bias.va, for system simulations
and for records that would take too long on the transistors. OpenVAF compiles
it into build/virga_bias.osdi (a rule of the Makefile that ``make``,
``make test`` and every simulating target depend on), and signoff loads it
into every simulation through ``[spice] osdi`` in signoff/virga_bias.toml. The
model uses continuous-time constructs only, so the trim pins are read through
a smooth threshold and no event or delay is used.

Equation
--------

Each output sinks

.. code-block:: text

   I = on * iu * (29 + b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4)
          * (1 + av * (V_DD - vfit))
          * (1 + at * dT + bt * dT^2)
          * f(V_OUT)

   b_k  = 1 / (1 + exp((V_DD / 2 - V(TRIMk)) / vtrim))
   on   = 1 / (1 + exp((V_DD / 2 - V(EN)) / vtrim))
   f(V) = tanh(V / vknee) / tanh(vref / vknee) * (1 + gout * (V - vref))

with V_DD = V(VDD, VSS), dT = T - tfit, and V_OUT the pin voltage against VSS.
f is 1 at vref. The binary weights are fixed at 1, 2, 4, 8 and 16 units and
are never fitted, so a bit that is built wrong in the transistors shows as a
model error. EN turns both sinks off below V_DD / 2, with the same threshold as
a bit. The model draws no supply current, with EN high or low.

==============  =========  ==============================================
Port            Direction  Model
==============  =========  ==============================================
VDD, VSS        supply     read as V_DD, no current
IOUTA, IOUTB    output     the sink current above, on its own pin voltage
TRIM4 .. TRIM0  input      threshold at V_DD / 2, 1 fS to VSS
EN              input      threshold at V_DD / 2, 1 fS to VSS
==============  =========  ==============================================

OpenVAF has no buses, so the trim inputs are five scalar ports, followed by
EN, in the order of the macro's pins. An instance is
an N element on the card that the model bench writes:

.. code-block:: text

   .include virga_bias_model.spice
   N1 VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN virga_bias_fit

Note that OpenVAF compiled an earlier threshold, 2 * (0.5 + 0.5 * tanh(x)), as
tanh(x), which put every code one unit low. The threshold is therefore written
with limexp, and tests/test_model_osdi.py compiles the source and checks every
bit weight, the supply and temperature terms and the knee in ngspice.

Fit
---

The model bench (``python3 -m virga_model bench``, bench ``model`` in
signoff/virga_bias.toml) fits the card at its corner from short simulations of
the whole macro, every leaf as its capacitance extraction. The macro runs at code 0, so only the 29 fixed units sink, with
both outputs forced through 1 kOhm. Every reading is the mean of the last
20 us of its level.

- At 27 C and 1.8 V, 400 us after a 10 us ramp, with the outputs at 0.9 V:
  iu is the mean of both outputs over 29, and vref is the pin voltage there.
- The supply then steps to 1.62 V, 1.98 V and back to 1.8 V (50 us edges,
  300 us at each level). av is the difference between 1.98 V and 1.62 V over
  0.36 V and the reference current. The reference read again at the end must
  agree within 0.1 %.
- The forced voltage then steps through 1.1, 1.3 and 1.5 V and down from 0.7
  to 0.05 V (60 us each). gout is the slope of a line through the points at
  0.5 V and above, and vknee a least-squares fit of the tanh to every point,
  in a few alternating rounds.
- Two more runs of 400 us at 0 C and 70 C give at and bt as the exact
  quadratic through 0, 27 and 70 C.

Readings at other supplies and temperatures are divided by f at their own pin
voltage before they enter av, at and bt. At ss and ff the bench runs at 27 C
and 1.8 V as well, so only the process and the passives change the card.

Cards from ``make model-sweeps`` in ``make datasheet`` (signoff sim at tt, ss
and ff, seven leaves extracted, commit 3c03249, run folders
build/model/fit/spec/model/CORNER/virga_bias_model.spice):

==========  ================================  =========  =========  =========
Parameter   Meaning                           tt         ss         ff
==========  ================================  =========  =========  =========
iu          unit current (nA)                 2.36772    2.26930    2.46694
av          supply coefficient (%/V)          0.5120     0.5137     0.5104
at          linear temperature (ppm/C)        807.3      829.3      787.0
bt          quadratic temperature (ppm/C2)    3.855      3.729      4.010
vref        pin voltage where f = 1 (V)       0.89993    0.89993    0.89993
vknee       compliance knee (mV)              34.23      34.22      34.24
gout        output conductance (%/V)          0.2458     0.2514     0.2407
vfit        supply of the fit (V)             1.8        1.8        1.8
tfit        temperature of the fit (C)        27         27         27
vtrim       trim threshold width (mV)         20         20         20
==========  ================================  =========  =========  =========

vtrim is left at its default, and every other parameter is fitted.

At code 0 the sink holds 99.7 % of its 0.9 V current down to 0.2 V, and 88.8 %
at 0.05 V (tt, build/model/fit/spec/model/tt/model_fit.csv), so the knee is
far below the specification's 0.3 V.

Agreement
---------

After the fit the bench runs the transistors and the model side by side in one
transient at 27 C and 1.8 V. A counter steps both through the 32 codes (400 us
to start, then 120 us a code), each output is loaded by its next stage through
its own 10 kOhm, and each reading is the last 20 us of a code. model_agreement
holds the worst ``abs(model - transistors) / transistors`` over the codes and
both outputs (model.max_error_pct), at most 2 % at tt. The bench writes
compare.csv and the card into its run folder.

======  =========  ===========  ==========  ================  ================
Corner  Error (%)  Worst at     Error at    Code 13,          Code 13,
                                code 0 (%)  transistors (nA)  model (nA)
======  =========  ===========  ==========  ================  ================
tt      0.0414     code 31      0.0021      99.401            99.426
ss      0.0403     code 31      0.0021      95.267            95.290
ff      0.0433     code 31      0.0021      103.567           103.595
======  =========  ===========  ==========  ================  ================

All rows of the table come from the ``make model-sweeps`` run of the cards. The
row is met at tt, and signoff run gave the same 0.0414 % at tt. The error grows with the code and the
model reads high at every code. A and B of the transistors agree within
0.00001 nA, because no mismatch is drawn, so the worst output is a tie. The
bench took 87 to 124 s of one core at tt over three runs.

Bit fault
---------

tests/faults/bit3_six_units.patch builds bit 3 of both outputs with 6 units
instead of 8, in design/gen_output_mirror.py and in the drawing
layout/vb_output_mirror.tcl (two bit-3 cells a side drawn as dummies), and the
fault bit3_six_units in signoff/virga_bias.toml regenerates the netlist,
redraws the leaves and must fail model_agreement. In signoff run with the seven
leaves extracted it fails the row with 5.721 % at tt. The fit uses code 0 only, so it does not see the fault. We
applied the patch to a copy of the project, regenerated the netlist and ran
``signoff sim signoff/virga_bias.toml model --corner tt`` in the copy, before
the output mirror was drawn. The row was missed with 5.727 % at code 8, where the transistors sink 82.857 nA
(35 units) against the model's 87.603 nA (37 units). Every code with bit 3 set
is about 2 units low.

Sweeps
------

``make model-sweeps`` fits the cards at tt, ss and ff in one ``signoff sim``
call (``-j 2``, runs in build/model/fit), then ``python3 -m virga_model sweep``
runs the compiled model in ngspice with each card, every output on its next
stage:

- every code from 0 to 70 C in 1 C steps at the corner's own supply (tt
  1.8 V, ss 1.62 V, ff 1.98 V), in build/model/sweeps/temperature_CORNER.csv;
- every code from 1.62 to 1.98 V in 60 mV steps at 27 C, in
  build/model/sweeps/supply_CORNER.csv.

The sweep runs ngspice with the .spiceinit that signoff wrote for the fit run,
so in the same mode as the benches. At tt, code 13, 27 C and 1.8 V it gives
99.416 nA, the model's value in compare.csv.

Drift is (max - min) over 0 to 70 C against the 27 C value, the worse output.
Line is (max - min) over the supply range against the 1.8 V value, per volt.
The target exits 1 when any code misses the specification's drift limit of
15 % or line limit of 2 %/V, after it has written every table and
build/model/sweeps/summary.txt. Codes over the 8 % drift stretch are listed
but do not change the exit status.

======  ========  ================  ================  ===========  ======
Corner  Supply    Drift, worst      Line, worst       Over 8 %     Misses
        (V)       (%)               (%/V)
======  ========  ================  ================  ===========  ======
tt      1.8       6.114 (code 0)    0.7577 (code 31)  none         none
ss      1.62      6.255 (code 0)    0.7651 (code 31)  none         none
ff      1.98      5.988 (code 0)    0.7511 (code 31)  none         none
======  ========  ================  ================  ===========  ======

Every figure in this table comes from the model, with cards fitted to the
transistors with the seven leaves extracted. Drift varies by at most 0.003 % and line
by at most 0.0001 %/V between codes, because the temperature and supply terms
are shared by every code and only f follows the pin voltage. The drift bench,
which runs the transistors after the production trim, gives 6.26 % at ss in
signoff run. The model's line includes gout, because the next stage moves the
pin with the supply, so it is above av.
