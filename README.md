# virga-bias

virga_bias is a trimmed 100 nA current-reference hard macro for the always-on
domain of an SoC on SKY130 (sky130A, nfet_01v8 and pfet_01v8 only). It sinks two
100 nA currents for wake-up comparators, retention regulators and clock
monitors, and draws 298.6 nA itself at tt (iq bench, schematic). The current is set by a
threshold-cancelling MOS resistor: MR runs in triode, a replica MR' carries
V_TH into the gate of MR, and two subthreshold ladder pairs set V_DS and the
gate overdrive of MR, so V_TH drops out of the current. A 5-bit binary-weighted
trim on pins corrects the remaining spread.

```
 VDD ──┬──────────────┬────────────────┬──────────────────────────┐
       │              │                │                          │
   vb_startup     vb_pmirror ──PC── vb_cascode_bias ──NC──┐       │
   (kick on PG    diode PG on the     (PC and NC from      │       │
    and PC until  M2 branch, copies   weak diodes)         │       │
    NR is up)     into every branch                        │       │
       │          │  │  │  │                               ▼       │
       └─PG,PC──► │  │  │  └─────── IIN 42.9 nA ──► vb_output_mirror ──► IOUTA (sink)
                  ▼  ▼  ▼                             18 : 29 + code ──► IOUTB (sink)
              vb_core: M1/M2 ladders, MR, MR',              ▲
              M6/M7 ladders, tail, M2 cascode        CG4..CG0 from vb_trim_switch ◄── TRIM4..TRIM0
 VSS ─────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from the schematic (no block is drawn yet). "signoff
run" is `signoff run signoff/virga_bias.toml` as `make test` calls it, over the
corners tt (27 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V), with 30
fixed-seed mismatch samples at each corner for the trim rows. The value given is
the worst over the corners that the row names.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| output_a_typical, output_b_typical | 95 to 105 nA | 99.42 nA | tt | signoff run, dc bench |
| output_a_corners, output_b_corners | 74.1 to 133.3 nA | 93.23 nA | ss | signoff run, dc bench |
| trim_a | within ±4 % | +1.76 % | tt, sample 4 | signoff run, trim bench, 90 samples |
| trim_b | within ±4 % | +2.93 % | tt, sample 8 | signoff run, trim bench, 90 samples |
| trim_reach_down | at least 25 % | 31.33 % | tt | signoff run, trimdac bench |
| trim_reach_up | at least 35 % | 42.00 % | tt | signoff run, trimdac bench |
| trim_step | at most 2.5 % | 2.370 % | tt | signoff run, trimdac bench |
| trim_monotonic | at least 0 % | 2.361 % | tt | signoff run, trimdac bench |
| drift | at most 15 % | 6.52 % | ss | signoff run, drift bench |
| drift_stretch (stretch) | at most 8 % | 6.52 % | ss | signoff run, drift bench |
| line | at most 2 %/V | 0.928 %/V | ss | signoff run, line bench |
| compliance | at most 1 % | 0.245 % | ss | signoff run, compliance bench |
| quiescent | at most 1000 nA | 298.6 nA | tt | signoff run, iq bench |
| startup_fast | at most 200 us | 67.0 us | ss | signoff run, startup bench |
| startup_slow | at most 200 us | 0 us | all | signoff run, startup bench |
| startup_settled_low | at least 74.1 nA | 93.23 nA | ss | signoff run, startup bench |
| startup_settled_high | at most 133.3 nA | 108.19 nA | ff | signoff run, startup bench |
| loop_gain | at most 0.8 | 0.675 | ss | signoff run, loop bench |
| model_agreement | at most 2 % | not built | | pending |

On the 1 ms ramp both outputs are inside 5 % before the ramp reaches 1.62 V, so
startup_slow reads 0 us at every corner. The trim rows of this first version
hold with margin: the worst trimmed output is 2.93 % off, against 4 %.

## Commands

Two commands do all the set-up on a fresh machine (Python packages go into
build/venv):

| Command | What it does |
|---|---|
| `make` | the whole macro at typical: every bench once at tt without mismatch, then its table of results |
| `make test` | pytest, then `signoff run` on every configuration in signoff/, then signoff/pending |

`.ci/run` checks the tools, installs the Python packages and calls `make test`.
On a clean clone it took 6 minutes on 8 cores (28 CPU-minutes, most of them in
the 90 trim samples), with SIGNOFF OPEN as its verdict.

## Sign-off

`signoff` is a tool that the project needs; it is installed on the machine and
is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which holds every unmet row and every part not built
yet (the Verilog-A model and its bench, the planted bit fault, the drawn core
and its fault). Until signoff/pending is empty the macro is not signed off.

## Core current

The hand evaluation of the core current from the sized devices stands in
doc/core_current.rst. In short:

| Term | Hand | Simulated, tt (dc bench, schematic) |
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

- During a 10 us power-up the pins carry a spike of up to 9.3 uA for under 1 us
  (ff), then an overshoot to 190 to 260 nA that settles within about 70 us
  (startup bench, schematic). No row covers this, but the next stage sees it.
- After a trim code change the outputs move by about 0.1 nA at 50 us (time
  constant near 20 us, trimdac bench at tt, schematic). The production trim waits
  50 us, which is enough for its 4 % window.
- The trim range and step are specified at typical only. At ss the range up is
  33.2 % and at ff the largest step is 2.58 % (trimdac bench, signoff sim at ss
  and ff, schematic).

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and virga_bias.spice with the instances and estimated wire loads; vb_output_mirror.spice is generated by gen_output_mirror.py |
| benches/ | ngspice decks and their post scripts |
| virga_trim/ | the production trim procedure, its instrument interface and the trim and drift benches |
| signoff/ | the configuration, the locked limits (a copy, never edited) and pending |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | core current, design review table, design failures |
