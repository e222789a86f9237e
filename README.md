# virga-bias

virga_bias is a trimmed 100 nA current-reference hard macro for the always-on
domain of an SoC on SKY130 (sky130A, nfet_01v8 and pfet_01v8 only). It sinks two
100 nA currents for wake-up comparators, retention regulators and clock
monitors, and draws 297.4 nA itself at tt (iq bench in signoff run, vb_core
extracted). The current is set by a
threshold-cancelling MOS resistor: MR runs in triode, a replica MR' carries
V_TH into the gate of MR, and two subthreshold ladder pairs set V_DS and the
gate overdrive of MR, so V_TH drops out of the current. A 5-bit binary-weighted
trim on pins corrects the remaining spread.

```
 VDD ──┬──────────────┬────────────────┬──────────────────────────┐
       │              │                │                          │
   vb_startup     vb_pmirror ──PC── vb_cascode_bias ──NC──┐       │
   (70 nA kick    diode PG on the     (PC and NC from      │       │
    on PG and PC, M2 branch, copies   weak diodes)         │       │
    latched off)  into every branch                        │       │
       │          │  │  │  │                               ▼       │
       └─PG,PC──► │  │  │  └─────── IIN 42.9 nA ──► vb_output_mirror ──► IOUTA (sink)
                  ▼  ▼  ▼                             18 : 29 + code ──► IOUTB (sink)
              vb_core: M1/M2 ladders, MR, MR',              ▲
              M6/M7 ladders, tail, M2 cascode        CG4..CG0 from vb_trim_switch ◄── TRIM4..TRIM0
 VSS ─────────────────────────────────────────────────────────────────────┘
```

## Results

