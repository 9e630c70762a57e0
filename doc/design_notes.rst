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

Decks
-----

``$&`` cannot read a ``.param`` inside ``.control``, and a ``while``
counter is lost when ``op`` opens a new plot. Decks use ``let`` for such
values and ``repeat`` for loops.
