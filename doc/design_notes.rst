Design notes
============

Each entry is a design failure met on the way: what failed, the cause and
the fix. Figures name the run that gave them. All of them come from the
schematic (no block is drawn yet).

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

Decks
-----

``$&`` cannot read a ``.param`` inside ``.control``, and a ``while``
counter is lost when ``op`` opens a new plot. Decks use ``let`` for such
values and ``repeat`` for loops.

Runs outside CI
---------------

These runs were made once on the schematic, from scratch copies of the
benches, and are not repeated by CI.

dc at slow_cold without reset
   The dc bench with ``rst`` held low from the start gave means of 0.39712
   and -0.39663 (errors 0.0029 and 0.0034 FS). The first 22 decisions at
   +0.4 FS and 23 at -0.4 FS were all equal, since the integrators start
   at a rail, so the 16 settling clocks are not enough without reset. With
   reset, slow_cold gives 0.0043 FS at both inputs (``signoff run``).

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
