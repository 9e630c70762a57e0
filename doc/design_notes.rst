Design notes
============

Each entry is a design failure met on the way: what failed, the cause and
the fix. Figures name the run that gave them and say whether they come
from the schematic or from the drawn blocks' extracted layouts.

First integrator (OTA1)
-----------------------

DC gain of 47 dB at 85 C
   A single PMOS load per side sat close to triode (30 uS), and the output
   PMOS at L = 0.35 um had 100 uS of output conductance. The load is now
   split into a fixed L = 3 um part and a small CMFB part, the output PMOS
   is L = 0.6 um, the sinks L = 2 um and the CMFB sense resistors 200 kohm.
   int1_loop at fast_hot, 85 C, now prints ``dc_gain_db`` of 61.8.

Common-mode margin of 21 degrees
   The CMFB drove the whole 40 uA load, so the pole at the control node
   fell below the common-mode crossover. It now steers only 10 uA a side
   through small devices on cm1i, and the error pair has L = 2 um.

Differential margin of 32 to 42 degrees
   With 2 kohm in series with the Miller capacitor, the gain levels off
   above the zero and the crossover moved out. 1.15 kohm, 1.05 pF and an
   output stage at 250 uA a side give 61.8 degrees at fast_hot, 85 C.

Erratic UGBW sweep above 100 MHz
   The 1 GH inductors that close the DC loop in the broken-loop run made
   the AC matrix badly conditioned. 1 kH still gives 6 Mohm at 1 kHz
   against 13 kohm at s1, and the sweep is clean.

Reset left the pair starved
   With only C1 shorted, the slow_cold operating point settled with s1
   and o1 both near 20 mV, since s1 then follows o1. Shorting s1p to s1n
   and o1p to o1n instead let v1 sit at 0.35 V with an input applied,
   because OTA1 ran open loop into the 3 kohm short. Reset now keeps the
   C1 shorts and adds stronger switches from s1 to vcm, which hold the
   input common mode above 0.68 V. With 0.1 V at the input, v1 stays
   between 1 and 7 mV in reset.

Second state in a resistive loop
   Wrapped in plain resistive feedback, where its input common mode
   follows its output, OTA1 has a second state with both near vss. A
   scratch swing deck fell into it at slow_cold, -40 C. int1 is safe,
   since Rin and Rdac pin s1 to vcm, but a bench that wraps OTA1 in DC
   feedback must hold the input common mode.

Differential margin of 61 degrees at fast_hot, 85 C
   The first cut met the 60 degree row with 1.2 degrees to spare, and
   layout adds capacitance at x1 and o1. The loop gain at fast_hot, 85 C
   lost 24 degrees to poles above the dominant one by 100 MHz, which we
   read as the output stage's pole (gm of XM5 2.9 mS against about
   1.4 pF on o1) at roughly twice the crossover. The output stage now runs
   300 uA a side (30 sink units, XM5 at 264 um), the Miller capacitor is
   1.22 pF and its zero resistor 1.28 kohm on 2.85 um poly. ``signoff sim
   signoff/skycid.toml int1_loop`` on the schematic now gives a worst
   margin of 72.0 degrees (fast_hot, 85 C), a worst UGBW of 71.7 MHz
   (slow_cold, 85 C) and a worst common-mode margin of 54.7 degrees.

Common-mode loop lost with a 400 uA output stage
   A trial with 40 sink units and XM5 at 336 um (Cc still 1.03 pF) raised
   the differential margin at fast_hot, 85 C only to 64.3 degrees, and
   the common-mode loop peaked near 400 kHz and read -51 degrees at
   fast_hot. We stayed at 300 uA. The extracted layout later showed the
   same peak, whose cause there (the sinks' Cgd on a bias node shared with
   the tails, in the entry on the extracted int1 below) fits this trial
   too, since more sink fingers put more Cgd on vbn. We did not rerun the
   trial.
   The trials were runs of the int1_loop decks that ``signoff sim``
   writes, at its three corners, with the trial netlist swapped in.

Zero resistor past 1.5 kohm
   With Rz at 1.65 and 1.88 kohm (Cc 1.32 and 1.37 pF) the zero fell
   below the crossover and the gain flattened near unity. The UGBW at
   fast_hot, -40 C read 183 and 219 MHz against 146 MHz now, and the
   margin fell to 57.5 and 38 degrees. 1.28 kohm keeps the zero near the
   output pole.

Mirror currents moved when the sinks were refingered
   Drawn as 16 fingers of 18.75 um against a 5 um reference finger, the
   sinks and tails left the output common mode at 0.951 V at tt, 85 C,
   against 0.911 V before. The kit's models are binned by finger width, so
   a mirror is only as good as its fingers are alike. Every mirror of
   XMB3, XMB5 and XMB1 now keeps its reference's finger (10 um for the
   NMOS, 11.25 um for the PMOS), and the common mode is back at 0.911 V.

Common-mode margin of 47.6 degrees on the extracted int1
   The first extracted int1 met the 45 degree row with 2.6 degrees to
   spare at fast_hot, 85 C, and its common-mode loop gain peaked by 5 dB
   near 400 kHz. Deleting the 30 fF of wiring capacitance from each o1 to
   vbn in the extracted netlist removed the peak (52.3 degrees), and so
   did giving the tails a bias copy of their own (66.8 degrees). The
   sinks' gate-drain capacitance carries the output common mode onto vbn,
   and with the tails on the same node a rising output raised the tail
   current, pulled x1 down and drove the output further up. The sinks now
   run from their own bias node vbo (XMB4P, XMB4N from ib into the diodes
   XMB5P, XMB5N, one of each per side), and the tails and the CMFB tail
   keep vbn. On the schematic this alone raised the common-mode margin from
   54.6 to 68.3 degrees at fast_hot, 85 C. ``signoff sim
   signoff/skycid.toml int1_loop`` on the extracted int1 now gives a
   worst common-mode margin of 65.1 degrees (fast_hot, -40 C).

C1 reads 4.4 % high after extraction
   Magic counts the met4 over the met3 bottom plate inside every MIM unit
   as wiring capacitance, about 60 fF for a 26.05 um unit, on top of the
   MIM device itself. On silicon the capm plate under the met4 carries the
   met4's own potential, so this is an extraction artefact. It adds about
   242 fF from each s1 to its o1 and 53 fF to each Miller capacitor in the
   extracted netlist, and the benches simulate it as it is.

Layout rules met while drawing
   Neighbouring resistor segments broke rpm.2 and psdm.1 at the 0.48 um
   poly gap, so each row of segments shares one implant window. Box
   centres computed from returned shapes fell on 2.5 nm and broke the
   manufacturing grid, so wiring rounds to 5 nm. Magic's own resistor cell
   keeps the heads outside POLYRES but inside RPM, and the script follows
   it. The 0.35 um heads first had no room for an mcon until their
   margins came down to those of Magic's generator.

UGBW after extraction
   Layout took the slow_cold, 85 C UGBW from 70.4 MHz on the schematic to
   66.7 MHz extracted (``signoff sim signoff/skycid.toml int1_loop``). The
   row asks for 60 MHz. The differential margin went from 71.8 to 71.3
   degrees at fast_hot, 85 C.

Second integrator (OTA2)
------------------------

Output CM moved 0.6 V between the transient and the AC run
   Junction leakage of a few pA through the 1 Gohm holds moved cm2o by
   1.6 mV, and the open common-mode gain is about 400. int2_loop now trims
   the hold sources four times with ``alter`` so that the operating point
   lands on the settled values. The shift is below 7 mV at every corner.

CMFB lost control of the output
   PMOS mirrors at L = 0.5 um ran 39 % high at their large Vds, so the
   fixed third of the sink took the whole branch current. The mirrors are
   now L = 1 um, the whole sink is under CMFB control, and six source
   units face five tail units. cm2i sits within 1 mV of vbcm.

Test pattern drove v2 to -1.4 V
   The decision pattern of a scratch transient had a non-zero mean. The
   pattern now alternates and v1 has zero mean.

Comparator, clock generator and RZ DAC
--------------------------------------

rzw glitched after reset
   At the first rising edge after reset, rzw rose to 0.67 V, because the
   hold latch opened on the clock and let its input fall before the
   replica path rose. The latch now opens on clk and the replica together,
   and its input is rsti delayed by two inverters.

vcm switch of 1.16 kohm at slow_cold, -40 C
   Body effect turns the lvt NMOS off (Vth 0.79 V against Vgs 0.72 V), and
   a 20 um lvt PMOS had only 0.17 V of overdrive. The PMOS is now 160 um
   with its own 1 pF driver, giving 152 ohm.

vrefn and vrefp switches above 200 ohm at slow_cold
   The vrefn NMOS read 255 ohm at 8 um (now 18 um, 106 ohm) and the vrefp
   lvt PMOS 186 ohm at 85 C with 40 um (now 56 um, 132 ohm).

Comparator hysteresis
   The comparator answered 0 to +0.5 mV after a 0 decision, because the
   NAND latch loaded one StrongARM output more than the other, depending on
   its state. Two inverters now buffer each output.

Non-overlap gap of 0.28 ns at fast_hot, -40 C
   The gap from p1 falling to p2e rising was short of 0.3 ns. A
   long-channel pair in the feedback path gives 0.44 ns.

rzw rose 18 ps after db at fast_hot, -40 C
   The DAC could have shown the old decision for an instant. Two more
   inverters in the replica give 64 ps, for 0.07 ns more loop delay. The
   rzw path is therefore the replica of the flip-flop's clock-to-output
   path plus two inverters and one gate.

Whole modulator and benches
---------------------------

Operating point fell back to a transient
   At slow_cold the operating point of the dc bench failed gmin and
   source stepping and ngspice fell back to a transient op, which left the
   100 nF reference decoupling part-charged. The recharge through 50 ohm
   showed up over the whole window as 10.6 mV of vrefp droop and 0.2 mA of
   reference current. Every block converged on its own. Raising the
   iteration limits (``itl1=1000 itl6=500`` in ``[spice]``) lets true gmin
   stepping converge, and the fallback note is gone from dc and
   loop_delay.

OTA2 collapsed in the int2_loop AC operating point
   With the comparator in place as the load on o2, the int2_loop op landed
   with the output CM at 0.17 V while cm2o sat on its settled value. The
   CMFB of OTA2 has an open common-mode gain of about 400, and the
   transient's last point carries the comparator's kickback, so the
   settled cm2o was 10 to 15 mV from what the frozen p2 state needs. The
   bench now finds the cm2o hold by bisection so that the output CM lands
   on its settled value, trims the s2 holds for leakage, and repeats both
   steps. The post script still withholds the margins if the output CM is
   more than 50 mV off.

dc bench took 30 minutes a run
   The first dc deck ran with reltol = 1e-4 for every bench and a 0.2 ns
   step ceiling, and one corner would take about 30 minutes of CPU (from a
   600 ns run, scaled to the whole deck). Most of the
   time went into device evaluation at roughly 250 time points a clock
   period. The ceiling is now 0.5 ns and reltol stays at ngspice's 1e-3,
   which brought a run to 9.8 minutes with the DC error still at 0.0014 FS
   at tt.

Phase margin read as 364 degrees
   With a tenth of OTA1's Miller capacitance, the common-mode loop's phase
   climbed past +180 degrees before the crossover, and 180 plus the phase
   gave 364 degrees. The margin is now the distance of the phase from
   +-180 degrees, and a loop that starts above unity gain with more than 90
   degrees of phase gets no more margin than its distance from 180 there.
   Tests cover both cases.

Planted fault that stopped the bench
   Swapping the inputs of OTA1's CMFB error pair drove the outputs to a
   rail, so int1_loop gave no figure at all rather than a missed one. The
   planted fault is instead a decimal slip in the Miller capacitor's width,
   which int1_loop measures as a phase margin of -14.5 to -3.8 degrees.

Loop model
----------

