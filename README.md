# virga-bias

virga_bias is a trimmed 100 nA current-reference hard macro for the always-on
domain of an SoC on SKY130 (sky130A, nfet_01v8 and pfet_01v8 only). It sinks two
100 nA currents for wake-up comparators, retention regulators and clock
monitors, and draws 353.7 nA itself at tt (iq bench in signoff run, seven
leaves extracted). The current is set by a
threshold-cancelling MOS resistor: MR runs in triode, a replica MR' carries
V_TH into the gate of MR, and two subthreshold ladder pairs set V_DS and the
gate overdrive of MR, so V_TH drops out of the current. A 5-bit binary-weighted
trim on pins corrects the remaining spread. A pin EN powers the macro down,
and the macro restarts by itself after a supply interruption. It is drawn as
one top cell of 291.2 by 180.3 um with its pins on metal at the edge and a
LEF (doc/layout.rst).

```
 VDD ──┬──────────────┬────────────────┬──────────────────────────┐
       │              │                │                          │
   vb_startup     vb_pmirror ──PC── vb_cascode_bias ──NC──┐       │
   (kick on PG    diode PG on the     (PC and NC from      │       │
    and PC, latch M2 branch, copies   weak diodes)         │       │
    on a cascoded into every branch                        │       │
    copy)                                                  │       │
       │          │  │  │  │                               ▼       │
       └─PG,PC──► │  │  │  └─────── IIN 85.7 nA ──► vb_output_mirror ──► IOUTA (sink)
                  ▼  ▼  ▼                             36 : 29 + code ──► IOUTB (sink)
              vb_core: M1/M2 ladders, MR, MR',              ▲
              M6/M7 ladders, tail, M2 cascode        CG4..CG0 from vb_trim_switch ◄── TRIM4..TRIM0
 VSS ─────────────────────────────────────────────────────────────────────┘

 EN ──► vb_enable: EN buffer, collapse detector and reset timer; holds PG, PC
        at VDD and N1, NR, NG, IIN, NC at VSS while EN is low or after a
        collapse, and arms the start-up latch (ARM, OFF)
```

## Results

Every leaf is drawn by its own Magic script in layout/ and held to DRC, LVS and
rows of its own by its configuration of kind analog, and the top cell places
the seven leaves (doc/layout.rst). Every transistor figure below comes from
the macro with the seven leaves as their capacitance extractions and the
routes between them taken from the top's extraction (benches/routes.inc),
unless its run says "extracted top". model_agreement compares the Verilog-A
model with that same view. "signoff run" is `signoff run
signoff/virga_bias.toml` in `.ci/run` on a clean clone, over tt (27 C, 1.8 V),
ss (0 C, 1.62 V) and ff (70 C, 1.98 V), with 30 fixed-seed mismatch samples at
each corner for the trim rows. The value given is the worst over the corners
that the row names.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| output_a_typical, output_b_typical | 95 to 105 nA | 99.39 nA | tt | signoff run, dc bench |
| output_a_corners, output_b_corners | 74.1 to 133.3 nA | 93.22 nA | ss | signoff run, dc bench |
| trim_a | within ±4 % | -1.92 % | ss, sample 23 | signoff run, trim bench, 90 samples |
| trim_b | within ±4 % | -2.41 % | ff, sample 10 | signoff run, trim bench, 90 samples |
| trim_reach_down | at least 25 % | 31.35 % | tt | signoff run, trimdac bench |
| trim_reach_up | at least 35 % | 41.96 % | tt | signoff run, trimdac bench |
| trim_step | at most 2.5 % | 2.393 % | tt | signoff run, trimdac bench |
| trim_monotonic | at least 0 % | 2.337 % | tt | signoff run, trimdac bench |
| drift | at most 15 % | 6.26 % | ss | signoff run, drift bench |
| drift_stretch (stretch) | at most 8 % | 6.26 % | ss | signoff run, drift bench |
| line | at most 2 %/V | 0.852 %/V | ss | signoff run, line bench |
| compliance | at most 1 % | 0.199 % | ss | signoff run, compliance bench |
| quiescent | at most 1000 nA | 353.7 nA | tt | signoff run, iq bench |
| startup_fast | at most 200 us | 83.1 us | ss | signoff run, startup bench |
| startup_slow | at most 200 us | 0 us | all | signoff run, startup bench |
| startup_settled_low | at least 74.1 nA | 93.22 nA | ss | signoff run, startup bench |
| startup_settled_high | at most 133.3 nA | 107.92 nA | ff | signoff run, startup bench |
| loop_gain | at most 0.8 | 0.675 | ss | signoff run, loop bench |
| model_agreement | at most 2 % | 0.042 % | tt, code 31 | signoff run, model bench (model against the seven extracted leaves) |

