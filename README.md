# SKYCID

SKYCID is the ADC front end of a SKY130 microcontroller: a fully differential,
second-order, 1-bit delta-sigma modulator that runs at 20.48 MHz with an
oversampling ratio of 64 for a 160 kHz band. Full scale is ±0.8 V differential
at a 0.9 V common mode. The first integrator is continuous-time (active RC), so
the input pin sees only resistors and the modulator filters its own aliases.
The second integrator is switched-capacitor. The loop is designed in discrete
time and mapped onto the RC integrator by impulse invariance, for a
half-period return-to-zero DAC pulse delayed by half a clock period
(`skycid/transform.py`).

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

All figures below come from the schematic (no block is drawn yet), from
`signoff run signoff/skycid.toml` on the benches named, at the corners of
`signoff/skycid.limits.toml`. The model, decimator and layout rows are open
and listed in `signoff/pending`.

The run is `signoff run signoff/skycid.toml` on the committed sources
(SIGNOFF OPEN, 13 minutes on eight cores). Temperatures are the corner's own
for dc, and -40 C and 85 C for the rows that state both (worst of the two
shown).

| Row (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| DC error at +0.4 / -0.4 FS (dc) | ≤ 0.03 FS | 0.0010 / 0.0014 | 0.0014 / 0.0010 | 0.0019 / 0.0019 |
| DC error, 5 mismatch samples at tt (dc) | ≤ 0.03 FS | worst 0.0053 | | |
| Bitstream mean at +0.4 / -0.4 FS (dc) | | 0.40096 / -0.40144 | 0.40144 / -0.40096 | 0.40192 / -0.40192 |
| Power at 1.8 V, with reference current (dc) | ≤ 6 mW | 1.58 mW | 0.97 mW at 1.62 V | 2.54 mW at 1.98 V |
| Clock edge to DAC 50 % point (loop_delay) | 22.0 to 26.9 ns | 25.18 to 25.22 | 25.55 to 25.57 | 24.96 to 25.03 |
| DAC pulse end to p1e fall (loop_delay) | | ≥ 0.86 ns | ≥ 1.37 ns | ≥ 0.62 ns |
| OTA1 UGBW in its integrator (int1_loop) | ≥ 60 MHz | 97.8 | 74.4 | 125.6 |
| OTA1 phase margin (int1_loop) | ≥ 60° | 69.1 | 77.0 | 61.2 |
| OTA1 common-mode margin (int1_loop) | ≥ 45° | 54.0 | 57.3 | 50.7 |
| Input noise, 10 Hz to 160 kHz at 85 C, .noise estimate (int1_noise) | ≤ 45 µV rms | 32.5 | 34.6 | 30.3 |
| OTA2 phase margin in p2 (int2_loop) | ≥ 60° | 77.5 | 84.4 | 73.3 |
| OTA2 common-mode margin in p2 (int2_loop) | ≥ 45° | 77.7 | 82.5 | 76.5 |
| Bias current 5 µs after a 1 µs and a 100 µs ramp (bias_startup) | ≥ 2 µA | 8.82 | 6.79 | 11.54 |

The noise figure is an estimate from `.noise`, since ngspice has no periodic
noise analysis. UGBW and noise are rows for the extracted layout of int1,
which is not drawn yet, so they stand met on the schematic only.

## Sign-off

The project needs the `signoff` command that this machine provides. It runs
every bench at the specification's corners and holds each figure to the
limits in `signoff/skycid.limits.toml`, an unchanged copy of the locked file.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is an open item of `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make sim` | Runs the whole modulator at tt (the dc bench, +0.4 and -0.4 FS) through `signoff sim` |
| `make check` | Runs the Python tests, then `signoff run` on each configuration in `signoff/` (what `.ci/run` calls) |

`.ci/run` installs the Debian and Python packages (`requirements.txt`), then
calls `make check`. It expects ngspice 45, the sky130A kit under `$PDK_ROOT`
and `signoff` on the machine. Every package it asks for is served by the
registries here.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and the top level `skycid.spice` that only wires them |
| `benches/` | ngspice decks, one per transistor row, and their post scripts |
| `skycid/` | The transform, the measurement code and kit helpers (Python) |
| `signoff/` | The sign-off configuration, its locked limits and the open items |
| `tests/` | pytest tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | Design review, design notes |

## Blocks

| Block | File | Ports |
|---|---|---|
| Bias | `bias.spice` | ib1 ib2 vdd vss |
| Integrator 1 | `int1.spice` (with `ota1`) | vinp vinn s1p s1n a1p a1n o1p o1n cm1o cm1i vcm rst ib1 vdd vss |
| RZ DAC | `rzdac.spice` | d db rzw vrefp vrefn vcm s1p s1n vdd vss |
| Integrator 2 | `int2.spice` (with `ota2`) | o1p o1n s2p s2n a2p a2n o2p o2n cm2o cm2i vcm rst p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss |
| Cap DAC | `capdac.spice` | dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd vss |
| Comparator | `comparator.spice` | o2p o2n clk rst dec decb d db rzw rsti vdd vss |
| Clock generator | `clockgen.spice` | clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss |
| Top level | `skycid.spice` | vinp vinn clk rst vrefp vrefn vcm bs vdd vss |

The OTA gates (a1, a2) and the CMFB control nodes (cm1o and cm1i, cm2o and
cm2i) are ports of their integrators so that the loop benches can break each
loop where it closes. The top level joins a1 to s1, a2 to s2, cm1o to cm1i
and cm2o to cm2i.