``skycid/model.py`` steps stage 1 exactly from one event to the next (the
stage-2 sample, the pulse start and the pulse end) with the matrix
exponential of its state-space model. The input tone is two more states of
that model (a unit oscillator), so a tone at fs - 100 kHz is integrated as
exactly as one at 40 kHz. Stage 2, the comparator, kT/C, capacitor mismatch
(from the kit's ``sw_mm_cmim``), input noise (the ``.noise`` density) and
10 ps of jitter on each pulse edge come in as the equations of
``architecture.md`` give them, all drawn from one seeded generator. The
model bench (``benches/model.py``) measures its parameters at its corner with
``skycid/blocks.py`` and the decks in ``benches/model/``, writes them to
``parameters.txt`` in its run folder, reads them back and prints the
figures.

The model now runs 8 seeds at once and takes a white plus 1/f input noise
(see "Model figures over seeds and bands" below). The figures in this
section are from the single-seed model that came first.

Where the block runs differ from the plan
   OTA2's gain and settling come from a clocked transient of int2, the cap
   DAC and the clock generator (with the comparator as the load on o2),
   fitted by least squares to the model's own stage-2 equation, rather than
   from an AC run. The fit gives the leak, the input gain and the DAC gain
   that the model uses directly, and needs no held operating point.
   OTA1's linear range comes from a slow transient ramp of the gate
   difference (1 mV/ms), because a ``.dc`` sweep of the extracted int1 with
   its CMFB closed needed gmin stepping at every point (about 1 s a point).
   The comparator's ramp runs without the RZ DAC, cap DAC and clock
   generator as loads: at tt its thresholds were the same with and without
   them, at 4.5 times the CPU time. Its noise is not measured (ngspice's
   devices are silent in a transient), and the model takes 0.5 mV rms
   referred to v2, which the loop shapes like the quantization error.

Prototype test failed at 0.3 FS
   The ideal loop and the prototype differed from clock 56 on at a DC input
   of exactly 0.3 FS. v2 came to exactly zero in the prototype (rational
   coefficients) and to -9e-15 in the model, so the comparators disagreed
   on a tie. The test uses inputs of 0.3137 and -0.4123 FS, where no tie
   arises.

Rounded pulse lengths drifted from the prototype
   The first propagator rounded every length to 0.1 ps, so that jittered
   lengths would repeat. The nominal pulse length lost 0.04 ps of 24.4 ns,
   and v2 drifted 3.6e-4 FS from the prototype over 3000 clocks. Nominal
   lengths are now exact, and only the jitter is rounded.

Jitter lengthened the period
   With theta + width exactly 1, the piece after the pulse has zero nominal
   length and carries the end edge's jitter with a minus sign. The loop
   skipped zero-length pieces, so the period grew by that jitter and the
   tone's phase wandered; SNDR at -6 dBFS read 0.34 dB low. Pieces now run
   whenever their length or their jitter is non-zero.

Stage-2 run failed under the Cd2 fault
   The first stage-2 plan ramped v2 with a constant v1 against a constant
   decision, sized for the nominal DAC step of 0.2 V. With Cd2 at half
   size the two cancelled, v2 did not move, and the run stopped ("the
   ramp's fitted step points the wrong way") instead of giving a figure.
   The fit now uses alternating decisions against random v1, and in the
   ramps the DAC drives v2 while v1 takes back only a quarter of a nominal
   step.

Comparator ramp refused at slow_cold
   The first comparator run stopped at slow_cold with "o2p - o2n does not
   follow the planned ramp". The o2 nodes carry about 30 uV of kickback
   through the bench's 50 ohm, following the last decision, with spikes of
   0.1 mV, against a ramp of 0.06 mV a clock. The node is now checked
   against the plan 1 ns before each edge and by its median only, and the
   threshold is taken from the planned input.

Comparator showed hysteresis that was not there
   With 40 clocks a ramp, one decision fell on exactly 0 V, where the
   symmetric schematic comparator follows its last decision, and read as
   +-0.06 mV of hysteresis. The ramp now has 41 clocks, which keeps every
   decision off zero, and the schematic reads 0 offset and 0 hysteresis
   to within the ramp's resolution.

Model bench stopped under the Cd2 fault
   With Cd2 at half size the loop clipped v2 at every input level, and the
   bench stopped on "no input level was stable" before printing its rows,
   so the fault would have been caught by a crash rather than by a missed
   figure. A loop with no stable level, or one that does not recover from
   the overload, now just leaves out largest_stable_dbfs or
   recovery_clocks (no row judges either), and the fault reads an SNDR of
   50.6 dB at tt and 40.4 dB at fast_hot.

Negative leak of stage 2
   The stage-2 fit gives a leak of -0.0013 at tt, -0.0009 at slow_cold and
   -0.0015 at fast_hot (v2 grows by about 0.1 % a clock). An earlier plan,
   with random and then sign-following decisions, gave -0.0035 at
   fast_hot and +0.0002 at tt, and its ramp steps grew slightly with v2.
   The sign held in every plan, so it is taken as the circuit's, and the
   model uses it as measured. Its cause was not traced.

CPU time of the model bench
   In the clean-clone ``.ci/run``, the block runs took 370 s of CPU at tt,
   343 s at slow_cold and 341 s at fast_hot, and the model's figures 57,
   76 and 65 s, or 6 to 7 minutes of wall time a corner. The stage-2
   transient is about half of the block runs, since it carries the clocked
   comparator as its load.

Peak SNDR stretch row missed at slow_cold
   The peak SNDR over input level reads 67.49 dB at slow_cold and 67.53 dB
   at slow_fast_passives, against the stretch goal of 68 dB, and 68.4 to
   68.9 dB elsewhere. At slow_cold the RC product is x1.23, so a2 b1/b2 is
   0.36, at the low edge of the noise-shaping optimum. With the slow_cold
   parameters and no noise, jitter or mismatch, the model's peak is
   69.05 dB; the 10 ps of clock jitter on both RZ edges takes 0.8 dB of
   it and the input noise almost nothing (peaks of 68.26 dB without
   jitter and 67.45 dB without input noise, one seed each). The jitter is
   the bench's clock, so only a DAC less sensitive to it (NRZ) or an RC
   trim would close the gap. The row is printed and gates nothing.

Decimator
---------

The sinc3 is a Hogenauer CIC: three integrators at the clock rate, three
combs once every 64 clocks, every register 20 bits wide so that a constant
bs = 1 reads +2^18 rather than wrapping to -2^18. Each integrator is a
register, so an output is the 190-tap sinc3 FIR of the stream three input
samples earlier. The bench (``benches/decimator_tb.sv``) holds that lag
fixed and compares every output with the FIR on nine streams (constants,
alternating, a square wave, seeded random streams, two streams cut at
phases 37 and 63 by the next reset, and a tone and a DC input from the
prototype loop), with bs driven X during each reset.

Icarus treats ``$isunknown`` of a concatenation wrongly
   ``$isunknown({data, valid})`` returned 1 for fully known values once
   ``$sformatf`` had formatted ``data`` (Icarus 13, reproduced in a small
   standalone module). The bench tests ``data`` and ``valid`` separately.

Breakages the bench was run against
   Each was made on a scratch copy and caught, as failures or unknown
   outputs: the lag set to 2 or 4; 19-bit registers (+2^18 read as -2^18);
   the phase compared to 62; delay2 loaded from integ3; delay3 loaded from
   comb1 (the planted fault, 794 failures); an integrator, valid, the phase
   or data left out of reset; the sign of bs swapped; no reset at all.

Flow
   ``flow/run.py`` runs the stock ORFS flow on sky130hd with ``CORNERS =
   slow fast`` (ss 100 C 1.60 V and ff -40 C 1.95 V Liberty), a 0.1 ns hold
   margin and the 5 % derate in the SDC, then times ``6_final.odb`` with
   each Liberty alone, the derate and extracted parasitics (max RC for
   slow, min RC for fast). bs is timed from the falling edge with 3 ns of
   input delay, since the modulator's flip-flop changes it just after that
   edge. Run by hand: 5 minutes on two cores, 147 flip-flops and 9263 um2
   of cells, worst setup slack 10.92 ns (slow) and 18.57 ns (fast), worst
   hold slack 0.348 ns (slow, rst_n to data[19]) and 0.258 ns (fast, the
   phase counter's own loop), no routing violation. The hold slacks are
   thin but positive at both corners.

Decks
-----

``$&`` cannot read a ``.param`` inside ``.control``, and a ``while``
counter is lost when ``op`` opens a new plot. Decks use ``let`` for such
values and ``repeat`` for loops.

Crossings, mismatch and the long sine run
-----------------------------------------

These runs come from ``extra/crossings.toml`` through ``make crossings
SCHEMATIC=--schematic``, ``make mismatch SCHEMATIC=--schematic`` and ``make
sine SCHEMATIC=--schematic``, so every block, int1 included, is simulated
from its schematic. The int1 schematic is the one that its layout matches
now. CI does not repeat them.

Every row holds at the three crossings
   loop_delay, int1_loop, int1_noise, int2_loop and bias_startup ran at
   fast_low_supply, slow_fast_passives and fast_slow_passives, at -40 C
   and at 85 C, and dc ran once at each crossing's own temperature. No
   row was missed and no block stopped working, so nothing was mended.
   The worst figure of each row and the crossing that gave it:

   ==============================  =======  ===========================  ============
   Figure (bench)                  Worst    Where                        Limit
   ==============================  =======  ===========================  ============
   delay_ns (loop_delay)           24.96    fast_slow_passives, -40 C    22.0 to 26.9
   \                               25.57    slow_fast_passives, -40 C
   sample_margin_ns (loop_delay)   0.61     fast_slow_passives, -40 C
   rzw_after_db_ns (loop_delay)    0.060    fast_slow_passives, 85 C
   gap_ns (loop_delay)             0.56     fast_slow_passives, -40 C
   ugbw_mhz (int1_loop)            89.9     fast_slow_passives, 85 C     >= 60
   pm_deg (int1_loop)              72.5     fast_low_supply, 85 C        >= 60
   cm_pm_deg (int1_loop)           67.1     slow_fast_passives, 85 C     >= 45
   noise_uv (int1_noise)           34.3     fast_slow_passives, 85 C     <= 45
   pm_deg (int2_loop)              76.7     fast_slow_passives, 85 C     >= 60
   cm_pm_deg (int2_loop)           77.9     fast_slow_passives, -40 C    >= 45
   iref_ua (bias_startup)          8.73     fast_slow_passives, -40 C    >= 2
   error_fs (dc)                   0.0019   slow_fast_passives, -40 C    <= 0.03
   power_mw (dc)                   2.24     fast_slow_passives, 85 C
   ==============================  =======  ===========================  ============

   The lowest UGBW comes with high passives at 85 C, where the MIM corner
   also enlarges OTA1's Miller capacitor. The smallest RC, which needs the
   fastest OTA, is slow_fast_passives at -40 C, and there the UGBW is
   106.5 MHz. int1_noise at -40 C reads 23.7 to 26.7 uV, below the 85 C
   figures. sample_margin_ns is the time from the end of the DAC pulse to
   p1e falling.

The short benches again on the extracted int1
   ``signoff sim extra/crossings.toml loop_delay int1_loop int1_noise
   int2_loop bias_startup --corner
   fast_low_supply,slow_fast_passives,fast_slow_passives --at temp=-40,85
   -j 8`` (7.6 minutes on eight cores) repeated the short benches with
   int1's extracted netlist. Every row holds. The worst figures are a UGBW
   of 85.4 MHz (fast_slow_passives, 85 C, 89.9 on the schematic), a
   differential margin of 72.0 degrees (fast_low_supply, 85 C), a
   common-mode margin of 64.7 degrees (slow_fast_passives, 85 C), 34.3 uV
   of noise (fast_slow_passives, 85 C) and a loop delay of 24.96 to
   25.57 ns. loop_delay, int2_loop and bias_startup read as on the
   schematic to the digits shown above. dc at the crossings, the mismatch
   runs and the sine run were not repeated on the extracted int1, since
   each dc or sine transient takes twice as long with it.

The model at the crossings
   ``make model-crossings`` (``signoff sim extra/crossings.toml model
   --corner fast_low_supply,slow_fast_passives,fast_slow_passives -j 3``,
   extracted int1, about 8 minutes of wall time beside other work) gave:

   ==========================  ===============  ==================  ==================
   Figure                      fast_low_supply  slow_fast_passives  fast_slow_passives
   ==========================  ===============  ==================  ==================
   sndr_db                     68.63            67.11               65.78
   theta_drop_db               0.90             -0.60               0.21
   alias_rejection_db          46.11            46.16               46.21
   peak_sndr_db                68.63            67.53               68.00
   dc_mean_pos / dc_mean_neg   0.4024/-0.4024   0.4039/-0.4048      0.4010/-0.4010
   v1_peak_v / v2_peak_v       0.616/0.443      0.658/0.478         0.392/0.290
   largest_stable_dbfs         -1               -2                  -1
   recovery_clocks             13               15                  18
   ==========================  ===============  ==================  ==================

   Every binding model row holds. The peak SNDR stretch row (68 dB) is
   missed at slow_fast_passives by 0.5 dB, as at slow_cold in CI. At
   slow_fast_passives, -40 C, half of the model's peak v1 and v2 is 0.329
   and 0.239 V a side, against 0.335 and 0.245 V from the 1024-clock sine
   transient of the whole modulator (schematic), so the model's swing
   agrees with the transistors within 3 %. The block runs took 351 to
   388 s of CPU a crossing and the model 54 to 63 s.

rzw after db
   loop_delay now prints ``rzw_after_db_ns``, the time from db crossing
   mid-supply to rzw rising, for both decisions. It is always smaller at
   the 0 decision, where db rises. The smallest is 60 ps at
   fast_slow_passives, 85 C, close to the 64 ps that the two extra
   replica inverters gave at fast_hot, -40 C.

Mismatch of the loop delay
   Thirty fixed-seed samples at tt move the loop delay by less than
   0.04 ns (25.16 to 25.19 ns at -40 C, 25.20 to 25.23 ns at 85 C, sigma
   below 0.01 ns). The pulse end to p1e margin spans 0.83 to 0.89 ns at
   -40 C and 0.99 to 1.06 ns at 85 C. rzw after db at the 0 decision
   spans 76 to 110 ps at -40 C and 74 to 97 ps at 85 C, against 97 and
   88 ps without mismatch, so mismatch takes up to 21 ps from it. With the
   same spread, about 40 ps of the 60 ps at fast_slow_passives would
   remain.

int1_loop railed OTA1 under mismatch
   The first mismatch run of int1_loop read a UGBW of 38.1 MHz and a gain
   of 36.4 dB at 1 kHz for sample 3 at -40 C, and 7 of the 30 samples lost
   more than 10 dB of gain. The op of that sample had v1 at -1.68 V, with
   o1p at 56 mV. C1 is the only element between o1 and s1, so in the op
   OTA1 runs open loop and amplifies its own offset into a rail. In the
   modulator the loop holds v1 in range instead. Each copy of int1 in
   ``benches/int1_loop.inc`` now gets a servo that feeds v1 back into s1
   through a 0.16 Hz pole, and the bench prints ``v1_op_mv``. An inductor
   across C1 was tried first, but it lets s1's common mode follow o1's,
   and the op fell into OTA1's second state with the outputs at 16 mV.
   Without mismatch the servo changes no printed figure, at tt and the
   three crossings on the schematic and at tt, slow_cold and fast_hot on
   the extracted int1.

Mismatch of int1's margins
   With the servo, the 30 samples hold v1 within 0.7 mV in the op. At
   -40 C the UGBW spans 90.6 to 127.1 MHz (sigma 9.7 MHz), the phase
   margin 81.3 to 84.5 degrees and the common-mode margin 70.2 to 71.6
   degrees. At 85 C they span 85.2 to 106.5 MHz (sigma 5.6 MHz), 78.2 to
   80.0 degrees and 69.8 to 70.9 degrees. The gain at 10 MHz moves by
   about 1 dB across the samples, so the UGBW follows OTA1's input
   transconductance. The samples draw mismatch for the bias block and
   OTA1's mirrors too, and both set that stage's current.

OTA swing under a -6 dBFS sine
   The sine bench runs the whole modulator for 1024 clocks after reset
   with 0.4 V peak differential at 60 kHz (three periods in the record) at
   slow_fast_passives, -40 C. The largest excursion from vcm was 0.349 V
   on o1n and 0.254 V on o2n, within the 0.45 V a side that both OTAs are
   sized for. Half of the largest v1 was 0.335 V, and of v2 0.245 V.
   o1's common mode sat 13 mV below vcm on average, so the low side of
   OTA1 swings furthest. A rough SNDR from the 1024 decisions, with the
   tone fitted out and 8 bins in the band, reads 67.6 dB, and the
   bitstream follows the tone with a gain of 1.005.

The sine run needs most of its hour
   Two sine runs took 56.6 and 59.0 minutes of CPU (56.8 and 59.2 of wall
   time, the clock that ``minutes = 60`` counts), with six to eight other
   simulations on the eight cores.
   The 32 minutes expected from the dc bench's 9.8 minutes for 15.2 us
   holds only on a quiet machine. ``make sine`` should therefore run on
   its own. If it times out, the record can be split into two 512-clock
   halves, each from reset, with the second tone started 1.5 periods on.
   The extracted int1 doubles the CPU time of a whole-modulator transient
   (see the dc entry), so the bench now allows 150 minutes. The sine run
   was not repeated on the extracted int1.

Runs of extra/crossings.toml followed int1's layout
   The configuration includes ``signoff/skycid.toml``, so once int1 took
   its layout there, a mismatch run simulated the extracted int1 without
   saying so in its command. That run was dropped. The make targets now
   draw int1 first and run its extracted netlist, and ``SCHEMATIC=--schematic``
   runs every block from its schematic. The commands above name the one
   they used.

CPU time of dc at the crossings
   Each of the three dc runs took 14.5 to 15.5 minutes of CPU, side by side
   with six other simulations, against 9.8 minutes alone at tt. On a busy
   machine both long benches take about one and a half times their time
   alone, or more.

Runs outside CI
---------------

These runs were made once on the schematic, from scratch copies of the
benches, and are not repeated by CI.

dc at slow_cold without reset
   The dc bench with ``rst`` held low from the start gave means of 0.39712
   and -0.39663 (errors 0.0029 and 0.0034 FS). The first 22 decisions at
   +0.4 FS and 23 at -0.4 FS were all equal, since the integrators start
   at a rail, so the 16 settling clocks are not enough without reset. With
   reset, the sign-off run of the first cut (``signoff run
   signoff/skycid.toml``, schematic) gave errors of 0.0014 FS at +0.4 FS
   and 0.0010 FS at -0.4 FS at slow_cold.

Common-mode injection at a1
   Tian's common-mode injection at the a1/s1 break of int1, instead of at
   the CMFB break, never falls through unity gain at tt, slow_cold or
   fast_hot, so it gives no margin at all, while injection at cm1o/cm1i
   gives 50.7 to 59.1 degrees. The common-mode rows are taken at the CMFB
   break.

Gate load on s1 in the UGBW run
   Without the second OTA1's gates on s1, the UGBW reads 102.5, 76.2 and
   127.7 MHz at tt, slow_cold and fast_hot (corner temperatures). With
   them it reads 101.6, 76.5 and 125.6 MHz. The effect is below 2 % here,
   because the output stage's pole lies well above the crossover, but the
   bench keeps the gates so that a design with less margin is read right.

Start-up leg
   bias_startup prints the start-up leg's current after start-up. It stays
   on by design, at 0.3 uA (slow_cold) to 0.96 uA (fast_hot, -40 C), from
   the always-on weak pull-up that the running core overpowers.

CPU time of the dc bench
   One dc run (two transients of 7.6 us) took 9.8 minutes on one core at
   tt when run alone (``signoff sim``). In a CI run of ``.ci/run`` on a
   clean clone, with all eight dc runs (three corners and five mismatch
   samples) side by side on eight cores, the corners took 10.8 (tt), 10.7
   (slow_cold) and 11.2 (fast_hot) minutes, and ``make check`` took 14
   minutes in all.

   With the extracted int1 (every finger a device of its own, about 2.5
   times the schematic's device count) the eight dc runs side by side took
   about 36 minutes each (read from the run's progress lines), and the
   whole clean-clone ``.ci/run`` took 2443 s, 41 minutes. A second
   clean-clone ``.ci/run`` of the same design took 46 to 48 minutes a dc run
   (read from the file times of each run folder), 3276 s for the spec
   stage and 3406 s for ``make check``, 57 minutes. Both are over the
   30-minute aim, and the second came within 13 minutes of the dc bench's
   60-minute time-out, which is now 80.

   Two thirds of the time went into device evaluation (ngspice's
   ``rusage``: 85 of 126 s for the first microsecond at tt), at about 210
   accepted time points and 4.3 Newton iterations a clock period, and a
   quarter into Sparse 1.3's factorisation. Run by hand on the dc deck at
   tt, first microsecond only, four runs side by side: 126 s as it was,
   93 s with KLU, 65 s with KLU and a 2 ns step ceiling, 67 s with KLU and
   device bypass, 56 s with all three. Whole decks at tt, two side by side
   with other work: 1408 s with KLU and the 2 ns ceiling, 1080 s with
   bypass as well. The means were 0.40048 and -0.40048 without bypass and
   0.40048 and -0.40000 with it, against 0.40096 and -0.40096 before; one
   decision of weight 1 or 2 in the triangular window moves a mean by
   0.00048 or 0.00096 FS. The power moved from 1.80 to 1.798 mW. The dc
   deck now selects KLU and bypass and caps the step at 2 ns. The other
   benches keep ngspice's defaults: KLU gives wrong ``.noise`` results, and
   their runs are short.

   In the clean-clone ``.ci/run`` that followed, with the model bench and
   the decimator flow added, each dc run took 19 to 22 minutes (file times
   of its run folder). Three of the eight dc runs waited 7 minutes for
   slots held by the model bench, so the benches took 2150 s, the planted
   faults 635 s (the Cd2 fault reruns the model bench at three corners),
   ``make check`` 2894 s and the whole run 48 minutes, against 57 before.
   Still over the 30-minute aim. The merged-finger netlist of int1 ("int1
   with merged fingers and its power-down row", below) took a quarter off
   the dc bench's CPU.

Oversampling ratios of the decimator
------------------------------------

``rtl/sinc3.sv`` reads ``osr[1:0]`` while ``rst_n`` is low and decimates by
R = 32, 64, 128 or 256 (codes 0 to 3). The registers are 26 bits, which is
3 log2 R + 2 at R = 256, so a constant bs = 1 reaches +R^3 without
wrapping. The CIC word is shifted left by 7, 4 or 1 bits, or right by 2 at
R = 256, so ``data[23:0]`` has a full scale of +-2^22 in every mode. The
window of the first three words after reset reaches back past the reset,
so ``valid`` skips them and the first word comes 4R clocks after reset.
The bench runs its ten streams in each mode, in the order R = 64, 32, 256
and 128 so that the ratio falls and rises across a reset, and compares
every word with the FIR of that R (up to 766 taps). The last stream of
each mode (``osr_held``) drives osr to the other three codes and to X,
one word each, without a reset, and ends in mid-word, where the next
mode's reset cuts in. osr is also X on every reset cycle but the last.

Icarus refuses part-selects in ``always_comb``
   The first cut chose the word end and the shift in an ``always_comb``
   case statement. ``iverilog -Wall`` answered with "sorry: constant
   selects in always_* processes are not fully supported", and the bench
   script fails on any compiler message. Both selects are continuous
   assignments now.

The flow's metrics hold the area twice
   ``6_report.json`` lists ``finish__design__instance__area`` twice, first
   31799.2 um2 (fill included) and then 14350 um2, so a JSON reader keeps
   whichever comes last. ``flow/run.py`` takes the "Design area" line of
   ``6_report.log`` instead and checks it against the cell type table of
   the same log, total less fill, within 1 um2.

Two flow runs could wipe each other
   ``flow/run.py`` cleared and reused ``build/flow`` however it was
   started, so a sign-off run and ``make flow`` at the same time would
   share one folder. Under signoff it now works in ``$SIGNOFF_DIR/flow``,
   and ``make flow`` keeps ``build/flow``.

Breakages the bench was run against
   Each was made on a scratch copy and run through
   ``benches/decimator_tb.py`` (Icarus 13). Every one was caught:

   ============================================  ========  =======
   Breakage                                      Failures  Unknown
   ============================================  ========  =======
   25-bit registers (the word sign-extended)     29        0
   R = 256 word shifted right by 1               476       0
   R = 32 word shifted left by 6                 1148      0
   osr also read outside reset                   84        626
   osr read on the first reset cycle only        1563      167830
   osr codes 0 and 1 swapped                     4192      0
   R = 128 word end on phase[5:0]                1207      0
   two words withheld                            40        0
   no word withheld                              120       0
   withheld count left out of reset              3080      0
   valid left out of reset                       55        3
   sign of bs swapped                            2961      0
   bench lag 4                                   2632      0
   delay3 loaded from comb1 (the planted fault)  3080      0
   ============================================  ========  =======

   With 25-bit registers only constant_one at osr 3 fails, reading
   -2^22 in every word, which is the case that sets the register width.
   A bench lag of 2 also moves the first full word, so the script
   rejects the log (2542 failures) before it prints a figure.

Runs of the decimator outside CI
   ``signoff sim signoff/skycid.toml decimator_tb --corner tt
   --schematic -j 2`` (an ``--out`` folder of its own) gave failures 0 and
   unknown_outputs 0 over the 40 streams, in 13 s of CPU. The planted
   fault, applied with ``patch -p1`` to a scratch copy of the tree and run
   the same way, gave 3080 failures (every full word), so
   decimator_bench was missed and decimator_reset met.

   ``signoff sim signoff/skycid.toml decimator_flow --corner tt
   --schematic -j 2`` ran the stock flow and the script's own timing of
   the routed design with OpenRCX parasitics, on two cores:

   ==========================  =========================================
   Figure                      Value
   ==========================  =========================================
   slack_slow_ns               0.8125 (hold, phase[0] to itself)
   slack_fast_ns               0.2592 (hold, phase[0] to itself)
   worst setup slack, slow     9.733 ns (bs to integ1[25], half period)
   worst setup slack, fast     18.385 ns
   route_violations            0
   area_um2                    14350 (standard cells, fill excluded)
   ==========================  =========================================

   That is 193 flip-flops and 45 % utilisation in a die of 33244 um2,
   against 147 flip-flops and 9263 um2 for the decimator by 64 alone.
   Two runs gave the same figures, in 4.7 and 5.8 minutes of wall time
   and 7.4 and 8.9 minutes of CPU beside other work.
   ``make flow`` (``build/flow``) was not run, nor a whole ``signoff
   run``.

Model figures over seeds and bands
----------------------------------

A single 2^16-point record is one draw of a chaotic loop: the last bit
of a block parameter gives a new bitstream, and at -6 dBFS one record
scatters by 0.3 to 0.6 dB over seeds. Every SNDR figure of the model
bench is therefore the mean over 8 seeds (1 to 8), printed beside its
standard deviation over the seeds (``sndr_db`` and ``sndr_std_db``).
Each seed has its own generator, which draws the tone's phase, the
capacitor errors, the edge jitter and the noise, in that order.

``skycid.model.simulate`` runs the seeds as one simulation. Every state
(v1, vs, v2, the last decision) is a row of lanes, one lane for each
seed, and for a sweep over level one lane for each level and seed, so
the 12 levels of the sweep run together. The loop itself reads as
before: a decision, the stage-2 update, then stage 1 piece by piece.
What each piece adds is worked out ahead of the loop, a chunk of 1024
clocks at a time and separately for each seed, as the map
x <- A x + amplitude f_tone + f_held + y f_dac on x = (v1, vs), from
exp(M t) of the six-state model and a Taylor series in each edge's
jitter. Across lanes the loop uses only additions, products, comparisons
and clipping, so a lane gives the same bits whatever runs beside it,
and a test holds a batched run to separate single-seed runs bit for
bit (both pulse timings, v1 clipped in some lanes).

The figures treat the seeds as follows.

====================  =====================================================
Figure                Over the 8 seeds
====================  =====================================================
sndr_db               mean at -6 dBFS in 160 kHz, with sndr_std_db
sndr_osrR_db          mean in fs/(2R) from the same records, R = 32 to 256
peak_sndr_db          peak over level of the mean curve (and for each R)
theta_drop_db         mean at theta 0.5 less the lower mean of 0.45 and
                      0.55, same seeds; theta_drop_std_db is the spread of
                      the seeds' own differences
alias_rejection_db    mean of the seeds' rejections, each seed drawing the
                      same errors for both tones
dc_mean_pos, _neg     mean of the seeds' triangular means, with the spread
v1_peak_v, v2_peak_v  largest over the seeds at -6 dBFS
largest_stable_dbfs   mean SNDR within 10 dB of the peak and every seed
                      inside both clip levels
recovery_clocks       the slowest seed, left out if any seed never recovers
====================  =====================================================

Every band fs/(2R) is measured on the same spectrum by
``measure.sndr_in_bands_db``, which finds the tone in the widest band
and refuses it unless it and its signal bins lie inside the narrowest.
The -6 dBFS tone therefore moved from 40.31 kHz (129 cycles in 2^16) to
38.44 kHz (123 cycles), the highest odd count whose bins end inside
40 kHz. In 160 kHz the measure gives exactly what ``measure.sndr_db``
gives.

Input noise as white plus 1/f
   Flicker falls slowly with the band, so one white density understates
   the noise of the narrow bands. The model's noise run now integrates
   the input-referred noise from 10 Hz to 40, 80 and 160 kHz (three
   ``noise`` analyses, without KLU), and ``blocks.noise`` fits
   w^2 (1 + fc/f) to the three integrals by non-negative least squares.
   The fit must meet every integral within 3 %. The model draws white
   samples and shapes them to that density on the record's own
   frequency grid. At tt (27 C, schematic) the integrals were 16.29,
   21.52 and 29.23 uV, which gave w = 69.3 nV/sqrt(Hz) and fc = 1834 Hz,
   with every integral met within 0.05 %. parameters.txt now carries
   ``noise_white`` and ``noise_corner`` in place of ``noise_density``.
   int1_noise prints ``noise_80k_uv`` and ``noise_40k_uv`` beside
   ``noise_uv``, and at tt (85 C, schematic) read 18.03, 23.89 and
   32.51 uV.

   The spectrum of a 2^16-point record cannot see the flicker below its
   first bins: the SNDR measure leaves out DC and 4 bins, which is
   everything below 1.56 kHz. That is 6.7 uV of the 16.3 uV in 40 kHz,
   or about 0.2 dB of the SNDR at R = 256 and -6 dBFS.

Model bench at tt
   ``signoff sim signoff/skycid.toml model --corner tt --schematic -j 1``
   on the schematic int1 gave, from the model:

   ======  =========  =============  ===========  ===============
   R       Band       SNDR, -6 dBFS  Spread (dB)  Peak over level
   ======  =========  =============  ===========  ===============
   32      320 kHz    54.85          0.35         57.01
   64      160 kHz    68.34          0.37         68.87
   128     80 kHz     75.64          0.44         79.91
   256     40 kHz     79.27          0.66         84.04
   ======  =========  =============  ===========  ===============

   theta_drop_db was 0.005 (the seeds' own differences spread by 0.70 dB),
   alias_rejection_db 46.26, dc_mean_pos and dc_mean_neg 0.40168 and
   -0.40162 (spread 0.00026), v1 and v2 peaks 0.498 and 0.326 V, the
   largest stable level -1 dBFS and the recovery 17 clocks. At R = 128
   the model reads 0.6 dB above the 74 to 75 dB expected from 34.5 uV of
   noise, since the schematic at 27 C has 29.2 uV in 160 kHz and 21.5 uV
   in 80 kHz.

CPU time of the 8-seed model
   The run above took 219 s of CPU in its block runs and 44 s in the
   model. The single-seed model of the previous commit, run the same way
   on an archive of that commit and beside the same load (about 17 jobs
   on 8 cores), took 226 s and 47 s. By parts, on that load: one
   single-seed record of 2^16 points 3.5 s in the previous model, and in
   this one 6.4 to 9.4 s for 8 seeds, 11.9 s for the 12 levels of the
   sweep with 8 seeds each, and 3.2 s for the alias pair. The first
   vectorised version took 8.4 s a record, a fifth of it in the jitter's Taylor
   series evaluated clock by clock (Horner's rule); a product with the
   powers of each clock's jitter is six times faster and agrees to
   4e-16.

Sensitivity to the printed digits
   ``make model-sensitivity MODEL_PARAMETERS=...`` (``extra/model_sensitivity.py``)
   moves each block parameter of a parameters.txt up by one unit in its
   last printed digit and prints how far the 8-seed means at -6 dBFS
   move, then every figure with all of them moved at once. Run on the
   parameters of the tt run above (3.3 minutes of CPU):

   ====================  =======  =======  =======  =======
   Change (dB)           R = 32   R = 64   R = 128  R = 256
   ====================  =======  =======  =======  =======
   rms over parameters   0.18     0.22     0.16     0.22
   largest               0.46     0.44     0.40     0.50
   ====================  =======  =======  =======  =======

   A parameter that leaves the bitstream as it was (v1_range and
   v2_range at -6 dBFS, an offset of 3e-19 V) moves nothing, and any
   other one gives a new draw. The rms matches two independent 8-seed
   means (0.37 dB per seed, so 0.19 dB for their difference), against
   about 0.5 dB for two single records. With every parameter moved at
   once, sndr_db moved by -0.21 dB, peak_sndr_db by +0.56 dB,
   theta_drop_db by -0.11 dB, alias_rejection_db by -0.02 dB and the dc
   means by at most 0.00012. The largest stable level went from -1 to
   -2 dBFS and the recovery from 17 to 21 clocks, since both sit at the
   loop's overload edge, where a seed that overloads drags the mean.
   The comparator's hysteresis, printed as 0, was not moved.

Cd2 fault with the 8-seed model
   The planted fault ``tests/faults/cd2_half_size.patch``, applied with
   ``patch -p1`` to a scratch copy of the tree and run as above, gave
   gain2_dac 0.0997 and sndr_db 48.22 (spread 0.46) at tt, so the sndr
   row misses by 14 dB; theta_sensitivity (4.39 dB) and peak_sndr
   (48.72 dB) miss too.

Failures on the way
   The overload recovery takes the v1 and v2 span of a 2^12-point
   -6 dBFS run, and a record that short has too few bins for a tone
   inside 40 kHz, so the first version stopped. The reference run keeps
   its tone near 40 kHz (45 kHz, 9 cycles).

   With the tone's phase drawn by each seed, the unstable-loop test
   (b2 at half) found one seed whose -6 dBFS span already fills both clip
   levels, so the overload looked recovered after one clock. The figure
   is left out unless every seed recovers, and the test now asks for
   that.

   The first test of the flicker shaping compared 2 to 10 kHz (25 bins a
   seed, 8 seeds) with 100 to 500 kHz and read 12 % low by chance. It now
   compares 1 to 40 kHz, where a factor of 2 in fc moves the ratio by
   50 %.

Not run
   The model bench on the extracted int1, at the other CI corners and at
   the crossings (``make model-crossings``) was not run with the 8-seed
   model, nor ``make plots`` into ``doc``; the plot script was run once
   into a scratch folder with the tt run above. The datasheet still
   shows the single-seed figures.

Power-down
----------

``pd`` (active high, asynchronous) turns the modulator off for the
microcontroller's sleep. In the bias block XMDP takes vbp to vdd and XMDN
vbn to vss, and XMS1's gate moves from vss to pd, so the start-up leg is
cut while XMDS holds st low. Each OTA's gate rails go to their off rails
through minimum regular-Vt switches (in OTA2 ib and vbpc to vdd, vbcm and
vbnc to vss). OTA2's CMFB node needs no switch of its own, because the
reset joins cm2o to vbcm. In the comparator pd sets both synchroniser
stages asynchronously, so rsti rises whatever rst does, and NOR gates in
place of Xcs0 and Xck1 stop the clock at the block's edge. The clock
generator's first gate (Xb1) is now a NAND with pdb, which freezes the
phases in phase 1, where the cap DAC holds vcm. With rsti high the RZ DAC
sits at vcm and both integrators are in reset, so no reference current
flows.

On release the start-up leg restarts the bias in about 0.1 us. cm1,
which XMDCM holds at vdd in power-down, is the last node to settle.

The two benches run on the schematic of every block (``signoff sim
signoff/skycid.toml BENCH --corner C --schematic``). pd_current takes its
operating point with pd high, so the 100 nF reference decoupling starts
charged and the sources see the settled current at once. It then averages
each source over eight clock periods and fails the run if a fallback
operating point left the references part-charged. A negative current is
one that the source sinks.

=========  ======  ========  ========  ========  ========  =========
Corner     Temp.   vdd       vrefp     vrefn     vcm       Figure
=========  ======  ========  ========  ========  ========  =========
tt         27 C    32.8 nA   -2.0 pA   2.0 pA    -6.8 nA   0.0328 uA
slow_cold  -40 C   1.46 nA   -1.3 pA   2.0 pA    16 pA     0.0015 uA
fast_hot   85 C    9.43 uA   -6.1 pA   19.7 pA   -2.27 uA  9.43 uA
=========  ======  ========  ========  ========  ========  =========

wake lets pd fall with rst high and the clock stopped. The figure is the
time until ib1 and ib2 stay within 2 % and cm1 and cm2 within 10 mV of
their final values, which are the means of the last microsecond of a
10 us run. ``benches/wake_post.py`` fails the run if any of them moved
by more than a fifth of its band in the last 3 us.

=========  ========  ========  ==============
Corner     -40 C     85 C      Slowest node
=========  ========  ========  ==============
tt         0.506 us  0.438 us  cm1
slow_cold  0.670 us  0.567 us  cm1
fast_hot   0.385 us  0.332 us  cm1
=========  ========  ========  ==============

Each pd_current run took about 14 s of CPU and each wake run about 14 s
(two temperatures in 25 to 31 s), with every block a schematic. Neither
bench was run on the extracted int1.

No OTA2 switch left a current path
   A planted fault in OTA2 was tried first. Left out one at a time on
   scratch copies, the four switches moved pd_current at tt
   from 33.0 nA to at most 33.6 nA (the vbcm switch). OTA2 draws all its
   current through ib2, and the bias block already starves that line, so
   each switch only fixes a node's level. The planted fault
   (``tests/faults/flipflop_clock_gate_missing.patch``) instead puts back
   the plain inverter at the comparator's flip-flop clock input, where an
   omission does leave a current path. That gives 4.88 uA at tt against
   the 1 uA of pd_current_typical. On the same kind of scratch copies,
   Xcs0 ungated alone gave 0.45 uA, both comparator inputs ungated 5.34 uA
   and the clock generator's Xb1 ungated 30.0 uA.

Start-up leg in power-down
   XMS1 is always on in operation (0.3 to 0.96 uA). Holding st low alone
   would have left it at full current, and leaving st free lets XMS3 pull
   vbp against XMDP. Its gate now sits on pd. The context lines of
   ``tests/faults/startup_gate_on_vss.patch`` were brought up to date, and
   that fault still takes bias_startup to 0.0003, 0.00001 and 0.044 uA at
   tt, slow_cold and fast_hot.

pd_current close to its bound at fast_hot
   At fast_hot, 85 C, pd_current reads 9.43 uA against 10 uA. From an
   operating point of the same deck, XM5P and XM5N leak 1.12 uA each into
   the outputs, which the reset switches hold at vcm, so the vcm source
   takes 2.27 uA. The rzdac's vcm-switch driver Xgd leaks 1.0 uA and the
   rest is the logic of the comparator and the clock generator, about
   0.4 uA for each of the clock generator's large drivers. The logic stays
   powered in pd, so only a power switch in its supply would cut this.
   At tt the whole figure is 33 nA.

Ringing in the wake bench's ammeters
   With trapezoidal integration the bias line currents alternated between
   9.0 and 10.9 uA at every 20 ns step, about a steady 9.98 uA. The wake
   deck uses Gear integration, and the currents read 9.977 uA flat.

Loop timing with the gated clock inputs
   With Xck1 and Xb1 as two-input gates, loop_delay at fast_hot moved by
   under 10 ps, rzw_after_db went from 60.3 to 54.7 ps at 85 C (63.5 ps
   at -40 C either way) and sample_margin from 0.615 to 0.608 ns. The
   NOR at Xck1 charges ckbf through two PMOS in series, so the flip-flop
   opens later against the replica than with the inverter. Its PMOS went
   from 6 to 9 um. On the merged netlist of the extracted int1 at
   fast_hot (``signoff sim signoff/skycid.toml loop_delay --corner
   fast_hot --at temp=-40,85``) rzw_after_db read 63.5 / 54.7 ps (-40 /
   85 C) with 6 um, 62.4 / 63.5 ps with 9 um and 63.9 / 59.2 ps with
   12 um, and the least sample margin 0.609, 0.599 and 0.596 ns.

Runs of the power-down work outside CI
   XRS moved from w = 2 um, a width Magic does not extract, to 2.85 um at
   l = 57.5 um. By hand at tt, 58 mV across each resistor gave 6.694 and
   6.693 kohm, and the bias block delivered 9.976 and 9.978 uA.

   Every existing short bench was run once at tt with ``--schematic``
   before and after the change, both in scratch folders. dc ran after the
   change only, since before it the top level did not match int1's ports.

   ============  ===========================  ==================  ==================
   Bench         Figure                       Before              After
   ============  ===========================  ==================  ==================
   loop_delay    delay_ns                     25.179 to 25.218    25.180 to 25.220
   loop_delay    sample_margin_ns (least)     0.861               0.851
   int1_loop     ugbw_mhz                     93.37 to 103.55     93.36 to 103.60
   int1_loop     pm_deg, cm_pm_deg (least)    79.69, 70.32        79.69, 70.32
   int1_noise    noise_uv                     32.51               32.51
   int2_loop     pm_deg, cm_pm_deg (least)    77.52, 77.69        77.53, 77.70
   bias_startup  iref_ua (least)              8.816               8.820
   dc            error_fs (worst), power_mw                       0.0005, 1.798
   model         sndr_db, theta_drop_db                           68.34, 0.005
   ============  ===========================  ==================  ==================

   In the dc run the means were 0.40000 and -0.40048. bias_startup read
   6.790 and 11.544 uA before and 6.781 and 11.569 uA after at slow_cold
   and fast_hot. ``benches/sine.sp`` was run for its first microsecond
   only, which showed the bitstream running after reset.

   A copy of the sine deck cut to 1.4 us, with pd high from 0.6 to 1.0 us
   while rst stayed low, checked pd in mid-conversion at tt. From 1 ns
   after pd rose, rzw stayed below 0.3 mV, rsti above 1.79 V and bs at 0.
   After pd fell, rsti fell at 1.075 us, two falling clock edges later,
   and the bitstream ran again.

int1 with merged fingers and its power-down row
-----------------------------------------------

Magic extracts every finger as a device of its own, so the extracted int1
held about 190 MOS against 55 in the schematic, and each dc run spent most
of its time evaluating them. ``layout/merge_fingers.py`` reads Magic's
netlist of int1 (``signoff extract extra/int1_magic.toml int1``, since renamed
``extra/magic.toml``, a
configuration outside ``signoff/`` because signoff refuses to extract a cell
whose ``extracted`` file is still missing) and the schematic. It groups the
fingers by model, length, gate, bulk and the pair of diffusion nets, and
writes each group as the schematic's devices of that group, with the
schematic's w and nf and the group's drain and source areas shared out by
width. Dummies, which the schematic does not have, stay as one device of
all their fingers, and every wiring capacitor, MIM unit and resistor
segment is copied as Magic wrote it. A group whose width differs from the
schematic's by more than 1 %, a finger count that differs, or a schematic
device with no fingers stops the script. ``make netlists`` writes
``build/merged/int1.spice``, and both configurations take it through the
``extracted`` key, which signoff accepts only if it matches the schematic
and holds at least half of Magic's capacitance. int1's 229 extracted
devices become 45 MOS, 18 resistor segments and 16 MIM units, with all
221 wiring capacitors (1897 fF).

The mismatch of a merged device follows the schematic's device, one draw
per device, where Magic's netlist drew once per finger. That is how the
schematic and the layout are meant to match.

Power-down row
   int1's eight power-down devices (``spice/int1.spice``, XMD*) are drawn
   in one row above the PMOS ring (``power_down`` in ``layout/int1.py``).
   Each pull-up PMOS sits at the top of a met3 riser of the net it parks
   (cmo, x1, ib on the axis, x2), in an n-well bridged to the ring's, with
   its source on the ring's vdd side. The pull-downs of vbn and vbo and the
   pd inverter's NMOS stand to the right on their own p-tap, which a met3
   riser ties to the NMOS ring. pdb runs on met2 over the PMOS gates, pd
   under the NMOS gates, and the pd port is labelled there. The cell grew
   from 195.6 to 198.75 um in height (152.25 um wide). KLayout's and
   Magic's DRC and the LVS match passed on the first drawing
   (``signoff run signoff/int1.toml --only drc,lvs``).

   int1_loop on the merged netlist of the redrawn int1 (``signoff sim
   signoff/skycid.toml int1_loop --corner tt,slow_cold,fast_hot``):

   =========  =====  =========  ======  =========
   Corner     Temp.  UGBW MHz   PM deg  CM PM deg
   =========  =====  =========  ======  =========
   tt         -40 C  97.54      83.15   68.59
   tt         85 C   88.06      78.91   68.10
   slow_cold  -40 C  67.95      89.56   71.61
   slow_cold  85 C   66.78      85.75   70.68
   fast_hot   -40 C  133.49     74.76   64.88
   fast_hot   85 C   113.12     71.22   65.85
   =========  =====  =========  ======  =========

   The merged netlist of the int1 without power-down devices had given
   97.55 / 88.12 MHz and 83.22 / 78.97 degrees at tt, and Magic's own
   netlist 97.70 / 88.26 MHz and 83.28 / 79.02 degrees, so the merge moves
   the loop by under 0.2 % and the power-down devices by less.

CPU of the dc bench before and after the merge
   ``signoff sim signoff/skycid.toml dc --corner tt -j 6`` (the tt run and
   its five mismatch samples), on the commit before the power-down work,
   once with Magic's netlist and once with the merged one, side by side on
   a machine loaded with about 17 jobs on 8 cores: 4582 s of CPU (bash
   ``times``, 76.4 minutes, 32 minutes of wall time) with Magic's netlist
   and 3415 s (56.9 minutes, 29 minutes of wall time) with the merged
   one, 25 % less. The tt means were 0.40048 / -0.40000 and 0.40000 /
   -0.40048, and the power 1.7979 and 1.7978 mW. Over the five samples the
   worst error was 0.0077 FS with Magic's netlist and 0.0034 FS with the
   merged one, since the mismatch is now drawn per device.

Power-down benches on the extracted int1
   ``signoff sim signoff/skycid.toml pd_current wake --corner
   tt,slow_cold,fast_hot -j 8`` on the merged netlist of the redrawn int1
   gave pd_current 0.0328, 0.0015 and 9.427 uA at tt, slow_cold and
   fast_hot, and wake 0.530 / 0.454, 0.699 / 0.587 and 0.404 / 0.345 us
   (-40 / 85 C), within 0.03 us of the schematic's. The nine runs took
   106 s of CPU in all, about 12 s a run.

CPU of the whole CI run
   ``.ci/run`` on a clean clone of commit 32976f1 (CI=true, no HOME,
   nothing else running on the eight cores) took 1703 s of wall time
   (``make check`` 1696 s) and 142.9 CPU-minutes by bash ``times`` (141 min
   35 s user and 1 min 19 s system in its children). The spec stage of
   ``signoff/skycid.toml`` took 1124 s, with each dc run 10 minutes (file
   times of its run folder), and the faults 428 s. The model bench took
   226 to 259 s of CPU in its block runs and 36 to 45 s in the model a
   corner, against 385 to 408 s and 67 to 82 s in the clean-clone run of
   the single-seed model on Magic's netlist. The Cd2 fault reran the model
   bench at all three corners. It now aims at sndr_typical, a copy of the
   sndr row at tt alone (51.4 dB under the fault against 62). The
   clean-clone ``.ci/run`` of that commit (cdf6ff0) took 1505 s of wall
   time (``make check`` 1497 s, faults 219 s) and 133.9 CPU-minutes
   (132 min 40 s user, 1 min 13 s system), with every figure as before.

Peak SNDR with 8 seeds
   The stretch row peak_sndr (68 dB, gates nothing) reads 69.18, 67.91 and
   67.91 dB at tt, slow_cold and fast_hot as the peak of the 8-seed mean
   curve, on the extracted int1, and misses by 0.1 dB at the two extreme
   corners. At fast_hot the mean curve peaks at the -6 dBFS point itself.
   With one seed the row had read 67.49 dB at slow_cold and 68.38 dB at
   fast_hot, so the single records scattered either side of the mean.

   The bench now also prints the seeds' spread at the level where the mean
   curve peaks (peak_sndr_std_db, and peak_sndr_osrR_std_db for each R).
   ``model.figures`` run by hand on the parameters.txt of each corner of
   the clean-clone run of 83f03bc gave the same peaks and spreads of 0.42,
   0.48 and 0.43 dB at tt, slow_cold and fast_hot for R = 64 (0.21 to
   1.04 dB over the other ratios).


Stage 2 and the bias drawn
--------------------------

The device shapes that ``layout/int1.py`` drew (MOS with fingers, dummies
and contacts, res_high_po segments, MIM units, taps, rings, vias, labels
and the wiring helpers) moved to ``layout/devices.py``, which every block
script imports. ``tests/test_layout.py`` draws int1 with the script as it
stood before the move (commit 937a382, read from git) and with today's,
and XORs the two GDS files layer by layer in KLayout: no shape and no
label differs.

``extra/magic.toml`` lists every drawn block for Magic's extraction, and
``make netlists`` extracts and merges each block in the Makefile's
``BLOCKS`` list. Every bench of ``signoff/skycid.toml`` simulates the
merged extractions of int1, int2, capdac and bias. The rzdac, comparator
and clock generator are still schematics.

Bias
   ``layout/bias.py`` draws the eight 27.5/1.5 um NMOS (XMO1, XMS2, XM2A,
   XM2B, XM1, XM2C, XM2D, XMO2) in one row in a p-tap ring, each as an
   island of two fingers at one spacing, so that XM1 in the middle sees the
   same neighbours as the XM2 units. XRS stands beside them as four 2.85 um
   segments with a shorted dummy at each end, the small switches above, and
   in an n-tap ring XMS1, XM3 and XM4 (ABBA, four fingers each) and the pd
   inverter's PMOS. 60.75 by 32.5 um. The start-up node st is labelled.

   Four segments of 57.5/4 um read 6967 ohm against 6539 ohm for the one
   resistor of the schematic, 6.5 % high, since each segment brings its own
   contact heads (about 115 ohm at 2.85 um). The segments are 13.41 um
   long, 6537 ohm at 27 C, and the schematic's XRS became XRSA to XRSD of
   the same length. The schematic's iref moved by +0.35 % at -40 C and
   +0.75 % at 85 C (tt), from the heads' temperature coefficient.

   The first floorplan put XMDI's gate stub on XRSB's upper met1 head,
   which would have shorted pd to the resistor. The switch row and the pd
   line were raised above the heads before the first build.

   bias_startup read XMS1's current through a device probe, which an
   extraction renumbers away. It now prints the start-up node
   (``startup_node_v``). XMS1's current, read once with the old probe on
   the schematic (``signoff sim signoff/skycid.toml bias_startup --corner
   tt``, then slow_cold and fast_hot, ``--schematic``), was 0.578 / 0.532,
   0.314 / 0.300 and 0.964 / 0.850 uA at -40 / 85 C, the same after either
   ramp. On the drawn bias st sits at 1.7 to 3.9 mV once the core runs, and
   iref at 6.83 to 14.05 uA (``signoff sim signoff/skycid.toml
   bias_startup --corner tt,slow_cold,fast_hot``).

   The start-up fault now ties XMS3's gate to its source in the layout too.
   On the drawn bias it fails bias_startup at -40 C only (1.5 nA at tt
   after the 1 us ramp, 0.05 and 0.1 nA at slow_cold); at 85 C and at
   fast_hot the core starts on leakage alone.

Capacitive DAC
   ``layout/capdac.py`` draws the s2p half left of the axis and mirrors it.
   Cd2 sits on the bottom edge as dummy, Cd2p, Cd2n, dummy: four 6.92 um
   units of the same orientation as int2's array, at an 8.52 um pitch, so
   that the macro can abut them to it. The dummies have both plates on vss;
   Magic extracts them as vss-to-vss units and netgen drops them as
   shorted. A p-tap ring holds the NMOS row, an n-tap ring the PMOS row,
   and met3 risers between paired switches carry bp, vcm, tp, s2p and the
   gates. 35.4 by 38.0 um.

   The first DRC run flagged the top plate's via3 landing 0.33 um above the
   unit's bottom plate (capm.2b_a, capm.11); it moved to 1.48 um above the
   unit. Implant and lvtn windows of neighbouring devices stood closer than
   their spacing, so each pair or row now has one window. The bp riser
   started at a fixed height, which a smaller unit would have left
   floating; it now starts from the drawn plate, so the half-size fault
   still matches its schematic.

   The row on the capdac alone (``benches/capdac_alone.py``) steps dec
   between 0 and 1 with ideal phases and holds s2p and s2n at vcm through
   ideal sources. The charge of a DAC step is the difference between the
   charges that p2 delivers for the two decisions, so a steady injection
   offset (0.6 fC at tt, 0.9 fC at slow_cold) cancels. Cd2 is the MIM unit
   that the p2 switch reaches, valued by a kit unit of the same size
   stepped in the same deck, plus every capacitor that Magic puts between
   its two plates (4.51 fF). Taken one decision at a time against Cd2 times
   0.4 V, the charges read 1.019 and 0.991 at tt and about 1.022 and 0.984
   at slow_cold, which is the offset, not Cd2.

Second integrator
   ``layout/int2.py`` draws the P half (s2p, o2n) once and mirrors it,
   87.4 by 88.7 um. The switch bank lies at the bottom, NMOS in a p-tap
   ring and PMOS in an n-tap ring, each transmission gate between two
   risers that it shares with its neighbours. Above it, Cs2 and Ci2 form a
   3 by 2 array of 6.92 um units a side, Cs2 in the middle column between
   the Ci2 units, inside a ring of dummy strips on vss. Each side's Cs2 and
   Ci2 share a centroid and the halves mirror each other, but the four
   groups are not all centred on the array's middle. CC2 and Cr sit
   outside the array, mirrored. s2p and s2n run on met4 either side of the
   axis, o2 on met3 spines at x = +-30.8 um, far from the o1 risers at
   +-16.2 um. OTA2 sits on top, its pair one B-A-A-B device with dummy
   ends on the axis. Every device's nf in ``spice/int2.spice`` now equals
   its drawn fingers, and the four wire-load capacitors are gone.

   The first LVS run left foldn and foldp unmatched: the fold risers were
   drawn in the mirrored half with one drop height, but the pair is one
   centred device whose two fold bars lie at different heights, so the
   right-hand riser missed its bar. Both risers are now drawn in the top
   cell, each dropping on its own bar.

   DRC then flagged capm.2b, capm.2b_a and capm.11 (16, 16 and 382 hits):
   bottom plates of different nets stood 0.6 um apart and risers 0.8 to
   1.0 um from MIMs, where the rules ask for 1.2 um between bottom plates
   and 1.34 um from a MIM to other met3. Units of different nets are now
   1.6 um apart and every foreign riser 1.4 um clear, which widened the
   block by 4 um. The same spacing cleared m4.5ab, met4.5b and m3.3cd
   (metal next to plates wider than 3 um). A two-finger switch whose riser
   pitch fell to 2.1 um broke m2.2 and now gets 2.8 um, the minimum
   power-down PMOS stood 0.37 um apart (psdm.1) and now 0.67 um, and
   risers that ended 0.8 um under the bottom dummy strips (capm.11) were
   cleared by moving the array up 0.7 um.

   OTA2's phase margin on the block alone (``signoff/int2.toml``, capdac
   load as two kit MIM units, the comparator's input pair as two gates):
   79.5, 91.5 and 76.1 degrees at tt, slow_cold and fast_hot on the
   extracted layout, against 78.0, 91.1 and 73.9 on the schematic.
   int2_loop and int2_alone now share ``benches/int2_loop.inc`` and differ
   only in the blocks or stand-ins around int2.

Layout slips that the copy never redrew
   Each block's configuration first ended SIGNOFF FAIL on its faults
   check alone: ``make gds`` drew only the blocks in the Makefile's
   ``BLOCKS`` list, which did not name the new block yet, so the fault's
   copy kept the unpatched GDS and LVS still matched ("no item of lvs went
   from pass to fail"). Each block joined ``BLOCKS`` as it was drawn, and
   the same runs then caught every slip.

Stage-2 leak from a free decay
   The model took stage 2's leak from the 20-clock least-squares fit of
   the clocked stage-2 run, in which the leak is one of four terms and is
   resolved only to about 0.1 % a clock. It read negative (-0.0014 to
   -0.0019 a clock at tt), as if v2 grew by itself. The model bench now
   runs a decay of its own (``benches/model/decay.sp``): int2 reset, one
   clock of v1 = 0.4 V, which leaves v2 near 0.2 V, then 64 clocks of
   v1 = 0. The leak is the least squares of v2[k] = (1 - leak2) v2[k - 1] +
   offset over those clocks. The clocked fit keeps gain2_in and gain2_dac,
   with the leak fixed at the decay's value, and prints its own free leak
   as ``leak2_fit``.

   The first decay deck kept the comparator on o2 as the clocked run has
   it. With v2 of one sign the comparator decided the same way every clock,
   and its kickback added a steady 0.18 mV a clock to v2, which the fit
   could barely tell from the leak (it gave leak2 = +0.0051 with a 1.25 mV
   offset). Without the comparator the decay is clean: at tt the offset is
   3 uV a clock and the fit's residual 0.4 uV rms (10 uV at slow_cold,
   0.9 uV at fast_hot). The run takes 21 s of CPU a corner.

   Model bench on the schematic int2 (``signoff sim signoff/skycid.toml
   model --corner tt``, then slow_cold and fast_hot, int1 and bias
   extracted):

   =========  ========  =========  ============  ========  =========
   Corner     leak2     leak2_fit  stage2_ratio  sndr_db   peak dB
   =========  ========  =========  ============  ========  =========
   tt         +0.00186  -0.00144   0.9985        67.96     69.02
   slow_cold  +0.00181  -0.00070   1.0016        66.84     68.26
   fast_hot   +0.00170  -0.00044   0.9904        68.10     68.10
   =========  ========  =========  ============  ========  =========

   The leak is positive at every corner, about 0.18 % a clock, which is
   what OTA2's gain of about 50 dB gives with the summing node's
   capacitance. With it the model's peak SNDR rose by 0.2 to 0.35 dB at
   the extreme corners against the fitted negative leak.

Peak SNDR, three attempts with the model alone
   The stretch row peak_sndr (68 dB) read 67.9 dB at slow_cold and
   fast_hot with the fitted leak. Three changes were tried with the model
   alone on the parameters of the runs above (``make peak-sndr-attempts``,
   ``extra/peak_sndr_attempts.py``, levels -9 to -2 dBFS, mean of 8 seeds):

   ============================  ============  ============  ============
   Attempt                       tt            slow_cold     fast_hot
   ============================  ============  ============  ============
   as measured                   69.02 +-0.32  68.25 +-0.44  68.10 +-0.44
   Cd2 +10 % (ratio x0.91)       68.68 +-0.35  67.93 +-0.43  69.16 +-0.44
   Cd2 -10 % (ratio x1.11)       69.15 +-0.60  68.63 +-0.45  67.70 +-0.55
   no comparator hysteresis      69.02 +-0.32  68.25 +-0.32  68.10 +-0.44
   OTA2 gain x10 (leak / 10)     69.16 +-0.26  68.39 +-0.36  68.08 +-0.36
   ============================  ============  ============  ============

   The ratio a2 b1 / b2 trades one extreme corner against the other, since
   the RC spread already takes it to 0.36 at slow_cold and 0.57 at
   fast_hot, so the nominal stays. The comparator's hysteresis is zero
   within the ramp's resolution at these corners, so removing it changes
   nothing. Ten times OTA2's gain gains 0.1 dB at most. None of the three
   is taken. With the measured leak the row is met at every corner, by
   0.1 dB at fast_hot, inside one seed's spread. On the drawn int2, capdac
   and bias the clean-clone CI run of fef2c78 reads 69.09, 68.30 and
   68.06 dB (spreads 0.32, 0.25 and 0.33 dB), so ``signoff/pending`` holds
   no item for it, but a record on another machine can fall below 68 dB
   at fast_hot.

Rows to watch on the drawn stage 2
   ``signoff run signoff/skycid.toml`` on the working tree with all four
   blocks drawn (SIGNOFF PASS; the figures quoted here are the same in the
   clean-clone run of the README): OTA1's UGBW at
   slow_cold, 85 C is 67.24 MHz against 66.78 MHz before int2, capdac and
   bias were drawn (the bias current there rose by 0.75 % with the split
   XRS; the two effects were not separated). int2_loop's margins are 77.1 degrees
   differential and 82.3 degrees common mode at worst (73.3 and 76.5 on the
   schematic). The power at tt rose from 1.799 to 1.826 mW.

   stage2_ratio reads 0.989, 0.998 and 0.984 at tt, slow_cold and
   fast_hot, against 0.9985, 1.0016 and 0.9904 with the schematic int2 and
   capdac, so it keeps 0.45 % at fast_hot. Magic adds plate-to-plate wiring
   of 4.85 fF to each Cs2 unit, 5.78 fF to each Ci2 unit and 4.51 fF to each
   Cd2 unit, which alone takes Cd2/Cs2 0.34 % low and Cs2/Ci2 0.9 % low
   (gain2_in reads 0.497 against 0.502). The rest of the fall, and the
   lower figure at fast_hot that the schematic shows too, was not traced.
   The fixes at hand would change the unit or the orientation of Cd2 or
   Cs2, which the matching forbids, so the drawn blocks stay as they are.

CPU of the dc bench before and after the extractions
   ``signoff sim signoff/skycid.toml dc --corner tt --samples 0 -j 1``
   (one run, +0.4 and -0.4 FS, transients to 7.36 us), on a machine with
   little else running: 199 s of CPU (3 min 19 s of wall time) with int1
   alone drawn, and 222 s (3 min 43 s) with int1, int2, capdac and bias
   drawn, 12 % more. The transients end 11 ns after the window's last edge
   in place of 7.6 us, 3 % shorter. The whole ``signoff run
   signoff/skycid.toml`` on the working tree took 11 min 20 s of wall time
   and 58.7 CPU-minutes (``/usr/bin/time``), with dc's eight runs side by
   side taking about 4 min 20 s of wall time each, and the four block
   configurations 5 to 11 s each.

   ``.ci/run`` on a clean clone of fef2c78 (CI=true, no HOME, a PATH of
   the system's directories alone, nothing else running on the eight
   cores) took 698 s of wall time (``make check`` 676 s) and 56.0
   CPU-minutes by bash ``times`` (55 min 6 s user, 58 s system), with
   every configuration at SIGNOFF PASS and all eight faults caught.

Two runs of one netlist
   The clean-clone run and the working-tree run above simulated the same
   merged netlists (byte for byte), yet slow_cold's timing run gave t_end
   = 49.939 ns in one and 49.9389 ns in the other, and the model's records
   at slow_cold parted: sndr 66.55 against 66.72 dB, peak SNDR 68.30
   against 68.18 dB, theta_drop 0.69 against 0.01 dB. dc's means differed
   by one weighted bit (0.00048 FS) at tt and fast_hot, and some mismatch
   samples by one or two. The working-tree run had started while int2's
   test bench was being split into ``benches/int2_loop.inc``, and its
   extractions were made by hand before ``make netlists`` remade them, so
   its inputs may not have been exactly those of the clone; the cause was
   not traced further. The README and the datasheet quote the clean-clone
   run.


The timing path drawn
---------------------

``layout/rzdac.py``, ``layout/comparator.py`` and ``layout/clockgen.py``
draw the last three blocks on ``layout/devices.py``, so every transistor
bench of ``signoff/skycid.toml`` now simulates the merged extractions of
all seven blocks. The logic stays hand-drawn transistor gates. The gates
that the finger merge reads are written out with plain sizes, because
``layout/merge_fingers.py`` cannot evaluate ``w={wn}``: the comparator
and the clock generator keep one subcircuit per gate size, the RZ DAC's
decode is written out flat. Every wire-load estimate is gone.

Logic PMOS at L = 0.18 um
   With the clock running and pd high, the modulator drew 9.47 uA at
   fast_hot. A copy of ``skycid.spice`` with a 0 V source in each block's
   supply split it: comparator 2.72 uA, clock generator 2.84 uA, int1
   2.36 uA (OTA1's output devices into vcm through the reset switches),
   RZ DAC 1.29 uA (Xgd), the rest below 0.2 uA. ``show m : id`` put almost
   all of the logic's share in off PMOS. A one-device deck at ff, 1.98 V,
   85 C gives the leakage of a 1 um pfet_01v8 against its on-current:

   ============  ===============  ===========
   Device        Off (nA per um)  On (uA per um)
   ============  ===============  ===========
   L = 0.15      80               323
   L = 0.16      28               300
   L = 0.18      5.4              254
   L = 0.20      1.1              223
   hvt, L 0.15   0.37             259
   ============  ===============  ===========

   The NMOS leaks 0.06 nA per um there. Every logic PMOS of the
   comparator, the clock generator and the RZ DAC's decode moved to L =
   0.18 um with 1.2 times its width, which keeps its drive. The hvt device
   would leak less again, but it loses 34 % of its drive at slow_cold
   against 20 % for L = 0.18. On the schematics pd_current at fast_hot
   fell to 2.68 uA, and loop_delay's rzw-after-db margin rose from 62 to
   86 ps at fast_hot. loop_delay's other rows, wake and the model at tt
   held (the other benches were not rerun on that version). Two groups went
   back to L = 0.15 later for the stage-2 ratio (below): the StrongARM's
   clock buffer and the clock generator's complement drivers.

   A pd-gated header on the logic supply was considered and neither
   built nor simulated. With the supply cut, the phases into int2 and the
   capdac would float low, so both sets of PMOS switches would turn on and
   short the references to vcm, and the flip-flop fault would no longer
   show in pd_current_typical, since the ungated clock would then drive
   gates with no supply behind them.

RZ DAC
   93.36 by 33.39 um. Rdac is drawn as int1's Rin row: four horizontal
   1.41 by 85.7 um segments (dummy, XRP, XRN, dummy), the dummies on vss.
   Above it a p-tap strip, the NMOS row, a channel of gate tracks, the
   PMOS row and an n-tap strip. The p half is drawn once and mirrored; each
   half's selp drives the other half's PMOS switch, so those two tracks
   cross on the axis. xp and xn carry 48.0 fF of wiring each. The
   finger counts went up (switches 4, 8, 4 and 16 fingers) to keep the rows
   low under the 93 um resistor row.

   The row on the block alone (``signoff/rzdac.toml``) holds s1p and s1n
   at vcm with ideal sources and divides each side's on-current by that of
   a bench-side kit unit with 0.4 V across it. The worst of the four sides
   and decisions reads 0.9939 to 0.9950 over the corners and both
   temperatures, since switch Ron takes about 0.6 %. The pulse width is
   24.29 to 24.57 ns against 24.41 for the ideal rzw pulse. A resistor
   drawn 1 % long (l = 86.56 um) was refused by LVS ("L=85.7 in the
   schematic and L=86.56 in the layout"), although ``signoff help drawn``
   says resistor bodies are not compared. With the netlist edited to 1 %
   long the row misses at 85 C at every corner (0.9843 to 0.9847) and
   passes at -40 C (about 0.9852); a resistor 0.8 % long passes both LVS
   and the row (0.9864). These were tried once by hand.

   KLayout's first DRC flagged via.2 where the two rzw inverters' gate
   stubs put vias 0.07 um apart; XGDP moved 0.22 um so that both share
   one via. A later nand with two 4 um fingers stood 0.53 um from its
   neighbour (nsdm.1) and moved 0.15 um.

Comparator
   62.0 by 52.7 um in three rows: the StrongARM with its clock buffer and
   the SR latch; the decision flip-flop beside the rzw replica with the
   window latch; the flip-flop clock and the reset synchroniser. The input
   pair is split A B T B A around the tail with dummies at both ends, the
   latch pairs, precharge devices and output buffers are mirrored about
   the tail, and xp/xn and outa/outb run on neighbouring tracks between
   vss shields. Extracted loads: outa and outb 15.6 and 15.5 fF, xp and xn
   10.5 and 10.7 fF.

   The first layout gave an rzw margin of 27 to 47 ps: the flip-flop's sa,
   q and qb carried about 10 fF of riser wiring against 4 fF in the
   replica. Each latch's feedback gate now sits beside its input gate and
   the db buffers come first, which moved db 120 ps earlier at slow_cold.
   Freezing the track plan then put outa beside xn and outb beside vss,
   more than 1 mV of offset, and db stopped toggling at the +-1 mV of the
   block bench; the vss shields fixed it. Two via2 cuts of one net's N and
   P risers merged 0.03 um apart, and one-pin tracks broke the met3 area
   rule; one via per net and a least track length fixed both. The first
   layout slip chosen also shorted outa to outb, which its description did
   not say, so the slip is now the precharge drain of XM7 on outb.

   The row on the block alone (``signoff/comparator.toml``): rzw at least
   60 ps after db, ideal clock and +-1 mV inputs, loads of the RZ DAC's
   and capdac's inputs and of the reset switches written as kit gates. In
   the clean-clone CI run of 257d168 it reads 84.9 ps at worst (fast_hot,
   85 C) and 93 to 148 ps elsewhere. The drawn latch still decides
   correctly at +-0.5 mV but not at +-0.25 mV (tt, -40 C, tried once by
   hand), and the model bench measures a comparator offset of 0.64 to
   0.82 mV on the drawn block against none on its schematic; the loop
   shapes it, and its source in the layout was not traced.

Clock generator
   64.36 by 25.7 um in two rows: the pd inverter, the clock nand and the
   delay chain below, phase 2's path above, drawn once and mirrored for
   phase 1. A mirror cannot cross the two feedback wires, so fb1 crosses
   the axis on met2 and fb2 on met4, with equal lengths and via stacks.
   The row on the block alone (``signoff/clockgen.toml``) is the smallest
   of the four node-sharing gaps (p1 falling to p2 rising, p1e to p2e, and
   the two of the other edge), each switch turning off at the later of its
   two gate edges and on at the earlier, into 52 kit transistors that
   stand for int2's and the capdac's switches. The four gaps differ by
   21 ps at most, so the two paths behave alike. Drawing lengthened the
   gaps (0.52 ns at fast_hot, -40 C with the wire-load estimates, 0.69 ns
   drawn), since the long feedback wire slows the feedback path. With the
   PMOS sizes of this step the row reads 0.749 ns at worst (fast_hot,
   -40 C, CI run of 257d168).

   The capdac's reference-select nand and nor gates switch their
   reference switches one gate delay after p2 and p2b, which shortens the
   reference-to-vcm gap at the p2-to-p1 edge by one gate delay. No bench
   measures that gap.

Loop delay on the drawn path
   With all three blocks drawn, loop_delay read 26.58 ns at slow_cold,
   -40 C, against 25.73 ns on their schematics and a limit of 26.9 ns.
   Probing the comparator and DAC nodes at the falling clock edge of
   edge 6 (slow_cold, -40 C) split the drawn path: clk to ckbf 0.21 ns,
   ckbf to ckf 0.31 ns (a 1 um NMOS into 45 fF of wiring), ckf to the
   slave latch 0.23 ns, then 0.28, 0.18, 0.11 and 0.13 ns to db, so clk to
   db took 1.44 ns against 0.76 ns on the schematic. rzw follows db by
   0.16 ns, and the DAC node crossed its midpoint 0.57 ns after rzw, 0.34
   ns later on the side whose NMOS reference switch turns on. Three
   changes were simulated on the merged netlists (``signoff sim
   signoff/skycid.toml loop_delay --corner slow_cold,fast_hot``):

   =====================================  ==========  ================
   Change                                 slow_cold   rzw after db
   =====================================  ==========  ================
   none                                   26.58 ns    106 ps
   Xck2 at 3/10.8 um (ckf driver)         26.38 ns    72 ps
   Xgc and Xgd doubled (vcm release)      26.60 ns    109 ps
   Xge/Xgf 3/10.8, nand NMOS 8 um         26.36 ns    101 ps
   =====================================  ==========  ================

   A stronger ckf driver speeds the replica more than the flip-flop and
   takes the rzw margin to 72 ps, so it was not taken. Releasing the vcm
   switches sooner gains nothing, because the reference switch is the
   later edge. The RZ DAC's decode now has 8 um series NMOS in its nands
   and 3/10.8 um inverters on the NMOS switch gates, so that both sides of
   the pulse start together, and loop_delay reads at most 26.36 ns.

Stage-2 ratio on the drawn timing path
   With the comparator and the clock generator drawn, stage2_ratio read
   0.9788 at fast_hot (0.9845 in the last run with their schematics), so
   the row failed. The stage-2 run holds int2, the capdac, the clock
   generator and the comparator on o2, with v1 and the decisions from the
   bench, so only the clock generator's phases and the comparator's
   kickback changed. Model runs at fast_hot alone (``signoff sim
   signoff/skycid.toml model --corner fast_hot``) on copies that differ
   in one block:

   ===============================================  ============
   Blocks in the stage-2 run                        stage2_ratio
   ===============================================  ============
   both drawn                                       0.9788
   clock generator as before (L = 0.15 schematic)   0.9795
   clock generator schematic at L = 0.18            0.9827
   comparator schematic at L = 0.18                 0.9798
   no comparator on o2                              0.9734
   ===============================================  ============

   Without the comparator the DAC gain is 2.7 % under its capacitor-ratio
   value at fast_hot, and the kickback of the comparator's decision onto
   o2 brings part of it back, so the row's margin has rested on the
   kickback and on the phase edges. The cause of the 2.7 % was not
   traced. Three changes were made to recover the row:

   1. The StrongARM's clock buffer (Xcs0 to Xcs3) back at L = 0.15, which
      restores the latch's clock edge and its kickback: 0.9821 with the
      comparator's schematic, 0.9796 drawn. Taken; power-down rises by
      about 0.5 uA.
   2. The capdac's top-plate switches on the early phases p1e and p2e,
      as int2's Cs2 has them: 0.9441. Not taken.
   3. The clock generator's output drivers back at L = 0.15: 0.9834 with
      both ck_inv2 and ck_inv3, 0.9822 with the complement drivers
      (ck_inv2) alone, 0.9811 with the phase drivers (ck_inv3) alone,
      0.9809 with both at L = 0.16, and 0.9738 with both at L = 0.18 and
      1.25 times wider, so the figure follows neither drive nor edge rate
      in one direction. The complement drivers alone were taken (3.9 uA
      in power-down at fast_hot against 3.2 uA).

Power-down current on the drawn modulator
   pd_current at fast_hot reads 3.86 uA on the seven extractions
   (``signoff sim signoff/skycid.toml pd_current``), against 9.47 uA
   before, 2.71 uA with every logic PMOS at L = 0.18, and 3.24 uA once the
   StrongARM's clock buffer went back to L = 0.15 (that one on the
   comparator's schematic). The complement drivers
   of the clock generator at L = 0.15 add the rest. About 2.3 uA is still
   int1's output stage into vcm through the reset switches. wake, at
   every corner and both temperatures, reads 0.35 to 0.72 us as before.

The timing path's rows
   ``signoff/skycid.toml`` now holds three project rows on loop_delay,
   at every corner and at -40 and 85 C: rzw at least 60 ps after db,
   the end of the DAC pulse at least 0.3 ns before p1e falls, and the
   non-overlap of p1 and p2 at least 0.3 ns. On the drawn path they read
   at worst 106 ps, 0.67 ns and 0.88 ns, all at fast_hot, and the loop
   delay 25.36 to 26.36 ns.

CPU with seven extractions
   ``signoff sim signoff/skycid.toml dc --corner tt --samples 0 -j 1``
   (one run, +0.4 and -0.4 FS) took 267 s of CPU (285 s of wall time) on
   the seven merged extractions, with seven other simulations running on
   the eight cores, against 222 s with four blocks drawn on a quieter
   machine. ``.ci/run`` on a clean clone of 257d168 (CI=true, no HOME, a
   PATH of the system's directories alone) took 1217 s of wall time
   (``make check`` 1197 s) and 82.7 CPU-minutes by bash ``times`` (81 min
   35 s user, 1 min 9 s system), while the runs outside CI below shared
   the machine. Every configuration ended SIGNOFF PASS and all eleven
   faults were caught. The three new block configurations took seconds
   each. A second clean clone, of 7df92d1 (documents, and the gate stub
   of capdac.py and rzdac.py moved into devices.py with an empty XOR of
   both GDS), gave identical values in every configuration in 1132 s of
   wall time and 82.4 CPU-minutes (81 min 21 s user, 1 min 4 s system),
   again beside the runs outside CI. A third, of c8d3ca6, with nothing
   else running, gave identical values in 1068 s of wall time and 91.3
   CPU-minutes (90 min 2 s user, 1 min 13 s system); the cause of the
   higher CPU on the quiet machine was not traced.

   A clean clone of 49f9784 (documents only on top of those) passed on
   another host in 2325 s of wall time and 233.4 CPU-minutes (233 min
   27 s user, 1 min 40 s system), over the 150-minute budget. On that
   host, with nothing else running, the single dc run above took 496 s of
   CPU (498 s of wall time) against 222 to 267 s, so the host ran ngspice
   about twice as slowly. Only documents changed since c8d3ca6, so the
   rise comes from the host, and the 150-minute budget holds only on
   hosts as fast as the earlier ones.

DC gain on the drawn path
   dc's bitstream means at tt moved from 0.39952 / -0.40048 to 0.39663 /
   -0.39808, and the model's from 0.40192 to 0.39886, so the two still
   agree within 0.0022 FS. The RZ pulse is now 24.55 to 24.75 ns wide
   (loop_delay, both decisions, all corners) against 24.49 to 24.59 ns on
   the schematics of the timing path, and the DAC charge of each pulse
   grows with its width. The model's own timing run reads 24.51 ns at tt
   against 24.45 ns before. The rest of the shift (about 0.7 % in all)
   was not traced. dc_accuracy keeps 0.025 FS of its 0.03 FS.

Peak SNDR on the drawn path
   The peak SNDR stretch row reads 69.34, 68.11 and 67.84 dB at tt,
   slow_cold and fast_hot (spreads 0.37, 0.64 and 0.38 dB, CI run of
   257d168), so it misses by 0.16 dB at fast_hot, where it kept 0.06 dB
   with the timing path on its schematics. The three attempts of the last
   step (``make peak-sndr-attempts``) were not repeated on these
   parameters. The row gates nothing and stands in ``signoff/pending``.

The drawn modulator outside CI
   These runs took the seven merged extractions of 257d168 (a copy of the
   working tree, ``extra/crossings.toml``), with CI and each other
   sharing the eight cores.

   The short benches at the three crossings, at -40 and 85 C
   (``signoff sim extra/crossings.toml int1_loop int1_noise
   bias_startup``, then ``loop_delay int2_loop``, ``--corner
   fast_low_supply,slow_fast_passives,fast_slow_passives --at
   temp=-40,85``, the targets of ``make crossings``) and dc once per
   crossing (``--samples 0``): every row holds.

   ==============================  =======  ===========================  ============
   Figure (bench)                  Worst    Where                        Limit
   ==============================  =======  ===========================  ============
   delay_ns (loop_delay)           26.36    slow_fast_passives, 85 C     22.0 to 26.9
   \                               25.36    fast_slow_passives, -40 C
   sample_margin_ns (loop_delay)   0.67     fast_slow_passives, -40 C    >= 0.3
   rzw_after_db_ns (loop_delay)    0.106    fast_slow_passives, 85 C     >= 0.06
   gap_ns (loop_delay)             0.88     fast_slow_passives, -40 C    >= 0.3
   ugbw_mhz (int1_loop)            85.8     fast_slow_passives, 85 C     >= 60
   pm_deg (int1_loop)              71.7     fast_low_supply, 85 C        >= 60
   cm_pm_deg (int1_loop)           64.6     slow_fast_passives, 85 C     >= 45
   noise_uv (int1_noise)           34.3     fast_slow_passives, 85 C     <= 45
   pm_deg (int2_loop)              79.8     fast_slow_passives, 85 C     >= 60
   cm_pm_deg (int2_loop)           82.7     fast_slow_passives, -40 C    >= 45
   iref_ua (bias_startup)          8.77     fast_slow_passives, -40 C    >= 2
   error_fs (dc)                   0.0043   slow_fast_passives, -40 C    <= 0.03
   power_mw (dc)                   2.33     fast_slow_passives, 85 C
   ==============================  =======  ===========================  ============

   The timing path does not see the passives, so loop_delay at
   slow_fast_passives and fast_slow_passives reads as at slow_cold and
   fast_hot. dc took 261 s of CPU a run at the crossings.

   The mismatch runs at tt, -40 and 85 C (``signoff sim
   extra/crossings.toml loop_delay --corner tt --at temp=-40,85 --samples
   30``, and the same for int1_loop, the two halves of ``make mismatch``),
   30 samples beside each plain run: the loop delay spans 25.68 to
   25.82 ns (sigma 0.013 ns), the pulse end comes at least 0.93 ns before
   p1e falls, rzw at least 82 ps after db, the non-overlap gap is at least
   1.19 ns, and OTA1's UGBW spans 78.3 to 113.3 MHz (sigma 7.2 MHz at
   -40 C, 4.3 MHz at 85 C) with phase margins of at least 77.7 degrees
   differential and 67.4 degrees common mode. No sample misses a row.
   loop_delay's 62 runs took 3102 s of CPU, int1_loop's 584 s.

   The model bench at the crossings (``make model-crossings``):

   ==========================  ===============  ==================  ==================
   Figure                      fast_low_supply  slow_fast_passives  fast_slow_passives
   ==========================  ===============  ==================  ==================
   sndr_db                     68.03            67.56               66.32
   peak_sndr_db                68.03            67.56               67.77
   stage2_ratio                0.9746           0.9946              0.9833
   ==========================  ===============  ==================  ==================

   stage2_ratio misses its 0.98 at fast_low_supply, the crossing that
   nothing in CI visits, and stands in ``signoff/pending``; it is the
   figure that the three attempts above moved at fast_hot. The peak SNDR
   stretch row misses at two crossings.

   The 1024-clock sine transient at slow_fast_passives, -40 C (``make
   sine``, -6 dBFS, three tone cycles) took 1824 s of CPU (2134 s of wall
   time) on the seven extractions. OTA1's outputs swing up to 0.33 V and
   OTA2's up to 0.24 V from vcm, within the 0.45 V a side that both are
   sized for, and the bitstream follows the tone with a gain of 0.992.
   The rough SNDR from the 1024 decisions reads 49.9 dB, against 67.6 dB
   in the schematic run. A run of the same deck half an hour earlier, on
   the comparator's clock buffer and the clock generator's complement
   drivers at L = 0.18, read 44.2 dB with swings of 0.35 and 0.27 V. The
   same estimate on 32 model records of 1024 clocks with this crossing's
   block parameters (``make sine-spread``, ``extra/sine_record_spread.py``)
   spreads from 41.4 to 74.2 dB (mean 65.1 dB, sigma 8.0 dB), since the
   tone's window leaves few noise bins in the band, so one record cannot
   tell the drawn modulator from the schematic one. The 8-seed model
   SNDR at this crossing is 67.56 dB. A longer transient, which could,
   was not run.


   30 mismatch samples of dc at tt (``make mismatch-dc``, ``signoff sim
   extra/crossings.toml dc --corner tt --samples 30``): every sample holds
   dc_accuracy_mismatch. The worst error is 0.0087 FS (sample 25) against
   0.03 FS; each sample's worse of +0.4 and -0.4 FS averages 0.0046 FS
   with a spread of 0.0017 FS, and the means spread by 0.0025 and
   0.0030 FS (sigma) at +0.4 and -0.4 FS. The 31 runs took 8511 s of CPU
   (275 s a run) on the shared machine.
