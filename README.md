# SKYCID

SKYCID is the ADC front end of a SKY130 microcontroller: a fully differential,
second-order, 1-bit delta-sigma modulator that runs at 20.48 MHz with an
oversampling ratio of 64 for a 160 kHz band. Full scale is ±0.8 V differential
at a 0.9 V common mode. The first integrator is continuous-time (active RC), so
the input pin sees only resistors and the modulator filters its own aliases.
The second integrator is switched-capacitor. The loop is designed in discrete
time and mapped onto the RC integrator by impulse invariance, for a
half-period return-to-zero DAC pulse delayed by half a clock period
(`skycid/transform.py`). A sinc3 decimator in SystemVerilog
(`rtl/sinc3.sv`) turns the bitstream into 24-bit words at 320 kHz, or at
640, 160 or 80 kHz for oversampling ratios of 32, 128 and 256. A
power-down input (`pd`) turns the modulator off in the microcontroller's
sleep. A Python model of the loop (`skycid/model.py`) gives the figures
that need long records. The datasheet is `doc/datasheet.md`.

```
            Rin          ┌────────┐ o1    ┌────────────┐ o2   ┌────────────┐ dec
  vin ──────/\/\/──┬────┤ int1   ├──────►│ int2       ├─────►│ comparator ├──┬──►
                   │ s1 │ OTA1+C1│       │ OTA2, Cs2, │      │ StrongARM, │  │
                   │    └────────┘       │ Ci2        │      │ SR latch   │  │
                   │                     └─────▲──────┘      └─────┬──────┘  │
            Rdac   │                           │ Cd2               │ d = bs  │
  RZ DAC ───/\/\/──┘                     cap DAC ◄──────── dec ────┼─────────┘
     ▲  vrefp / vcm / vrefn                                       │
     └─────────────────── d, rzw (falling clock edge) ────────────┘
```

Each half circuit is mirrored on the other side. The bias block (constant-gm
on res_high_po) feeds both OTAs, and a clock generator makes the
non-overlapping phases of stage 2 from the 50 % clock.

## Results

The figures below come from `.ci/run` on a clean clone of commit 257d168
(`signoff run` on every configuration, SIGNOFF PASS), at the corners of
`signoff/skycid.limits.toml`. Every block is drawn, and every transistor
bench simulates the extractions of the blocks it holds (Magic, capacitance
only) with the fingers merged back into the schematic's devices ("ext.").
Temperatures are the corner's own for dc, pd_current and the model, and
-40 C and 85 C for the rows that state both (worst of the two shown).

