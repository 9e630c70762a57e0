# SKYCID delta-sigma ADC front end

SKYCID converts a differential analog input into a 1-bit stream at
20.48 MHz for a 160 kHz band (oversampling ratio 64), and a sinc3 decimator
turns that stream into 24-bit words at 320 kHz. The decimator also runs at
oversampling ratios of 32, 128 and 256, which trade output rate for
resolution, and a power-down input turns the modulator off in the
microcontroller's sleep. It is built for the ADC of a SKY130
microcontroller. The input pin sees only resistors, so the source
needs no sampling driver and no anti-alias filter: the continuous-time first
integrator filters the input before it is sampled.

The modulator is a fully differential, second-order loop with a 1-bit
quantizer. The first integrator is active RC (a two-stage Miller OTA with
continuous-time common-mode feedback), the second is switched-capacitor on a
folded-cascode OTA, and a StrongARM comparator with an SR latch makes the
decision at each rising clock edge. A flip-flop retimes the decision onto the
falling edge, and a return-to-zero resistive DAC feeds it back to the first
integrator during the second half of the period. A capacitive DAC feeds
stage 2. The loop was designed in discrete time and mapped onto the RC
integrator by the exact continuous-to-discrete transform (impulse
invariance) for that half-period pulse.

## Block diagram

```
            Rin          ┌────────┐ o1    ┌────────────┐ o2   ┌────────────┐ dec
  vin ──────/\/\/──┬────┤ int1   ├──────►│ int2       ├─────►│ comparator ├──┬──►
                   │ s1 │ OTA1+C1│       │ OTA2, Cs2, │      │ StrongARM, │  │
                   │    └────────┘       │ Ci2        │      │ SR latch   │  │
                   │                     └─────▲──────┘      └─────┬──────┘  │
            Rdac   │                           │ Cd2               │ bs      │
  RZ DAC ───/\/\/──┘                     cap DAC ◄──────── dec ────┼─────────┘
     ▲  vrefp / vcm / vrefn                                       │
     └─────────────────── d, rzw (falling clock edge) ────────────┤
                                                                   ▼
                                                     ┌──────────────────────┐
                                                     │ sinc3, R = 32 to 256 │ data[23:0]
                                                     │ (rtl/sinc3.sv)       ├──────────►
                                                     └──────────────────────┘ valid
```

Each half circuit is mirrored on the other side. A constant-gm bias on
res_high_po feeds both OTAs, and a clock generator makes the non-overlapping
phases of stage 2 from the 50 % clock.

## Pins

Modulator (`skycid`, `spice/skycid.spice`):

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | input | Differential input, full scale ±0.8 V at a 0.9 V common mode |
| clk | input | 20.48 MHz clock, 50 % duty within the tolerance of the operating conditions |
| rst | input | Reset, active high. Shorts both integrators and holds the DAC at zero; released on a falling clock edge by an internal two-stage synchroniser |
| pd | input | Power-down, active high, asynchronous, CMOS level. Turns the bias and both OTAs off, forces the internal reset and stops the clock inside the macro. Overrides rst |
| vrefp, vrefn, vcm | input | References, nominally 1.3 V, 0.5 V and 0.9 V |
| bs | output | Bitstream, 1 when the input is positive, changing after the falling clock edge. bs is also the RZ DAC's select net and has no buffer, and every bench of the project leaves it unloaded. Load it with one logic input beside the macro (the decimator's). A larger load delays the DAC pulse toward the loop-delay limit, and the RZ window, which does not see that load, can then open on the previous decision |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

Decimator (`sinc3`, `rtl/sinc3.sv`):

