Design review
=============

The plan was read by reviewers who had no part in it, each working concrete
cases through it (headroom, range, stability and start-up at the worst
corner, the logic's sequences, CPU time). A second reading added R13 and
R14, and a third, of the crossings, the layout of int1, the model and the
decimator, added R15 to R19. A fourth, of the power-down and OSR modes,
the seeded model figures and the CPU of CI, added R20 to R24, and a fifth,
of the plan to draw every block, added R25 to R29. The table
keeps each finding with its failing case, how the design answers it, and
the run or test that shows the answer. Where that run is not built yet,
the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - c1 and b1 follow 1/(R C1) while a2 and b2 are capacitor ratios, so
       RC x0.78 at fast_hot takes a2 b1/b2 from 0.5 to 0.64, costs 3 dB of
       SQNR and pushes v1 and v2 to +-0.45 V a side.
     - serious
     - Nominal ratio 0.444 (c1 = b1 = 2/9, C1 = 5.493 pF), centred on the
       RC spread. Swing budgets of +-0.45 V a side. The model reads the
       corner's Rin, Rdac and C1 and clips both OTA outputs.
     - The model bench at every corner takes Rin, Rdac and C1 from its own
       runs and prints the peak swings of v1 and v2. ``make model-crossings`` and
       the sine transient (``make sine``) repeat it at the crossings (design
       notes).
   * - R2
     - Reading v(o1)/v(s1) with the loop closed measures C1's coupling, so
       a 38 MHz OTA reads 72 to 97 MHz and passes.
     - fatal
     - OTA gates on their own ports (a1, a2), joined to s1 and s2 at the
       top level. UGBW is read from v(o1)/v(a1) with the loop broken at a1,
       margins by Tian's double injection at the break.
     - ``tests/test_loop_macro.py`` runs the loop measurement (injection,
       ``wrdata`` files and ``benches/loop_post.py``) on a linear two-stage
       OTA macro and holds it to the solved circuit within 5 % and 3
       degrees.
   * - R3
     - int2_loop with frozen switches has no operating point, so its
       margins come from an amplifier at a rail.
     - fatal
     - A clocked transient settles the CMFB first, then 1 Gohm bench
       resistors hold the summing and CMFB nodes at their settled values
       for the AC runs.
     - int2_loop prints the output CM before and after, and the post
       script withholds the margins when they differ by more than 50 mV.
   * - R4
     - From an operating point OTA1 starts at a rail, and 16 clocks leave
       up to 0.007 FS of error at slow_cold.
     - serious
     - ``rst`` with a two-stage synchroniser released on a falling edge
       shorts C1 and Ci2, presets the CMFB capacitors, clears the latches
       and parks the DAC at vcm.
     - dc applies reset first. A dc run at slow_cold without reset (design
       notes) started with 22 equal decisions, against none with reset.
   * - R5
     - No corner budget for OTA1's UGBW. At ss and 85 C a weak-inversion
       pair on a strong-inversion bias gives 58.7 MHz from a 90 MHz design.
     - serious
     - Constant-gm bias in the pair's inversion region, MIM Miller
       capacitor, tt target of 95 MHz, sizing at ss, 1.62 V, 85 C.
     - int1_loop at every corner at -40 and 85 C.
   * - R6
     - Regular-Vt PMOS has no headroom at slow_cold and 1.62 V.
     - serious
     - NMOS lvt input pair with lvt PMOS in OTA1. Every switch passing vcm,
       v1 or vrefp is an lvt transmission gate or lvt PMOS.
     - dc and loop_delay at slow_cold. Each switch's Ron at slow_cold is
       written beside the device.
   * - R7
     - Bench source impedances were left out of the DC budget. 1 kohm at a
       reference costs 5 % of gain.
     - minor
     - Benches drive inputs, references and clock through 50 ohm, with the
       references decoupled on the bench.
     - dc prints ``vrefp_droop_mv`` and ``vrefn_droop_mv``.
   * - R8
     - Budget arithmetic (jitter total, noise sum, OTA1 noise gain of 3).
     - minor
     - Budgets restated.
     - int1_noise at every corner at 85 C. dc mismatch samples.
   * - R9
     - The sample margin was set against ``rzw`` instead of the DAC node.
     - minor
     - The margin runs from the DAC node's 50 % point to the fall of p1e.
     - loop_delay prints ``sample_margin_ns`` for both decisions, and the
       project row pulse_end_margin holds it at 0.3 ns or more.
   * - R10
     - bias_startup's bar of 2 uA passes even if the start-up leg stays on.
     - minor
     - None in the limits. The bench also prints the start-up leg current.
     - bias_startup prints ``startup_node_v``, the start-up node st, which
       sits at 1.7 to 3.9 mV once the core runs (XMS3 off) on the drawn
       bias. XMS1's current, 0.30 to 0.96 uA on the schematic, is recorded
       in the design notes, since an extraction renumbers the devices that a
       probe would name.
   * - R11
     - No bench covers overload and recovery.
     - minor
     - The model reports the maximum stable input and the recovery.
     - The model bench prints ``largest_stable_dbfs`` and
       ``recovery_clocks`` at every corner, and ``make model-crossings``
       at the crossings (design notes, datasheet).
   * - R12
     - A dc run takes minutes of CPU, and a fault aimed at dc repeats it at
       every corner.
     - minor
     - Faults aim at short benches, and dc saves few nodes.
     - CI log of each landing. The design notes record the CPU time of one
       dc run per corner.
   * - R13
     - Common-mode injection at a1 meets the path from the outputs through
       C1 to the input pair, not the CMFB loop, which never passes a1. A
       CMFB with 10 degrees of margin can read above 45.
     - serious
     - The CMFB control node of each OTA is split into two ports (cm1o and
       cm1i, cm2o and cm2i) joined at the top level, and cm_pm_deg is taken
       by injection there with the differential loop closed.
     - int1_loop and int2_loop inject at the CMFB break. Injection at a1
       was run once and never crossed unity gain (design notes).
   * - R14
     - Breaking the loop at a1 leaves OTA1's own gate capacitance off s1,
       so the output pole moves up and the UGBW reads about 12 % high.
     - serious
     - For ugbw_mhz, s1p and s1n also carry the gates of a second,
       identically biased OTA1.
     - int1_loop's ugbw measurement includes the second int1. The gates
       moved the UGBW by less than 2 % in this design (design notes).
   * - R15
     - Written per half circuit, the model's outer loop is positive: stage 1
       inverts and stage 2 adds, which the circuit undoes by crossing C1,
       Ci2 and Cs2. Coded that way, +0.4 FS sticks the decisions at -1.
     - serious
     - The model is written in differential quantities (v1 = o1p - o1n,
       v2 = o2p - o2n), where both integrators are non-inverting as in the
       prototype, and states each sign once.
     - ``tests/test_model.py`` holds +0.4 and -0.4 FS DC to within 0.02 of
       the input (and a flipped DAC sign away from it), and the goal
       ``model_agreement_fs`` holds the model's dc_mean rows against the
       transistors'.
   * - R16
     - A 19-bit sinc3 by 64 cannot hold positive full scale: a constant
       bs = 1 gives +2^18, which wraps to -2^18.
     - serious
     - 20-bit registers and data[19:0].
     - The decimator bench's constant-one and constant-zero streams must
       read +262144 and -262144. A 19-bit copy read +2^18 as -2^18 there
       (design notes).
   * - R17
     - Once int1 is drawn, every bench simulates its extracted netlist, so
       a planted fault in ``spice/int1.spice`` reaches no simulation and
       passes.
     - serious
     - The circuit fault sits in a block that stays schematic: the bias
       block's start-up device with its gate on vss
       (``tests/faults/startup_gate_on_vss.patch``, caught by
       bias_startup at -40 C), and Cd2 of the cap DAC drawn at half size
       (``tests/faults/cd2_half_size.patch``, caught by the model's sndr
       row). The layout fault is a patch to ``layout/int1.py`` built with
       ``make gds``.
     - The fault lists of ``signoff run`` on ``signoff/skycid.toml`` and
       ``signoff/int1.toml``.
   * - R18
     - The crossings put each passive extreme at its milder temperature.
       Low passives at -40 C give RC x0.737 (a2 b1/b2 = 0.603) and high
       passives at 85 C give x1.312 (0.339), and no run visited either.
     - serious
     - Every crossing runs its short benches at -40 and 85 C, and the sine
       transient at slow_fast_passives runs at -40 C. The model runs at
       the crossings too.
     - ``make crossings``, ``make sine`` and ``make model-crossings``
       (``extra/crossings.toml``), recorded in the design notes.
   * - R19
     - A 1024-clock transient of the whole modulator needs about 32
       minutes of CPU, past the 30 minutes that a run may take by default,
       so it would be killed.
     - minor
     - The sine bench sets ``minutes = 60``.
     - The log of ``make sine``, recorded in the design notes.
   * - R20
     - 25-bit decimator registers cannot hold positive full scale at
       R = 256: a constant bs = 1 gives +2^24, which wraps to -2^24, and
       the shifted word reads -2^22 (R16 again, 3 log2 R + 1 bits).
     - serious
     - 26-bit registers (3 log2 R + 2, the same rule that gives 20 bits at
       R = 64). data[23:0] and the shifts of 7, 4, 1 and -2 bits stay.
     - The decimator bench runs the constant-one and constant-zero streams,
       with every other stream, in all four modes against the direct-form
       FIR of that R (decimator_tb).
   * - R21
     - The CPU baseline of CI came from one quiet machine. On slower
       machines the same run may cost about 200 CPU-minutes before the
       power-down benches and the seeded model are added.
     - serious
     - ``.ci/run`` prints its CPU time. int1 is simulated from Magic's
       extraction with each device's fingers merged back into the
       schematic's devices (``layout/merge_fingers.py``, signoff's
       ``extracted`` key), before any bench was added. Each new bench has an
       allotment: a power-down bench under a CPU-minute a run, the seeded
       model under twice its former time.
     - The CPU line of ``.ci/run`` on a clean clone, recorded in the README
       and the design notes with the dc bench's CPU before and after the
       merge.
   * - R22
     - Once bias and capdac are drawn, ``startup_gate_on_vss.patch`` and
       ``cd2_half_size.patch`` patch schematics that no bench simulates, so
       both faults pass and CI fails on that landing. After every block is
       drawn no block stays schematic for the power-down fault either.
     - serious
     - When a block is drawn, its circuit fault becomes one patch that
       changes ``spice/BLOCK.spice`` and ``layout/BLOCK.py`` the same way,
       built with ``make gds``, so LVS still matches and the named row
       fails.
     - ``startup_gate_on_vss.patch`` and ``cd2_half_size.patch`` now
       change both files of the drawn bias and capdac and are built with
       ``make netlists`` (R25). The fault list of ``signoff run
       signoff/skycid.toml`` shows both caught. The power-down fault stays
       in the comparator, which is still a schematic, and moves with it
       when the timing path is drawn.
   * - R23
     - A single white input density understates the noise in narrow bands,
       since flicker falls slowly with the band (about 28 uV in 80 kHz and
       23.5 uV in 40 kHz against 34.5 uV in 160 kHz), so the expected
       78 dB at OSR 128 is high.
     - minor
     - Expect 74 to 75 dB at OSR 128. int1_noise also prints the noise to
       80 kHz and 40 kHz, and the model takes a white plus 1/f input noise
       from the model bench's noise run.
     - The model bench's SNDR for each OSR beside int1_noise's band
       integrals (design notes, datasheet).
   * - R24
     - With rsti high the StrongARM stops, but the comparator's clock
       buffer, the flip-flop clocks and the rzw replica still toggle, about
       4.5 uA at 20.48 MHz against the 1 uA allowed in power-down.
     - minor
     - pd gates the clock in the first gate of every clock input (the
       comparator's StrongARM and flip-flop clock inputs, the clock
       generator's input buffer).
     - pd_current_typical and pd_current with the clock running. The
       flip-flop fault (Xck1's pd input tied to clk) patches the drawn
       comparator's schematic and layout alike and fails
       pd_current_typical.
   * - R25
     - A circuit fault rebuilt with ``make gds`` never reaches the
       simulation once its block is simulated from a merged extraction.
       The fault's copy keeps the old ``build/merged/BLOCK.spice``, signoff
       finds that it no longer matches the patched schematic, and voids the
       run, which is no catch.
     - serious
     - Circuit faults take ``build = "make netlists"`` (every drawn block's
       GDS, Magic's extraction and the finger merge). Layout slips that only
       LVS must catch keep ``make gds``.
     - The fault list of ``signoff run signoff/skycid.toml``: the start-up,
       Cd2 and flip-flop faults, each in a drawn block, fail bias_startup,
       sndr_typical and pd_current_typical. Each block's configuration
       catches its layout slip by LVS.
   * - R26
     - bias_startup read XMS1's current through a device probe, which finds
       no vector in an extraction, so every run of the drawn bias would be
       void.
     - serious
     - Benches probe nets. bias_startup prints the start-up node st,
       labelled in ``layout/bias.py``. XMS1's current was recorded once on
       the schematic.
     - bias_startup on the drawn bias at every corner and both
       temperatures, in ``signoff/skycid.toml`` and ``signoff/bias.toml``.
   * - R27
     - A capdac row held against a schematic 100 fF unit reads about 1.04
       on a correct layout, since Magic counts a unit's fringe twice. An
       rzdac row on the pulse width passes a resistor of the wrong length.
       Neither sees the stage-2 ratios that shape the noise.
     - serious
     - The capdac row divides the charge per DAC step by (vrefp - vrefn)
       times Cd2 as extracted, read from the netlist that signoff
       simulates. The project row stage2_ratio holds gain2_dac / gain2_in
       within 2 % of Cd2 (vrefp - vrefn) / Cs2 at every corner. The rzdac
       row is the DAC's on-current against a bench-side kit unit.
     - capdac_charge in ``signoff/capdac.toml``, stage2_ratio in
       ``signoff/skycid.toml`` and rzdac_current in ``signoff/rzdac.toml``.
       A resistor drawn 1 % long was tried once by hand: LVS refused it,
       and with the netlist edited to that length the rzdac row missed at
       85 C and passed at -40 C (design notes).
   * - R28
     - A clock-generator row on p1e to p2 measures the outermost edges,
       while the gaps that keep switches from shorting a node are shorter.
       No CI corner is fast at -40 C, where the rzw-after-db margin is
       thinnest.
     - serious
     - The clockgen row is the smallest of the four node-sharing gaps with
       int2's and the capdac's gate loads as stand-ins. The comparator's
       and the clock generator's rows run at -40 and 85 C.
     - clockgen_gap in ``signoff/clockgen.toml`` and comparator_rzw_margin
       in ``signoff/comparator.toml``, both at every corner at -40 and
       85 C, and the project rows rzw_after_db and nonoverlap_gap on
       loop_delay in ``signoff/skycid.toml``.
   * - R29
     - Step 4 printed 125 to 143 CPU-minutes on the slower machines
       against 150, so a small growth of dc spends the room.
     - serious
     - dc's transients end 11 ns after the window's last edge (7.36 us in
       place of 7.6 us). The new block rows are short (seconds a corner)
       and run at the corners' own temperatures where a locked row already
       covers both. dc's CPU is timed before and after the extractions.
     - The CPU line of ``.ci/run`` on a clean clone, and dc's CPU per run
       with four and with seven blocks extracted, in the README and the
       design notes.
   * - R30
     - The datasheet left the load on bs and the clock's duty cycle open,
       and gave the model's overload recovery as the circuit's.
     - minor
     - Pins and operating conditions bound both. The row is marked as the
       model's.
     - None, documents only.