| Row (bench) | Netlist | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| DC error at +0.4 / -0.4 FS (dc) | ext. | ≤ 0.03 FS | 0.0034 / 0.0019 | 0.0053 / 0.0034 | 0.0014 / 0.0014 |
| DC error, 5 mismatch samples at tt (dc) | ext. | ≤ 0.03 FS | worst 0.0077 | | |
| Bitstream mean at +0.4 / -0.4 FS (dc) | ext. | | 0.39663 / -0.39808 | 0.39471 / -0.39663 | 0.39856 / -0.39856 |
| Power at 1.8 V, with reference current (dc) | ext. | ≤ 6 mW | 1.87 mW | 1.16 mW at 1.62 V | 2.96 mW at 1.98 V |
| Clock edge to DAC 50 % point (loop_delay) | ext. | 22.0 to 26.9 ns | 25.71 to 25.79 | 26.35 to 26.36 | 25.36 to 25.46 |
| DAC pulse end to p1e fall (loop_delay) | ext. | ≥ 0.3 ns | 0.97 | 1.60 | 0.67 |
| rzw rise after db (loop_delay) | ext. | ≥ 0.06 ns | 0.122 | 0.166 | 0.106 |
| Non-overlap of p1 and p2 (loop_delay) | ext. | ≥ 0.3 ns | 1.20 | 1.80 | 0.88 |
| OTA1 UGBW in its integrator (int1_loop) | ext. | ≥ 60 MHz | 88.6 | 67.2 | 113.8 |
| OTA1 phase margin (int1_loop) | ext. | ≥ 60° | 78.7 | 85.7 | 70.9 |
| OTA1 common-mode margin (int1_loop) | ext. | ≥ 45° | 68.1 | 70.6 | 64.9 |
| Input noise, 10 Hz to 160 kHz at 85 C, .noise estimate (int1_noise) | ext. | ≤ 45 µV rms | 32.5 | 34.5 | 30.3 |
| OTA2 phase margin in p2 (int2_loop) | ext. | ≥ 60° | 80.8 | 86.3 | 77.3 |
| OTA2 common-mode margin in p2 (int2_loop) | ext. | ≥ 45° | 82.9 | 86.1 | 82.4 |
| Bias current 5 µs after a 1 µs and a 100 µs ramp (bias_startup) | ext. | ≥ 2 µA | 8.85 | 6.83 | 11.57 |
| Power-down current from vdd, vrefp and vrefn, clock running (pd_current) | ext. | ≤ 1 µA at tt, ≤ 10 µA | 0.020 µA | 0.008 µA | 3.86 µA |
| Wake-up time, pd falling to bias and CMFB settled (wake) | ext. | ≤ 5 µs | 0.54 | 0.72 | 0.41 |
| Model SNDR, -6 dBFS, 160 kHz, mean ± std over 8 seeds (model) | ext. | ≥ 62 dB | 68.1 ± 0.4 | 67.0 ± 0.6 | 67.7 ± 0.4 |
| Model SNDR loss, theta 0.45 or 0.55 (model) | ext. | ≤ 3 dB | 0.43 | 0.03 | 0.50 |
| Model alias rejection at fs - 100 kHz, stretch (model) | ext. | ≥ 40 dB | 46.3 | 46.4 | 46.3 |
| Model peak SNDR, mean ± std over 8 seeds at the peak level, stretch (model) | ext. | ≥ 68 dB | 69.3 ± 0.4 | 68.1 ± 0.6 | **67.8 ± 0.4** |
| Stage-2 ratio gain2_dac / gain2_in against Cd2 (vrefp - vrefn) / Cs2 (model) | ext. | 1 ± 0.02 | 0.990 | 0.997 | 0.982 |
| Stage-2 leak a clock, free decay (model, no row) | ext. | | 0.0027 | 0.0012 | 0.0020 |
| Model mean at +0.4 / -0.4 FS (model) | ext. | | 0.39886 / -0.39868 | 0.39664 / -0.39670 | 0.39976 / -0.39982 |
| Model against transistors, mean at ±0.4 FS (goal model_agreement_fs) | ext. | ≤ 0.02 FS | 0.0022 | | |
| Decimator bench mismatches / unknown outputs, four modes (decimator_tb) | RTL | 0 / 0 | 0 / 0 | | |
| Decimator slack at ss and ff Liberty, 5 % derate (decimator_flow) | routed | ≥ 0 ns | 0.813 / 0.259 | | |
| Decimator routing violations (decimator_flow) | routed | 0 | 0 | | |

The pd_current, wake, stage2_ratio, rzw_after_db, pulse_end_margin and
nonoverlap_gap rows are the project's own (`signoff/skycid.toml`), as is
sndr_typical, a tt-only copy of the sndr row that the planted Cd2 fault
aims at. The noise figure is an estimate from `.noise`, since ngspice has
no periodic noise analysis. Every model figure is the mean over 8 seeds
(tone phase, noise, jitter and capacitor errors), with block parameters
from the model bench's own runs at each corner. The peak SNDR stretch row
misses by 0.16 dB at fast_hot, less than one record's spread, and stands in
`signoff/pending`; a stretch row gates nothing. The same records give the
SNDR in the band of each oversampling ratio, with no row:

| Model SNDR at -6 dBFS (peak over level), mean of 8 seeds | tt | slow_cold | fast_hot |
|---|---|---|---|
| OSR 32, 320 kHz | 54.8 (57.2) | 53.3 (56.1) | 54.9 (54.9) |
| OSR 64, 160 kHz | 68.1 (69.3) | 67.0 (68.1) | 67.7 (67.8) |
| OSR 128, 80 kHz | 75.9 (80.3) | 75.6 (80.2) | 75.3 (78.1) |
| OSR 256, 40 kHz | 79.9 (84.4) | 79.7 (84.5) | 79.0 (84.1) |