| Pin | Direction | Description |
|---|---|---|
| clk | input | The modulator's clock |
| rst_n | input | Synchronous reset, active low |
| osr[1:0] | input | Decimation ratio, read while rst_n is low: 0 is R = 32, 1 is R = 64, 2 is R = 128, 3 is R = 256 |
| bs | input | Bitstream from the modulator (1 = +1, 0 = -1) |
| data[23:0] | output | Signed output word, full scale ±2^22 in every mode |
| valid | output | High for one clock when a new word is on data, every R clocks |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | °C |
| Clock frequency | | 20.48 | | MHz |
| Clock duty cycle (high time over period) | 49.5 | 50 | 50.5 | % |
| Input common mode | | 0.9 | | V |
| vrefp - vrefn | | 0.8 | | V |

The references come from the system through a low impedance. Each DAC pulse
draws 20 µA a side from vrefp and vrefn, so the benches drive them through
50 Ω with 100 nF of decoupling.

The RZ DAC pulse starts on the falling clock edge and ends on the next
rising edge. A duty error therefore moves the loop delay by the same
fraction of a period and changes the DAC charge, and with it the full
scale, by twice that fraction. A 50.5 % clock, for example, delays the
pulse start by 0.24 ns and shrinks the full scale by 1 %. At its slowest
(slow_cold in CI) the rising edge reaches the DAC's 50 % point after
26.36 ns, which leaves 0.54 ns, or 1.1 % of a period, to the
specification's 26.9 ns. A high time that exceeds half the period by about
1 % of the period would break that limit, so the duty cycle must stay
within 50 ± 0.5 %, which keeps half of that room in hand. Every bench runs
at exactly 50 %, and the tolerance comes from this arithmetic, not from a
simulation at another duty cycle.

## Power-down

While pd is high the bias core is off and its start-up leg is cut, both
OTAs have their gate rails at the off rails, and the internal reset holds
both integrators shorted and the DACs at vcm. The clock is gated in the
first gate of each clock input of the comparator and the clock generator,
so nothing inside the macro toggles, and no reference current flows. The
input pins still see Rin through the reset switches, so each of vinp and
vinn stays 40 kΩ to vcm while vcm is driven.

To power up, the system keeps rst high, takes pd low, waits the wake-up
time and then takes rst low, as after any reset. The bias restarts on its
own in about 0.2 µs, and int1's common-mode feedback node is the last to
settle. 5 µs covers every corner with room to spare (the slowest measured
is 0.70 µs at slow_cold, -40 C). pd may rise at any time: the conversion
stops at once, and pd overrides rst.

## Electrical characteristics