The project adds rows of its own, also met in the same runs:

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| startup_off_drop | at most 50 mV | 0.037 mV | ff | signoff run, startup bench (VDD - V(OFF) 1 ms after either ramp) |
| startup_kick_level | at most 50 mV | 0.0023 mV | ff | signoff run, startup bench (V(S) 1 ms after either ramp) |
| startup_peak_fast | at most 200 nA | 111.7 nA | ff | signoff run, startup bench (pin peak after the 10 us ramp passes 1.62 V) |
| startup_peak_slow | at most 200 nA | 109.8 nA | ff | signoff run, startup bench (the same on the 1 ms ramp) |
| interrupt_low, interrupt_high | 0.95 to 1.05 | 1.000 | all | signoff run, interrupt bench (either output 1 ms after the supply returns, over its value before; 0 V for 0.5 to 200 us, dips to 0.3 to 1.3 V for 100 us) |
| interrupt_recovery | at most 200 us | 76.7 us | ss | signoff run, interrupt bench (from the supply passing 1.62 V on its way back until both outputs stay within 5 %) |
| interrupt_recovery_aim (stretch) | at most 100 us | 76.7 us | ss | the same |
| interrupt_peak | at most 200 nA | 174.7 nA | ff, dip to 1.0 V | signoff run, interrupt bench (pin peak after the supply passes 1.62 V, with the supply back at VDD 10 us after it starts to return, from any level; a return at the supply ramp's slope peaks above 200 nA (doc/datasheet.rst)) |
| enable_supply | at most 2 nA at tt | 0.105 nA | tt | signoff run, enable bench (VDD pin 1 ms after EN falls; 0.093 and 0.133 nA at ss and ff) |
| enable_leak_typical, enable_leak_fast | 0.1 nA at tt, 1 nA at ff | 0.091, 0.189 nA | tt, ff | signoff run, enable bench (the larger pin current with EN low) |
| enable_time | at most 100 us | 80.1 us | ss, EN low through the supply ramp | signoff run, enable bench (EN low for 2 us, 1 ms and through the supply ramp) |
| enable_peak | at most 200 nA | 109.5 nA | ff | signoff run, enable bench (pin peak after EN rises) |
| isolation | at most 10 fC | 4.21 fC | ss | signoff run, isolation bench (charge on the held output within 100 us of a 0.5 V, 100 ns step on the other pin, both orders) |
| core_balance | 0.95 to 1.05 | 1.025 | ff | `signoff run signoff/vb_core.toml`, core bench |
| mirror_copy | 0.985 to 1.015 | 1.0020 | ff | `signoff run signoff/vb_output_mirror.toml`, output_mirror bench |
| copy_error | at most 2 % | 0.0071 % | ff | `signoff run signoff/vb_pmirror.toml`, pmirror bench |
| startup_block_branch | at most 2 nA | 0.0159 nA | ff | `signoff run signoff/vb_startup.toml`, startup_block bench |
| mirror_headroom | 100 to 300 mV | 154.7 mV | ss | `signoff run signoff/vb_cascode_bias.toml`, cascode_bias bench |
| cg_error | at most 5 mV | 0.029 mV | ff | `signoff run signoff/vb_trim_switch.toml`, trim_switch bench |
| enable_block_armed | at most 10 mV | 5.92 mV | ff | `signoff run signoff/vb_enable.toml`, enable_block bench |
| enable_block_leak | at most 20 pA | 1.74 pA | ff | the same |
| enable_block_trigger_current | at most 20 nA at tt | 12.9 nA | tt | the same (the re-arm detector's own current) |
| output_a_corners, output_b_corners (top) | 74.1 to 133.3 nA | 93.22 nA | ss | `signoff run signoff/virga_bias_top.toml`, extracted top, pins only |
| startup_fast (top) | at most 200 us | 83.0 us | ss | the same |
| startup_peak_fast (top) | at most 200 nA | 111.2 nA | ff | the same |

The leaf rows come from each leaf alone, extracted, fed by ideal sources.
Both planted circuit faults change a schematic and its drawing together and
are caught in signoff run: the start-up pull-up gated by PC fails
startup_fast (no start at tt, ss and ff), and bit 3 built with 6 units instead
of 8 fails model_agreement. Every leaf configuration and the top's hold their
drawings to zero DRC errors in the kit's KLayout deck and in Magic's full
rules and to an LVS match, and `signoff run signoff/vb_core.toml` catches the
planted layout fault.

On the 1 ms ramp both outputs are inside 5 % before the ramp reaches 1.62 V, so
startup_slow reads 0 us at every corner. Beyond CI, on the seven extracted
leaves:

| Run | Result |
|---|---|
| `make crossings`, tt, ss, ff and six crossings of supply, temperature and passives | every row met; the slowest start 85.4 us, recovery 88.2 us and wake from EN 87.7 us, all at ff, 1.62 V and 70 C; the highest pin peak after an interruption 174.7 nA at ff, with the supply back at VDD in 10 us (doc/crossings.rst) |
| `make mismatch`, seed 5, 200 trim samples a corner and 30 start-up samples at ss and ff | trim_a and trim_b met on all 600 samples (worst -2.45 %); trim_b_sigma 0.777, 0.835 and 0.812 % against the aim of 0.8 %, open in signoff/pending; every start-up and interruption row met, slowest start 94.9 us, slowest recovery 94.7 us, highest pin peak 182.6 nA after an interruption, with the supply back at VDD in 10 us (doc/mismatch.rst) |
| `make trim-lot`, 100 parts at tt | every part passed, worst +1.83 % on output B (doc/trim.rst) |
| `make model-sweeps`, every code over 0 to 70 C and 1.62 to 1.98 V | drift at most 6.255 % and line at most 0.7651 %/V, from the model (doc/model.rst) |

All four ran on commit 3c03249 with the seven leaves extracted.

doc/datasheet.rst collects the characteristics and the main curves.

## Commands

Two commands do all the set-up on a fresh machine (Python packages go into
build/venv):

| Command | What it does |
|---|---|
| `make` | the whole macro at typical: every bench at tt without mismatch in one `signoff sim` call, then its table of results |
| `make test` | builds every leaf's layout, the top and the compiled model, then runs pytest (two workers) and `signoff run` on the whole macro beside `signoff run` on each leaf configuration and on the top in turn, then prints every log and signoff/pending |

`.ci/run` checks the tools (ngspice, openvaf, signoff, magic, netgen, klayout
and the kit), installs the Python packages and calls `make test`. All nine
verdicts are SIGNOFF PASS, and both planted circuit faults and the layout
fault are caught. On this machine (8 cores) `make test` took 762 s after
`make setup`.

Other targets, outside CI:

| Command | What it does |
|---|---|
| `make layout` | empties build/layout and builds every leaf's .mag and .gds from its script in layout/ in Magic, then the top's .mag, .gds and .lef |
| `make layout-png` | renders doc/leaves_layout.png, doc/vb_core_layout.png and doc/virga_bias_layout.png from the GDS files ($PYTHON_EXE with klayout) |
| `make model-sweeps` | fits the model at tt, ss and ff, then runs it at every code over 0 to 70 C and 1.62 to 1.98 V (build/model/sweeps, doc/model.rst) |
| `make trim-lot` | extracts the leaves, then the production trim on a simulated lot of 100 parts, report in build/trim_lot.csv (doc/trim.rst) |
| `make datasheet` | every bench at its rows' corners with mismatch, the model sweeps and the lot, then the plots and the characteristics table of doc/datasheet.rst |
| `make crossings` | dc, line, startup, interrupt, loop, enable and isolation at tt, ss, ff and the six crossing corners of signoff/crossings/virga_bias_crossings.toml, each row judged at its own corners; exits 1 only on a missed row or a failed run |
| `make mismatch` | trim with 200 samples a corner, start-up and interruptions with 30 at ss and ff, on seed 5 (TRIM_SAMPLES, STARTUP_SAMPLES, MISMATCH_JOBS), then the sample statistics in build/mismatch/summary.txt |

## Sign-off

`signoff` is a tool that the project needs; it is installed on the machine and
is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which holds every unmet row and every part not built
yet. Every row, bench and fault of the specification is built and met, and the
nine configurations in signoff/ (the macro, its seven leaves and the drawn top)
end in SIGNOFF PASS. signoff/pending lists what is still open beyond the
specification: output B's trimmed sigma against the project's aim of 0.8 % (a
row of the mismatch configuration, which CI does not run), and the parts of the
plan not built yet (the sub-1 V reference and the temperature correction).

## Core current

The hand evaluation of the core current from the sized devices stands in
doc/core_current.rst. In short:

| Term | Hand | Simulated, tt (dc bench in signoff run, seven leaves extracted) |
|---|---|---|
| V_DS of MR, U_T ln(K2/K1) | 53.8 mV | 68.9 mV |
| V_GS(MR) - V_GS(MR'), eta U_T ln(K6/K7) | 77.4 mV | 85.3 mV |
| I_C | 32.9 nA | 42.6 nA (output A at code 13 times 18/42) |

M1 runs at the edge of moderate inversion, which raises V_DS of MR above the
weak-inversion value and accounts for most of the difference.

## Ports

| Pin | Direction | Level | Function | Layer, side (LEF) |
|---|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | always-on supply | metal4, top |
| VSS | ground | 0 V | | metal3, top (the VSS ring) |
| IOUTA, IOUTB | output | 0.3 to 1.3 V | 100 nA sinks at code 13, each into a diode-connected pfet next stage through 10 kOhm | metal4, bottom |
| TRIM4..TRIM0 | input | static CMOS | trim code, nominal 13, read at 16 by the production trim | metal3, right |
| EN | input | static CMOS | high: on; low: power-down | metal3, right |

Each output is (29 + code) units of 2.381 nA. Reads after a code change must
wait at least 50 us, because a bit switching dumps charge onto the cascode line.
The macro is 291.2 by 180.3 um and uses metal1 to metal4; metal5 is free above
it. The LEF (class BLOCK) covers every other metal with obstructions.

## Notes for integration

- During power-up the kick drives the pins up to 111.7 nA after the 10 us ramp
  passes 1.62 V and 109.8 nA on the 1 ms ramp (both at ff), held under 200 nA
  by startup_peak_fast and startup_peak_slow (signoff run). Every cold start
  begins with a reset of a few microseconds by vb_enable. Once started, the
  latch node OFF sits within 37 uV of VDD and the kick node S within 2.3 uV of
  VSS (signoff run), where the start-up block draws 9 to 16 pA (vb_startup
  alone, extracted, signoff run of signoff/vb_startup.toml).
- After the supply drops to 0 V for 0.5 to 200 us, or dips to 0.3 to 1.3 V for
  100 us, vb_enable detects the collapsed core, holds the macro in its
  power-on state for a few microseconds and lets the start-up kick restart it.
  Both outputs are back within 5 % 46.8, 76.7 and 50.4 us (tt, ss, ff) after
  the supply passes 1.62 V on its way back, with a pin peak of at most
  174.7 nA (ff, a dip to 1.0 V that the core rides through), interrupt bench
  in signoff run. That peak holds with the supply back at VDD 10 us after it
  starts to return, from any level. A return at the slope of the 10 us supply
  ramp raises the peak above 200 nA while the edge lasts (extracted top at tt,
  ss and ff after a dip to 1.3 V, a run outside the repository). The detector
  draws 12.9 nA at tt (vb_enable alone).
- EN low holds PG and PC at VDD and the core nets, IIN and NC at VSS, and
  opens the start-up pull-up's supply. The macro then draws 0.105 nA at tt
  (0.093 and 0.133 nA at ss and ff) and each pin leaks at most 0.091 nA at tt
  and 0.189 nA at ff. EN rising restarts it as a supply ramp does, within
  69.2, 80.1 and 46.6 us, with a pin peak of at most 109.5 nA (enable bench in
  signoff run). EN can be held low through the supply ramp. Drive EN from the
  always-on domain; a floating EN is not defined.
- A 0.5 V step of 100 ns through 10 kOhm on one pin puts at most 4.21 fC and
  an 11.7 nA spike on the other (isolation bench, ss). The supply rejection of
  a pin held at 0.9 V is 2.75, 10.6 and 37.4 nA/V at 1 kHz, 100 kHz and 1 MHz;
  with the next stage on the pin, whose voltage then follows VDD, the pin's
  own 0.45 pF adds to it: 6.2, 328 and 842 nA/V (tt, supply rejection bench in
  signoff sim; curve in doc/datasheet.rst).
- After a trim code change the outputs settle with a time constant near 20 us
  (trimdac bench at tt, schematic before the core was drawn). The production
  trim waits 50 us, which is enough for its 4 % window.
- The trim range and step are specified at typical only. At ss the range up is
  33.2 % and at ff the range down is 25.4 % and the largest step 2.58 %
  (trimdac bench, signoff sim at ss and ff, six leaves extracted before the
  top was drawn).

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and virga_bias.spice with the instance list (virga_bias_open) and the macro; vb_output_mirror.spice is generated by gen_output_mirror.py |
| layout/ | one Magic script a leaf, virga_bias.tcl for the top cell and its LEF, drawn from the kit's device generators, primitives.tcl with the drawing primitives they share, and plot_layout.py for the PNGs |
| benches/ | ngspice decks and their post scripts; routes.inc wraps the instance list with the route capacitors from the top's extraction (route_caps.py) |
| model/ | virga_bias.va, the Verilog-A model, compiled by OpenVAF into build/virga_bias.osdi |
| virga_model/ | the model bench (fit and comparison with the transistors) and the model sweeps |
| virga_trim/ | the production trim procedure, its instrument interface, the lot tool and the trim and drift benches |
| signoff/ | virga_bias.toml (kind models, the whole macro), one configuration of kind analog for each drawn leaf and virga_bias_top.toml for the drawn top, the locked limits (a copy, never edited) and pending; crossings/ and mismatch/ hold the configurations that CI does not run |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet and its plot script, model, production trim, core current, design review tables, design failures, layout, crossings, mismatch run, the layout PNGs |