Every planted fault was caught (eleven in all: four in
`signoff/skycid.toml`, one layout slip in each block's configuration).
The run took 1217 s of wall time on eight cores that it shared with the
runs outside CI below (`make check` 1197 s) and 82.7 CPU-minutes as
`.ci/run` prints them (bash `times`: 81 min 35 s user and 1 min 9 s system
in its children), within the 150 CPU-minutes that lets a machine with two
cores land it. It ran with a PATH of the system's own directories alone,
so the Python packages came from the virtual environment that `.ci/run`
makes. A second clean-clone run, of 7df92d1 (documents and one shared
layout helper on top, GDS unchanged), gave identical values in every
configuration in 1132 s of wall time and 82.4 CPU-minutes (81 min 21 s
user, 1 min 4 s system). A third, of c8d3ca6 (documents only on top), with
nothing else running on the machine, gave identical values again in
1068 s of wall time and 91.3 CPU-minutes (90 min 2 s user, 1 min 13 s
system). Why the quiet run spent more CPU than the shared ones was not
traced. A fourth, of 49f9784 (documents only on top), passed on a host
that ran ngspice about twice as slowly, in 2325 s of wall time and
233.4 CPU-minutes, over the 150-minute budget (design notes, CPU with
seven extractions).

### Layout

All seven blocks are drawn. Each has a short klayout.db script (`layout/BLOCK.py`) that places
and wires its devices on explicit coordinates and writes
`build/gds/BLOCK.gds`. The device shapes (MOS with fingers and dummies,
res_high_po segments at the kit's widths, MIM units, taps, rings, vias and
labels) live in `layout/devices.py`, which every script imports. The
pictures are made from the GDS files by `layout/render.py` (`make plots`).

![int1 layout](doc/int1_layout.png)

`layout/int1.py` draws the first integrator (OTA1 with its CMFB, the reset
and power-down switches, Rin and C1), 152.25 µm by 198.75 µm. C1 sits in
the middle as four rows of two 26 µm MIM units, interleaved P, N, N, P from
the bottom, with dummy strips at both ends. The s1 buses run up its sides on
met4 and the o1 buses on met3, each pair next to the capacitor it belongs
to. The OTA's two halves are mirror images about the vertical axis, with the
input quad (ABBA over BAAB, dummy fingers at each row end) on the axis, the
NMOS in a p-tap ring and the PMOS in an n-tap ring. The Miller and CMFB
capacitors and the sense resistors stand beside the array, and the Rin
segments (dummy, P, N, N, P, dummy) lie along the bottom. The power-down
switches sit in one row above the PMOS ring, each at the top of a riser of
the net that it parks.

![int2 layout](doc/int2_layout.png)

`layout/int2.py` draws the second integrator, 87.4 µm by 88.7 µm, as one
half mirrored about the vertical axis. The switch bank lies at the bottom
(NMOS in a p-tap ring, PMOS in an n-tap ring, each transmission gate between
two risers that it shares with its neighbours). Above it, Cs2 (two 100 fF
units a side) and Ci2 (four a side) form one array of 6.92 µm units, Cs2 in
the middle column of each half between its Ci2 units, inside a ring of
dummy strips on vss. The s2 buses run on met4 either side of the axis and
o2 on met3 spines at the array's outer edges, away from o1. OTA2 sits at the
top, its input pair one B-A-A-B device with dummy ends on the axis.

![capdac layout](doc/capdac_layout.png)

`layout/capdac.py` draws the capacitive DAC, 35.4 µm by 38.0 µm, mirrored
about the axis. Cd2 lies along the bottom edge as dummy, P, N, dummy, four
units of int2's size and orientation, so that the macro can abut it to
int2's array. The gate logic and switches sit above, NMOS in a p-tap ring
and PMOS in an n-tap ring.

![bias layout](doc/bias_layout.png)

`layout/bias.py` draws the bias, 60.75 µm by 32.5 µm. The eight matched
NMOS stand in one row with M1 in the middle of M2A to M2D, each device two
fingers at one spacing, and XRS beside them as four 2.85 µm segments with a
dummy at each end. The start-up node st is labelled for bias_startup.

![rzdac layout](doc/rzdac_layout.png)

`layout/rzdac.py` draws the RZ DAC, 93.4 µm by 33.4 µm. Rdac lies along the
bottom as int1's Rin row does, four horizontal 1.41 µm by 85.7 µm segments
(dummy, P, N, dummy), so that the macro can put it beside Rin. The switches
and the decode sit above in one NMOS and one PMOS row, the P half drawn once
and mirrored. Each half's select line drives the other half's PMOS switch,
so the two cross on the axis.

![comparator layout](doc/comparator_layout.png)

`layout/comparator.py` draws the comparator, 62.0 µm by 52.7 µm, in three
rows of hand-drawn gates: the StrongARM with its clock buffer and the SR
latch at the bottom, the decision flip-flop beside the rzw replica in the
middle, the flip-flop clock and the reset synchroniser at the top. The
input pair is split A B T B A around the tail with dummy ends, the latch
and precharge devices and the output buffers are mirrored about the tail,
and xp/xn and outa/outb run on neighbouring tracks between vss shields.

![clockgen layout](doc/clockgen_layout.png)

`layout/clockgen.py` draws the clock generator, 64.4 µm by 25.7 µm: the
input gate and delay chain in the lower row, phase 2's path in the upper
row, drawn once and mirrored for phase 1. Only the two feedback lines
cross the axis, on met2 and met4, with equal lengths.

Magic extracts every finger as a device of its own. `make netlists`
extracts every drawn block (`extra/magic.toml`) and merges each device's
fingers back into the schematic's devices, keeping every wiring capacitor
(`layout/merge_fingers.py`). The benches simulate those netlists through
signoff's `extracted` key.

Each drawn block has a configuration of its own: zero errors in the kit's
KLayout deck and in Magic's full rules, an LVS match against
`spice/BLOCK.spice`, the extraction, one row on a bench that holds only
that block and bench stand-ins for its neighbours, and a slip in its
layout script that LVS catches.

| Configuration | Row on the block alone | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| `int1.toml` | OTA1 UGBW in its integrator (MHz, worst of -40 and 85 C) | ≥ 60 | 79.8 | 80.4 | 81.1 |
| `int2.toml` | OTA2 phase margin in p2, corner temperature (°) | ≥ 60 | 79.5 | 91.5 | 76.1 |
| `capdac.toml` | Charge per DAC step over (vrefp - vrefn) times Cd2 as extracted | 1 ± 0.02 | 1.005 | 1.003 | 1.008 |
| `bias.toml` | bias_startup, 5 µs after both ramps (µA, worst of -40 and 85 C) | ≥ 2 | 8.85 | 6.83 | 11.57 |
| `rzdac.toml` | On-current into a held virtual ground over that of one kit res_high_po unit at 0.4 V (worst side and decision, -40 and 85 C) | 1 ± 0.015 | 0.9943 | 0.9943 | 0.9939 |
| `comparator.toml` | rzw rise after db, ±1 mV inputs (ps, worst of -40 and 85 C) | ≥ 60 | 109.3 | 143.5 | 84.9 |
| `clockgen.toml` | Smallest of the four node-sharing gaps, int2 and capdac gate stand-ins (ns, worst of -40 and 85 C) | ≥ 0.3 | 1.04 | 1.58 | 0.75 |

### Runs outside CI

The crossings, 30-sample mismatch runs, the model at the crossings and a
1024-clock sine transient are make targets (`extra/crossings.toml`), run on
the seven extractions of 257d168 and recorded in `doc/design_notes.rst`.
Every transistor row holds at the three crossings at -40 and 85 C and in
every mismatch sample, with the loop delay at 25.36 to 26.36 ns, rzw at
least 82 ps after db and OTA1's UGBW at least 78 MHz. The model at the
crossings gives an SNDR of 66.3 to 68.0 dB, but stage2_ratio reads 0.9746
at fast_low_supply against its 0.98, which `signoff/pending` lists. At
slow_fast_passives, -40 C, a -6 dBFS sine swings OTA1's outputs up to
0.33 V and OTA2's up to 0.24 V from vcm, within the 0.45 V a side that both
are sized for. Its rough SNDR from 1024 decisions, 49.9 dB, lies inside the
41 to 74 dB that the same estimate gives on model records of that length
(`make sine-spread`). In 30 mismatch samples of dc at tt the worst error is
0.0087 FS against 0.03 FS (`make mismatch-dc`). `make peak-sndr-attempts` runs the model alone
with one block parameter changed at a time, at the corners of the last
signoff run.

## Sign-off

The project needs the `signoff` command that this machine provides. It runs
every bench at the specification's corners and holds each figure to the
limits in `signoff/skycid.limits.toml`, an unchanged copy of the locked file.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is an open item of `signoff/pending`.

## Commands

On a fresh machine, `bash .ci/run` installs what the project needs, builds
everything and runs every test and sign-off (about 20 minutes on eight
cores). `make sim` then runs the main job, the whole modulator at tt.

| Command | What it does |
|---|---|
| `bash .ci/run` | Installs the packages, then `make check`; prints its wall and CPU time |
| `make sim` | Builds the drawn blocks' netlists, then runs the whole modulator at tt (the dc bench, +0.4 and -0.4 FS) through `signoff sim` |
| `make check` | Builds the drawn blocks' netlists, runs the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make gds` | Draws every block into `build/gds/BLOCK.gds` with `layout/BLOCK.py` |
| `make netlists` | Draws them, extracts each with Magic and merges its fingers into `build/merged/BLOCK.spice` |
| `make plots` | Renders `doc/BLOCK_layout.png` from the GDS files, and the model's plots in `doc/` from the last `signoff run` of `signoff/skycid.toml` (starting one if there is none) |
| `make flow` | The decimator through the stock OpenROAD flow on sky130hd (`flow/run.py`, as the decimator_flow bench runs it) |
| `make model-crossings` | The model bench at the three crossings (outside CI) |
| `make crossings` | The short benches at the three crossings at -40 and 85 C, and dc once per crossing (outside CI) |
| `make mismatch` | 30 fixed-seed mismatch samples of loop_delay and int1_loop at tt (outside CI) |
| `make mismatch-dc` | 30 fixed-seed mismatch samples of dc at tt (outside CI) |
| `make sine` | The 1024-clock -6 dBFS sine transient at slow_fast_passives, -40 C (outside CI, about half an hour) |
| `make sine-spread` | The sine bench's rough SNDR on 32 model records of its length, from the model-crossings run (outside CI) |
| `make model-sensitivity` | How far the model's 8-seed means move when each block parameter moves by one unit in its last printed digit (outside CI) |
| `make peak-sndr-attempts` | The model's peak SNDR with one block parameter changed at a time (outside CI) |

`.ci/run` installs the Debian packages, creates a Python virtual
environment under `build/venv` with Debian's python3 (which refuses
system-wide installs), installs `requirements.txt` into it and puts it
first on PATH, then calls `make check`. It expects ngspice 45, the sky130A kit under `$PDK_ROOT`,
KLayout's Python module (`$PYTHON_EXE`, or `python3`), Magic, netgen,
Icarus Verilog, Yosys, OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME`,
and `signoff` on the machine. Every package it asks for is served by the
registries here.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and the top level `skycid.spice` that only wires them |
| `benches/` | ngspice decks, one per transistor row, and their post scripts; the model bench (`model.py`) with its block decks (`model/`); the decimator's Icarus bench |
| `skycid/` | The transform, the loop model, the model's block runs, the measurement code, the plots and kit helpers (Python) |
| `rtl/` | The sinc3 decimator (SystemVerilog) |
| `flow/` | The decimator's ORFS configuration, constraints and the script that runs and times it |
| `layout/` | The shared device shapes, one layout script per drawn block, the finger merge of their extractions and the PNG renderer (klayout.db) |
| `signoff/` | The sign-off configurations (`skycid.toml` and one per drawn block), the locked limits and the open items |
| `extra/` | The configurations of the runs outside CI (crossings, mismatch, sine) and of the drawn blocks' Magic extraction, and the model's sensitivity and peak SNDR scripts |
| `tests/` | pytest tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design review, design notes, and the plots |

## Blocks

| Block | File | Ports |
|---|---|---|
| Bias | `bias.spice` | ib1 ib2 pd vdd vss |
| Integrator 1 | `int1.spice` (with `ota1`) | vinp vinn s1p s1n a1p a1n o1p o1n cm1o cm1i vcm rst pd ib1 vdd vss |
| RZ DAC | `rzdac.spice` | d db rzw vrefp vrefn vcm s1p s1n vdd vss |
| Integrator 2 | `int2.spice` (with `ota2`) | o1p o1n s2p s2n a2p a2n o2p o2n cm2o cm2i vcm rst pd p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss |
| Cap DAC | `capdac.spice` | dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd vss |
| Comparator | `comparator.spice` | o2p o2n clk rst pd dec decb d db rzw rsti vdd vss |
| Clock generator | `clockgen.spice` | clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss |
| Top level | `skycid.spice` | vinp vinn clk rst pd vrefp vrefn vcm bs vdd vss |

The OTA gates (a1, a2) and the CMFB control nodes (cm1o and cm1i, cm2o and
cm2i) are ports of their integrators so that the loop benches can break each
loop where it closes. The top level joins a1 to s1, a2 to s2, cm1o to cm1i
and cm2o to cm2i. pd reaches every block but the two DACs, which the
internal reset (rsti) and the frozen phases hold in their zero states.