Each figure names where it comes from. "CI" is `.ci/run` on a clean clone
of commit 257d168 (`signoff run signoff/skycid.toml`, the run recorded in
the README), at the corners tt, slow_cold (ss, 1.62 V, -40 C) and fast_hot
(ff, 1.98 V, 85 C), and at -40 C and 85 C where a row asks for both. Every
block is simulated as its extracted layout (Magic, capacitance only,
fingers merged into the schematic's devices). The model figures come from
`skycid/model.py` with block parameters that the model bench measures at
the same corner, each the mean over 8 seeds. Typical is tt. The crossings
and mismatch runs outside CI are in `doc/design_notes.rst`, not in this
table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| SNDR, OSR 64 | -6 dBFS tone at 38.4 kHz, 160 kHz band, 2^16 points | 67.0 | 68.1 | 68.1 | dB | model, CI |
| SNDR spread over seeds | one standard deviation of a single record | 0.36 | 0.41 | 0.56 | dB | model, CI |
| Peak SNDR, OSR 64 | input levels -40 to 0 dBFS | 67.8 | 69.3 | 69.3 | dB | model, CI |
| Peak SNDR spread over seeds | one standard deviation at the peak level | 0.37 | 0.37 | 0.64 | dB | model, CI |
| SNDR, OSR 32 | -6 dBFS, 320 kHz band | 53.3 | 54.8 | 54.9 | dB | model, CI |
| SNDR, OSR 128 | -6 dBFS, 80 kHz band | 75.3 | 75.9 | 75.9 | dB | model, CI |
| SNDR, OSR 256 | -6 dBFS, 40 kHz band | 79.0 | 79.9 | 79.9 | dB | model, CI |
| Peak SNDR, OSR 32 / 128 / 256 | input levels -40 to 0 dBFS | 54.9 / 78.1 / 84.1 | 57.2 / 80.3 / 84.4 | 57.2 / 80.3 / 84.5 | dB | model, CI |
| SNDR loss for theta 0.45 or 0.55 against 0.5 | -6 dBFS, same seeds | 0.03 | 0.43 | 0.50 | dB | model, CI |
| Alias rejection | tone at fs - 100 kHz against one at 100 kHz | 46.3 | 46.3 | 46.4 | dB | model, CI |
| Largest stable input | SNDR within 10 dB of its peak, no OTA clipping in any seed | -1 | -1 | -1 | dBFS | model, CI |
| Recovery from overload | 256 clocks at 1.5 FS DC, then 0. Clocks until v1 and v2 are back inside the span that the same seed reaches with a -6 dBFS tone, and stay there. Slowest of 8 seeds | 14 | 14 | 24 | clocks | model only, CI |
| Peak \|v1\| (o1p - o1n) | -6 dBFS, largest over seeds | 0.41 | 0.47 | 0.62 | V | model, CI |
| Peak \|v2\| (o2p - o2n) | -6 dBFS, largest over seeds | 0.28 | 0.31 | 0.44 | V | model, CI |
| Stage-2 leak | per clock, free decay of int2 | 0.0012 | 0.0027 | 0.0027 | | model bench, CI |
| Stage-2 ratio gain2_dac / gain2_in | against Cd2 (vrefp - vrefn) / Cs2 | 0.982 | 0.990 | 0.997 | | model bench, CI |
| Bitstream mean error at +0.4 and -0.4 FS DC | triangular window of 128 clocks after 16 | 0.0014 | 0.0034 | 0.0053 | FS | transistors, CI |
| Same, 5 fixed-seed mismatch samples | tt | 0 | | 0.0077 | FS | transistors, CI |
| Model against transistors, bitstream mean at ±0.4 FS | tt | | 0.0022 | | FS | model and transistors, CI |
| Power, reference current included | tt 1.8 V; slow_cold 1.62 V; fast_hot 1.98 V | 1.16 | 1.87 | 2.96 | mW | transistors, CI |
| Power-down current | pd high, clock running, from vdd, vrefp and vrefn | 0.008 | 0.020 | 3.86 | µA | transistors, CI |
| Wake-up time | pd falling with rst high, until ib1 and ib2 are within 2 % and cm1 and cm2 within 10 mV | 0.35 | 0.54 | 0.72 | µs | transistors, CI |
| Input resistance in power-down | each input to vcm | | 40 | | kΩ | design (Rin) |
| Clock rise to DAC 50 % point | both decisions | 25.36 | 25.79 | 26.36 | ns | transistors, CI |
| DAC pulse end to stage-2 sample | | 0.67 | 0.97 | | ns | transistors, CI |
| rzw rise after db settles | both decisions | 0.106 | 0.122 | | ns | transistors, CI |
| Non-overlap of p1 and p2 | both clock edges | 0.88 | 1.20 | | ns | transistors, CI |
| OTA1 unity-gain bandwidth | in its integrator, -40 C and 85 C | 67.2 | 88.6 | 133.2 | MHz | transistors, CI |
| OTA1 phase margin | differential | 70.9 | 78.7 | 89.6 | ° | transistors, CI |
| OTA1 common-mode phase margin | | 64.9 | 68.1 | 71.6 | ° | transistors, CI |
| Input-referred noise | 10 Hz to 160 kHz, 85 C, `.noise` estimate | 30.3 | 32.5 | 34.5 | µV rms | transistors, CI |
| Same, to 80 kHz and to 40 kHz | 85 C, `.noise` estimate | 22.4, 17.1 | 23.9, 18.0 | 25.2, 18.9 | µV rms | transistors, CI |
| OTA2 phase margin | in phase p2 | 77.3 | 80.8 | 92.7 | ° | transistors, CI |
| OTA2 common-mode phase margin | in phase p2 | 82.4 | 83.4 | 88.7 | ° | transistors, CI |
| Bias current after start-up | 1 µs and 100 µs supply ramps | 6.83 | 11.06 | 14.05 | µA | transistors, CI |

The noise figures are estimates, since ngspice has no periodic noise
analysis and its devices make no noise in a transient. For typical UGBW,
phase margins and bias current the tt value at 85 C is given, and for the
wake-up time the slower tt figure (-40 C). A single model record
scatters by the spread shown, so each model figure is the mean of 8 seeds
run side by side. The peak SNDR meets the specification's 68 dB stretch
goal at tt and slow_cold and misses it by 0.16 dB at fast_hot, inside one
record's spread. The power-down current is leakage, worst at fast_hot,
85 C, where the output stage of OTA1 leaks about 2.3 µA into vcm and the
logic that stays powered about 1.5 µA. The logic's PMOS are 0.18 µm long
for this reason, except a few whose edges set the comparator's kickback
and the stage-2 DAC gain (design notes).

The overload recovery is the model's figure alone, and no requirement sets
it. During an overload both integrators sit at their output rails. The
model clips each integrator at its swing limit and lets it leave the limit
on the next step, while an OTA driven to its rail needs time to return to
its linear range, so on transistors the integrators recover more slowly
than the model's figure. Neither CI nor the runs outside it drive the
transistor modulator into overload.

## Typical performance

The plots are made by `make plots` from the loop model with the block
parameters that the model bench measured at tt in the CI run above, and
from the sndr row's values at each corner. Each model point is the mean of
8 seeds, with one seed's standard deviation as its error bar. They are
generated files, and each PNG names its source in its metadata.

![Bitstream spectrum](model_spectrum.png)

The spectrum of the bitstream at -6 dBFS, averaged over the seeds, shows
the second-order noise shaping, 40 dB per decade. The dashed line marks the
160 kHz band edge and the dotted lines the edges for the other ratios.

![SNDR against input level](model_sndr_level.png)

SNDR rises with the input level up to about -3 dBFS in every band and
collapses at 0 dBFS, where the loop overloads. At -6 dBFS, halving the
band from OSR 32 to 64 gains 13 dB, and the next two halvings 8 dB and
4 dB, against the 15 dB that a halving gives the quantisation noise alone,
because the input noise and the clock jitter on the RZ DAC edges set the
floor from OSR 128 up. The squares are the sndr row at each CI corner.

![SNDR against theta](model_sndr_theta.png)

The DAC pulse can start anywhere from 0.40 to 0.60 of a period after the
stage-2 sample and the mean SNDR stays within 0.6 dB, less than the
spread of a single record. The shaded span is the specification's ±0.05.

![Alias rejection](model_alias.png)

A tone at fs - f aliases onto f. The first integrator is continuous, so it
attenuates the tone by (fs - f)/f before the sample, which is the dashed
line. The model follows it within a few tenths of a dB.

## Layout

All seven blocks are drawn, each by a klayout.db script on the device
shapes of `layout/devices.py`, and checked alone for DRC (the kit's KLayout
deck and Magic), LVS and one row on bench stand-ins.

| Block | Size | Row on the block alone | Worst | Source |
|---|---|---|---|---|
| int1 | 152.25 µm × 198.75 µm | OTA1 UGBW in its integrator, ≥ 60 MHz | 79.8 MHz | extracted, CI |
| int2 | 87.4 µm × 88.7 µm | OTA2 phase margin in p2, ≥ 60° | 76.1° | extracted, CI |
| capdac | 35.4 µm × 38.0 µm | charge per DAC step over (vrefp - vrefn) Cd2, 1 ± 0.02 | 1.008 | extracted, CI |
| bias | 60.75 µm × 32.5 µm | current 5 µs after a supply ramp, ≥ 2 µA | 6.83 µA | extracted, CI |
| rzdac | 93.36 µm × 33.39 µm | on-current over that of one kit resistor unit, 1 ± 0.015 | 0.9939 | extracted, CI |
| comparator | 62.04 µm × 52.71 µm | rzw rise after db, ±1 mV inputs, ≥ 60 ps | 84.9 ps | extracted, CI |
| clockgen | 64.36 µm × 25.71 µm | smallest node-sharing gap of the phases, ≥ 0.3 ns | 0.75 ns | extracted, CI |

![int1 layout](int1_layout.png)

The first integrator (`layout/int1.py`), with its power-down row along the top.

![int2 layout](int2_layout.png)

The second integrator (`layout/int2.py`): the switch bank at the bottom, the Cs2 and Ci2 array with its dummy ring in the middle, OTA2 at the top.

![capdac layout](capdac_layout.png)

The capacitive DAC (`layout/capdac.py`), with Cd2 and its dummies along the bottom edge.

![bias layout](bias_layout.png)

The bias (`layout/bias.py`): the matched NMOS row with M1 in the middle, XRS in segments on the right, the PMOS mirror above.

![rzdac layout](rzdac_layout.png)

The RZ DAC (`layout/rzdac.py`): Rdac along the bottom in Rin's orientation with a dummy at each end, the switches and decode above, mirrored.

![comparator layout](comparator_layout.png)

The comparator (`layout/comparator.py`): the StrongARM and SR latch at the bottom, the flip-flop beside the rzw replica in the middle, the flip-flop clock and reset synchroniser at the top.

![clockgen layout](clockgen_layout.png)

The clock generator (`layout/clockgen.py`): the input gate and delay chain below, the two phase paths above, mirrored about the axis.

## Decimator

`rtl/sinc3.sv` is a third-order CIC decimator: three integrators at
20.48 MHz and three combs at the output rate, with 26-bit two's-complement
registers that wrap by design. osr selects the ratio R while rst_n is low,
and a change of osr takes effect only at the next reset. The output is the
sinc3 filter of the bitstream (3R - 2 taps), with bs = 1 read as +1 and
bs = 0 as -1, shifted so that full scale is ±2^22 in every mode: a constant
1 gives +4194304 and a constant 0 gives -4194304. Each word lags the
filter by three input samples, since each integrator is a register. The
first three words after reset hold a partly filled filter, so valid skips
them and the first word comes 4R clocks after reset.

| osr | R | Output rate | Band fs/(2R) | CIC word to data | First valid word after reset |
|---|---|---|---|---|---|
| 0 | 32 | 640 kHz | 320 kHz | left 7 bits | 128 clocks (6.25 µs) |
| 1 | 64 | 320 kHz | 160 kHz | left 4 bits | 256 clocks (12.5 µs) |
| 2 | 128 | 160 kHz | 80 kHz | left 1 bit | 512 clocks (25 µs) |
| 3 | 256 | 80 kHz | 40 kHz | right 2 bits | 1024 clocks (50 µs) |

The response has nulls at multiples of the output rate and falls by
11.8 dB at half the output rate, so the filtering that follows in the
microcontroller must correct the droop near the band edge.

| Figure | Value | Source |
|---|---|---|
| Bench mismatches against the FIR of each R, four modes | 0 | `decimator_tb`, Icarus, CI |
| Unknown output bits after reset | 0 | `decimator_tb`, Icarus, CI |
| Worst setup or hold slack, ss 100 C 1.60 V, 5 % derate | 0.813 ns | `decimator_flow`, routed, CI |
| Worst setup or hold slack, ff -40 C 1.95 V, 5 % derate | 0.259 ns | `decimator_flow`, routed, CI |
| Routing violations | 0 | `decimator_flow`, CI |
| Standard-cell area, fill excluded | 14350 µm² (193 flip-flops) | `decimator_flow`, sky130hd, CI |