vb_core (MR, MR', the four ladders, the tail and the M2 cascode) is drawn by
layout/vb_core.tcl, and every transistor figure below comes from the macro with
that core as its capacitance extraction and the other five blocks as
schematics. signoff labels such rows "met on the schematic", because not every
block is drawn. model_agreement compares the Verilog-A model with that same
view.
"signoff run" is `signoff run signoff/virga_bias.toml` in `.ci/run` on a clean
clone, over tt (27 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V), with 30
fixed-seed mismatch samples at each corner for the trim rows. The value given
is the worst over the corners that the row names.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| output_a_typical, output_b_typical | 95 to 105 nA | 99.42 nA | tt | signoff run, dc bench |
| output_a_corners, output_b_corners | 74.1 to 133.3 nA | 93.23 nA | ss | signoff run, dc bench |
| trim_a | within ±4 % | -1.99 % | ff, sample 14 | signoff run, trim bench, 90 samples |
| trim_b | within ±4 % | +2.65 % | ss, sample 4 | signoff run, trim bench, 90 samples |
| trim_reach_down | at least 25 % | 31.34 % | tt | signoff run, trimdac bench |
| trim_reach_up | at least 35 % | 41.99 % | tt | signoff run, trimdac bench |
| trim_step | at most 2.5 % | 2.371 % | tt | signoff run, trimdac bench |
| trim_monotonic | at least 0 % | 2.360 % | tt | signoff run, trimdac bench |
| drift | at most 15 % | 6.27 % | ss | signoff run, drift bench |
| drift_stretch (stretch) | at most 8 % | 6.27 % | ss | signoff run, drift bench |
| line | at most 2 %/V | 0.905 %/V | ss | signoff run, line bench |
| compliance | at most 1 % | 0.234 % | ss | signoff run, compliance bench |
| quiescent | at most 1000 nA | 297.4 nA | tt | signoff run, iq bench |
| startup_fast | at most 200 us | 56.7 us | ss | signoff run, startup bench |
| startup_slow | at most 200 us | 0 us | all | signoff run, startup bench |
| startup_settled_low | at least 74.1 nA | 93.23 nA | ss | signoff run, startup bench |
| startup_settled_high | at most 133.3 nA | 107.96 nA | ff | signoff run, startup bench |
| loop_gain | at most 0.8 | 0.675 | ss | signoff run, loop bench |
| model_agreement | at most 2 % | 0.042 % | tt, code 31 | signoff run, model bench (model against vb_core extracted) |

The project adds rows of its own, also met in the same runs:

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| startup_branch | at most 2 nA | 0.010 nA | ff | signoff run, startup bench (start-up block current 1 ms after either ramp) |
| startup_peak_fast | at most 200 nA | 147.6 nA | ss | signoff run, startup bench (pin peak after the 10 us ramp passes 1.62 V) |
| startup_peak_slow | at most 200 nA | 108.7 nA | ff | signoff run, startup bench (the same on the 1 ms ramp) |
| core_balance | 0.95 to 1.05 | 0.977 | ss | `signoff run signoff/vb_core.toml`, core bench (vb_core alone, extracted) |

Both planted circuit faults are caught in signoff run: the start-up pull-up
gated by PC fails startup_fast, and bit 3 built with 6 units instead of 8 fails
model_agreement (5.73 % at code 8, doc/model.rst).
`signoff run signoff/vb_core.toml` also holds the drawn core to zero DRC errors
in the kit's KLayout deck and in Magic's full rules and to an LVS match (221
devices), and catches the planted layout fault. The core is 140.5 by 34.1 um
(doc/layout.rst).

On the 1 ms ramp both outputs are inside 5 % before the ramp reaches 1.62 V, so
startup_slow reads 0 us at every corner. Beyond CI, `make crossings` ran the
dc, line, startup and loop benches at six crossings of the ranges with every
row met (doc/crossings.rst), and `make mismatch` ran 200 trim samples a corner
and 30 start-up samples at ss and ff with every sample met, worst trim_b
-3.23 % (doc/mismatch.rst). `make trim-lot` trimmed a simulated lot of 100
parts (tt, 27 C, 1.8 V, vb_core extracted, seeds 7001 to 7100) and every part
passed, worst output B -3.59 % (doc/trim.rst). `make model-sweeps` ran the
model at every code over 0 to 70 C and 1.62 to 1.98 V at tt, ss and ff with no
code missing drift or line, worst drift 6.27 % and worst line 0.819 %/V, both
at ss (doc/model.rst). doc/datasheet.rst collects the characteristics and the
main curves.

## Commands

Two commands do all the set-up on a fresh machine (Python packages go into
build/venv):

| Command | What it does |
|---|---|
| `make` | the whole macro at typical: every bench at tt without mismatch in one `signoff sim` call, then its table of results |
| `make test` | builds the core layout and the compiled model, then runs pytest (two workers) beside `signoff run` on every configuration in signoff/, then prints the pytest log and signoff/pending |

`.ci/run` checks the tools (ngspice, openvaf, signoff, magic, netgen, klayout
and the kit), installs the Python packages and calls `make test`. Both
verdicts are SIGNOFF PASS, and both planted circuit faults and the layout
fault are caught. On a clean clone on 8 cores it took 627 s, with pytest (362
cases, 233 s on its two workers) beside the signoff runs (commit f65ef8a,
which added the model, the lot tool and the datasheet). The 90 trim samples
take most of the signoff run, about 37 s of one core each on the extracted
core.

Other targets, outside CI:

| Command | What it does |
|---|---|
| `make layout` | builds build/layout/vb_core.mag and .gds from layout/vb_core.tcl in Magic |
| `make layout-png` | renders doc/vb_core_layout.png from the GDS ($PYTHON_EXE with klayout) |
| `make model-sweeps` | fits the model at tt, ss and ff, then runs it at every code over 0 to 70 C and 1.62 to 1.98 V (build/model/sweeps, doc/model.rst) |
| `make trim-lot` | the production trim on a simulated lot of 100 parts, report in build/trim_lot.csv (doc/trim.rst) |
| `make datasheet` | every bench at its rows' corners with mismatch, the model sweeps and the lot, then the plots and the characteristics table of doc/datasheet.rst |
| `make crossings` | dc, line, startup and loop at the six crossing corners of signoff/crossings/virga_bias_crossings.toml (exits 1, because the typical-only rows are forced onto every corner) |
| `make mismatch` | trim with 200 samples a corner and start-up with 30 at ss and ff on seed 5 (TRIM_SAMPLES, STARTUP_SAMPLES, MISMATCH_JOBS), then the sample statistics in build/mismatch/summary.txt |

## Sign-off

`signoff` is a tool that the project needs; it is installed on the machine and
is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which holds every unmet row and every part not built
yet. It is empty, so every row, bench and fault of the specification is built
and met, and both configurations end in SIGNOFF PASS.

## Core current

The hand evaluation of the core current from the sized devices stands in
doc/core_current.rst. In short:

| Term | Hand | Simulated, tt (dc bench in signoff run, vb_core extracted) |
|---|---|---|
| V_DS of MR, U_T ln(K2/K1) | 53.8 mV | 68.9 mV |
| V_GS(MR) - V_GS(MR'), eta U_T ln(K6/K7) | 77.4 mV | 85.3 mV |
| I_C | 32.9 nA | 42.6 nA (output A at code 13 times 18/42) |

M1 runs at the edge of moderate inversion, which raises V_DS of MR above the
weak-inversion value and accounts for most of the difference.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | always-on supply |
| VSS | ground | 0 V | |
| IOUTA, IOUTB | output | 0.3 to 1.3 V | 100 nA sinks at code 13, each into a diode-connected pfet next stage through 10 kOhm |
| TRIM4..TRIM0 | input | static CMOS | trim code, nominal 13, read at 16 by the production trim |

Each output is (29 + code) units of 2.381 nA. Reads after a code change must
wait at least 50 us, because a bit switching dumps charge onto the cascode line.

## Notes for integration

- During power-up the kick drives the pins up to 147.6 nA after the 10 us ramp
  passes 1.62 V (ss) and 108.7 nA on the 1 ms ramp (ff), held under 200 nA by
  startup_peak_fast and startup_peak_slow (signoff run). At the crossing ss at
  1.98 V the peak is 196.8 nA, 2.1 times its settled value (make crossings).
  Once started, the start-up block draws at most 10 pA (startup_branch in
  signoff run, vb_core extracted).
- After a trim code change the outputs move by about 0.1 nA at 50 us (time
  constant near 20 us, trimdac bench at tt, schematic before the core was drawn). The production trim waits
  50 us, which is enough for its 4 % window.
- The trim range and step are specified at typical only. At ss the range up is
  33.2 % and at ff the largest step is 2.57 % (trimdac bench, signoff sim at ss
  and ff, vb_core extracted).

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and virga_bias.spice with the instances and the estimated loads of the wires between blocks; vb_output_mirror.spice is generated by gen_output_mirror.py |
| layout/ | vb_core.tcl, the Magic script that draws the core from the kit's device generators, and plot_layout.py for its PNG |
| benches/ | ngspice decks and their post scripts |
| model/ | virga_bias.va, the Verilog-A model, compiled by OpenVAF into build/virga_bias.osdi |
| virga_model/ | the model bench (fit and comparison with the transistors) and the model sweeps |
| virga_trim/ | the production trim procedure, its instrument interface, the lot tool and the trim and drift benches |
| signoff/ | virga_bias.toml (kind models, the whole macro), vb_core.toml (kind analog, the drawn core), the locked limits (a copy, never edited) and pending; crossings/ and mismatch/ hold the configurations that CI does not run |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet and its plot script, model, production trim, core current, design review tables, design failures, layout, crossings, mismatch run, the layout PNG |
