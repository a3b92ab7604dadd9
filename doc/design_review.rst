Design review
=============

The plan of Ennead-Loop was reviewed against the specification and the
locked rows before any circuit was drawn, and again after the first cut.
The failing cases come from hand calculation, from runs of the scaling
script's ideal and built loops (R1, R6, R8, R15) and from short transistor
runs of the first cut (R10 to R12, R15, R17), and the plan carries each
fix. The last column names the test or run that covers the finding and
gives its result so far. A result says which run produced it and whether it
comes from the model, the schematic or the extracted first integrator.

Rows R1 to R7 and C1 to C2 come from the review of the plan. Rows R8, R10
and R12 come from the review of the first cut. Rows R14 to R17 and R19 come
from a later reading of the verification plan against CI's limit of 120
minutes, after a run that passed it had landed nothing. Rows R9, R11, R18,
R20 and R21 come with the corner and layout work. Rows R22 and R24 come from a
review of the drawn first integrator, and R23 and R25 from the same review
wait for the wider trim banks. R13, the power bench's
cost, has no line of its own, since R14 carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test and result so far
   * - R1
     - With the SR latch driving the DAC, each DAC edge moves by the
       comparator's resolution time. The spread enters the first integrator
       unshaped, and a time constant of 200 ps costs about 12 dB.
     - Blocks sndr_tt and sndr_tran
     - A flop clocked td after the comparator clock retimes the latch and
       drives the DAC. The scaling includes td.
     - The comp bench fits τ at 34 ps (tt) and 65 ps (ss_cold), with at
       least 4.27 ns of resolve margin. The sndr bench reads a DAC edge
       spread of 1.6 to 4.0 ps against CLK over the three corners. Met
       (CI run at 8ab127f, schematic).
   * - R2
     - The ideal loop places the first state 6% under the int1_peak limit,
       and loop delay, OTA lag and tone choice eat that margin.
     - Blocks int1_peak and int2_peak
     - The scaling script simulates the loop as built and scales on the
       worst peak over five tones and four start phases, at the stable limit
       and at -3 dBFS.
     - ``make drs`` prints the peaks per tone with the delays off and on
       (model). With trim code 6 everywhere the first state reached 0.80 V
       at ff_hot (CI run at 8ab127f). At the nearest codes the swing bench
       with mismatch reads 0.49 to 0.60 V for the first state and 0.21 to
       0.38 V for the second over the three corners (CI run at fb5ba48,
       schematic), and 0.50 to 0.58 V and 0.20 to 0.40 V with the first
       integrator extracted (CI run at 7a9331d). Met.
   * - R3
     - Both integrators invert, so straight feedforward wiring makes k1
       negative and the loop oscillates, while the density bench still
       reads 0.70.
     - Blocks every loop row
     - Rf1 is crossed from OUT1N to QP and from OUT1P to QN.
     - The signs bench reads the loop-filter zero at 472 to 721 kHz and
       -107 to -109° at 5 MHz, and the density bench reads 0.695 to 0.699.
       Met (CI run at 8ab127f, schematic).
   * - R4
     - A running clock on every sequencer flop draws about 2 µA in power-down
       before any leakage.
     - Blocks ipd
     - Only the two synchroniser flops and a dlclkp clock gate see CLK in
       power-down. The comparator clock and the td line are gated by CK_EN.
     - The power bench runs with CLK running and IREF off. The clock's
       share, from a third macro with CLK stopped, is 0.18 µA at tt and
       0.28 µA at ff_hot, of 0.77 µA in all, with the sequencer's cells
       from the kit's netlists. Met (CI run at 8ab127f, schematic).
   * - R5
     - A floating second-stage gate in power-down can hold a state that
       draws about 20 µA through the reset switches and Rin.
     - Blocks ipd
     - Switches pull each OTA's first-stage outputs, each CMFB control node
       and every mirror gate to the rail that turns off what they drive.
     - The power bench starts the first-stage outputs at 0 V and at VDD in
       two macros. They read 0.772 and 0.772 µA at ff_hot, averaged over
       edges 30 to 40. Met (CI run at 8ab127f, schematic).
   * - R6
     - One 4096-bit record at one tone spreads by 2.4 dB and hides the
       harmonics above 6.7 kHz, so it cannot judge 74 dB.
     - Degrades the margin of the sndr rows
     - The sndr bench takes 8192 bits at 3.125 kHz (bin 5), which keeps HD2
       and HD3 in band.
     - ``make drs`` reads 75.7 to 83.0 dB (median 79.8 dB) over 16
       records of 8192 bits against 80.6 dB over 65536 bits (model). The
       transistor loop reads 83.6 dB at tt at the nearest trim codes (CI
       run at fb5ba48, schematic). With the first integrator extracted it
       reads 76.75 dB, and four input phases at tt read 76.75 to 82.61 dB
       on the extraction against 79.24 to 81.50 dB on the schematic
       (CI run at 7a9331d and ``signoff sim`` runs outside CI).
   * - R7
     - The whole macro costs about 0.9 CPU-seconds a period, and the planned
       runs would need 540 CPU-minutes.
     - Blocks the 30-minute aim
     - The swing and sndr benches drive ``loop`` without the sequencer,
       whose outputs are static while the loop converts.
     - The README lists the cost of every bench at every corner. See R14
       for the whole run.
   * - C1
     - Nothing generated VCM and it was not a pin, so every bench drove it
       from a source. An unswitched 100 kΩ divider would also draw 9.9 µA in
       power-down.
     - Blocks ipd and the use of the macro
     - BIAS contains a VCM divider switched off by EN_B and decoupled by a
       MIM capacitor. Its current is part of the active budget.
     - The wake bench reads 0.99 to 1.43 µs against the project row of
       2.34 µs. The wake and power benches run the whole macro with the
       divider in place. Met (CI run at 8ab127f, schematic).
   * - C2
     - A CK_EN raised by a falling-edge flop after the release count gives
       its first decision at edge 13, so READY at edge 44 would expose the
       32nd decision.
     - Exposes a blanked bit
     - CK_EN rises in the CLK-low phase before edge 12, so the decisions at
       edges 12 to 43 are the 32 blanked bits and READY rises at edge 44.
     - The logic bench counts the comparator decisions on the model with
       the sequencer's RTL. At nine phases of EN, after EN dropped at
       32 points of the wake-up and after CLK stopped in power-down, the
       decisions fall at edges 12 to 43, 32 of them come before the first
       bit sampled with READY high, and READY rises 45 to 46 periods after
       EN. logic_bench reads 0 failed checks of 476 in the testbench and
       22 in the reset test, and the planted READY_CYCLE of 43 gives 182
       (clean-clone CI run at 1b6c6be, model with RTL). Met.
   * - R8
     - The first-state peak over 512 bits of one tone from one start is
       chaotic. The scaling script's built loop at -3 dBFS and 10 kHz spans
       0.49 to 0.61 V over 32 start phases, so a model right in every
       parameter can miss the transistors by 10% by chance.
     - Blocks model_agree
     - Compare on the same input and the same bits. The transistor run's
       input and bit sequence are replayed through the model's
       first-integrator equation, and the closed-loop spread is printed
       beside it.
     - The model bench replays the transistor ``loop`` on the swing bench's
       stimulus through the model's first-integrator equation, with tau1
       at the code, OTA1's gain and pole and the DAC's delay and level
       from the block runs. model_agree reads 2.20, 0.11 and 0.50% at tt,
       ss_cold and ff_hot, against 10%, with the replayed state 5.0 to
       8.0 mV rms from the transistors' over the window. The model's own
       closed loop on the same stimulus reads 0.534, 0.513 and 0.516 V
       against the transistors' 0.531, 0.500 and 0.527 V (printed, not
       judged). A test holds the replay's equation to the SystemVerilog
       model within 5.8 µV over 544 DAC edges. Met (model bench in ``make
       sweep`` at bfc8c67, first integrator extracted, and model).
   * - R9
     - The ota1 bench opens the differential loop at the summing nodes and
       the common-mode loop between CMSENSE and CMGATE. A flat extraction
       of int1 joins each pair into one net, so the rows would fail unrun
       or simulate the schematic while labelled extracted.
     - Blocks ota1_gain and ota1_pm on the extraction
     - The amplifier core ``ota1_core`` and the network ``int1_rc`` are
       drawn as two leaves, with the summing nodes, CMSENSE and CMGATE as
       their ports. Both configurations list the leaves with their layout
       keys, and ``int1``, ``ota1``, ``loop`` and ``ennead`` stay .include
       files that join them.
     - In the clean-clone CI run at 4d1f07d the run decks of the ota1,
       swing, density, sndr, signs, wake and power benches hold
       ``int1_rc`` and ``ota1_core`` as Magic extracted them, in every
       run folder, and no run.sp holds a copy of either (cells.spice and
       run.sp of each run, searched). ota1_pm reads 71.6°, 67.5° and 64.5° at
       tt, ss_cold and ff_hot in ``signoff/int1.toml`` on the extraction.
       Met.
   * - R10
     - The sum node sees Rf1 and Rf2 in parallel with their own
       capacitance, which the kit's resistor model leaves without its
       sidewall. Counted in full, the pole is 3.1 ns at tt and 3.9 ns at
       ss_cold against the 2 ns that the scaling assumes, and the first
       state grows.
     - Degrades the int1_peak margin
     - ffsum carries the resistors' sidewall capacitance. Rf1 and Rf2 are
       0.65 of their first-cut values at the same ratio, so the weights, C1
       and C2 stay. The scaling carries the worst pole over the corners and
       crossings, 2.04 ns at the fast, high-RC crossing, as 2.1 ns, and
       finds the same peaks and values as with 2 ns (model, ``make drs``).
     - The sumpole bench reads 1.49, 1.81 and 1.18 ns at tt, ss_cold and
       ff_hot (``signoff sim`` at e908e44, schematic), and row sum_pole
       holds the pole under 2.1 ns in CI.
   * - R11
     - td is mostly the ramp of a poly resistor and a MIM capacitor, and CI
       pairs fast devices with low passives only. With fast devices at
       1.98 V and 85 °C and high passives the comp bench read 8.36 ns
       against 7.8 ns (the cells of 87aa000, schematic).
     - Blocks comp_td at a crossing
     - The ramp resistor is 32 µm long instead of 37 µm. The configuration
       ``signoff/kept_crossings.toml`` holds comp_td at that crossing, and
       ``make signoff`` runs it.
     - ``signoff run signoff/kept_crossings.toml`` passes with td at
       7.34 ns in 33 to 35 s. With slow devices and low passives the resolve
       margin reads 1.68 ns. At the locked corners td reads 4.47 to
       6.31 ns and the resolve margin 3.67 to 4.11 ns (``make crossings``
       at cb502e4 and ``signoff sim`` with the change of 2de2c3b,
       schematic). Met.
   * - R12
     - The opened common-mode loop of OTA2 has a right-half-plane pole at
       ss_cold, and the ota2 bench reads its margin from a wrapped phase,
       which is no stability test.
     - The check reads a wrong figure
     - The ota2 bench also closes the common-mode loop and steps its
       reference by 10 mV. Row ota2_cm_overshoot holds the overshoot under
       23%, that of a second-order loop with 45° of margin.
     - The overshoot reads 12.4, 14.3 and 10.7% at tt, ss_cold and ff_hot,
       and the output settles within 1% in 495, 966 and 372 ns (printed).
       Met (``signoff sim`` at e908e44, schematic).
   * - R14
     - The first cut's CI run took 73 minutes and 403 CPU-minutes on 8
       cores. The density bench ran the whole macro in 15 runs, and the
       power bench four macros for 101 periods. With the trim search and a
       drawn first integrator added, the run was still going at CI's limit
       of 120 minutes, so nothing landed.
     - Nothing lands
     - The density bench drives ``loop`` on the sequencer's schedule. The
       power bench keeps three powered-down macros over 41 periods. Active
       current comes from the wake bench. The sndr runs start first and set
       the length, and the run must end at most 10 minutes after the last
       of them, with at most 1.8 times their CPU time. The comp, power and
       wake benches run at larger maximum steps, each checked against the
       old step at every corner.
     - The clean-clone ``.ci/run`` at 8ab4bda took 58.6 minutes on 8 cores
       and 297 CPU-minutes, 1.76 times the CPU time of its sndr runs. On a
       machine where the sndr runs took 120 CPU-minutes the run at 19b57d4
       used 1.90 times their CPU time, and the comp, power and wake benches
       then got larger maximum steps. The clean-clone ``.ci/run`` at 8ab127f
       took 36.0 minutes and 172 CPU-minutes, 1.67 times the 103 CPU-minutes
       of its sndr runs, and it ended 16 s after the last of them. The run
       at 660f665 used 1.73 times its sndr runs' CPU time in 39.6 minutes.
       With the trim codes, the sumpole bench and the OTA2 step the run at
       fb5ba48 took 36.7 minutes and 177 CPU-minutes, 1.70 times the 104
       CPU-minutes of its sndr runs, and ended 45 s after the last of them.
       With the first integrator extracted the run at e8c6011 took 42.1
       minutes and 204.1 CPU-minutes, 1.68 times the 121.7 CPU-minutes of
       its sndr runs, and ended 3 s after the last of them. Met (README cost
       table, see R18).
   * - R15
     - A 4096-bit record at -3 dBFS and 6.25 kHz spreads so widely that a
       sound loop reads under 74 dB by chance. The
       scaling script's built loop reads 70.2 to 84.4 dB (median 78.2 dB)
       over 48 start phases with 4096 bits at 6.25 kHz, against 75.7 to
       84.7 dB (median 79.9 dB) with 8192 bits at 3.125 kHz (model,
       ``python3 -m model.drs --records 48 --record-bits 4096`` and
       ``8192``).
     - Blocks sndr_tran
     - The sndr record stays at 8192 bits at 3.125 kHz, and the run is
       fitted to its length instead.
     - sndr_tran reads 83.6, 81.8 and 80.3 dB at tt, ss_cold and ff_hot at
       the nearest trim codes (CI run at fb5ba48, schematic), and 76.75,
       82.48 and 80.32 dB with the first integrator extracted (CI run at
       7a9331d). Met.
   * - R16
     - Row iactive read the power bench's active macro. With that macro
       taken out of the power bench no bench prints the figure, and the row
       fails unrun.
     - Fails iactive
     - The row reads ``wake.iactive_ma``, the macro's own supply current
       over the 32 whole periods after READY, input at 0.4 of full scale.
     - iactive reads 0.401 mA at tt (0.378 at ss_cold and 0.418 at ff_hot
       are printed too). Met (CI run at 8ab127f, schematic).
   * - R17
     - With density on ``loop``, a slip where the sequencer meets the loop,
       such as RST and CK_EN swapped, leaves the integrators in reset while
       READY still rises and DOUT follows BIT. Every loop bench drives those
       pins from sources and reads its usual figures.
     - Hides a whole-circuit fault
     - The wake bench converts at 0.4 of full scale for 32 bits after
       READY. Project rows hold the ones density of DOUT between 0.6 and
       0.8 and the count of bits where DOUT differs from BIT at 0.
     - dout_density reads 0.719 (23 ones in 32 bits) and dout_errors 0 at
       every corner. Met (CI run at 8ab127f, schematic).
   * - R18
     - The CPU budget counted the benches alone. The fault reruns, the
       crossing configuration, synthesis, pytest and the drawn block's DRC,
       LVS and extraction come on top, and the extraction puts every drawn
       finger and dummy into every loop bench. A fixed budget in minutes
       does not hold from one machine to the next.
     - Fails the budget
     - The budget is relative to the three sndr runs. With the first
       integrator extracted a run ends at most 10 minutes after them, in
       under 90 minutes, with at most 1.9 times their CPU time. The leaves
       are drawn with one dummy at each end of a row and fingers as wide as
       the matching allows, and the extracted loop may cost at most 25% more
       per period than the schematic. ``signoff/int1.toml`` and
       ``signoff/kept_crossings.toml`` run beside ``signoff/ennead.toml`` on
       one core each.
     - ``make loop-cost`` at 5ae0eb6 reads 0.20 to 0.21 CPU-seconds a
       period on the leaves' schematic and 0.22 to 0.24 on their
       extraction, 14% more (three pairs of runs at tt, one core). The
       clean-clone ``.ci/run`` at e8c6011 took 42.1 minutes and 204.1
       CPU-minutes, 1.68 times the 121.7 CPU-minutes of its sndr runs, and
       ended 3 s after the last of them. The drawn block's DRC, LVS,
       extraction, ota1 bench and planted fault were done in its first
       two minutes. With the model the budget is 2.1 times the sndr runs
       in under 95 minutes. The model bench costs 267 to 279 s a corner,
       199 s of it the replay's transistor run, and its planted fault
       reruns it at every corner, 286 s of wall time after the benches
       together with the OTA2 fault. The clean-clone ``.ci/run`` at
       310792b took 58.8 minutes and 283.7 CPU-minutes, 1.83 times the
       154.7 CPU-minutes of its sndr runs, and ended 7.1 minutes after the
       last of them. With the logic and flow benches and the sequencer's
       fault the clean-clone ``.ci/run`` at 1b6c6be took 65.4 minutes and
       283.6 CPU-minutes, 1.81 times the 156.9 CPU-minutes of its sndr
       runs, and ended 8.4 minutes after the last of them. The three fault
       reruns share the cores after the benches, so the model bench's third
       corner waits for the first two, and the reruns took 502 s. Met.
   * - R19
     - A sndr time-out of twice its run, 116 minutes for the 58-minute runs
       of the CI run at 8ab4bda, outlasts CI's own limit. A stalled run
       would then stop CI before its own failure is reported.
     - Nothing lands
     - The sndr bench gets 85 minutes on the schematic and 95 with the
       first integrator extracted. Every other bench gets about twice its
       measured run.
     - The bench table in the sign-off configuration. The sndr runs took
       55 to 58 minutes in the CI run at 8ab4bda, 33 to 36 minutes in the
       one at 8ab127f and 40 to 42 minutes with the first integrator
       extracted in the one at e8c6011, against 95 minutes.
   * - R20
     - The planted Miller fault edited cells/ota1.spice. Once the amplifier
       core has a layout key every bench simulates its extraction, so the
       patched schematic changes nothing and the fault passes.
     - Fails the faults check
     - The same slip, the Miller capacitors crossed to the opposite
       outputs, is planted in OTA2, which stays a schematic, and aimed at
       ota2_pm. The drawn block has a layout fault of its own, the last
       P-side Rdac segment strapped to SUMP in layout/int1.py, which LVS in
       ``signoff/int1.toml`` catches.
     - With the OTA2 patch applied to a copy, the ota2 bench reads 9.1°,
       10.9° and 5.0° at tt, ss_cold and ff_hot (``signoff sim`` at
       d317348, schematic).
   * - R21
     - The trim bank reaches 0.78 to 1.32 of Cnom. Fast devices at 1.98 V
       and 85 °C with high passives put the RC at 1.309 of nominal, 2.5%
       above code 0. Slow devices at -40 °C with low passives put it at
       0.735, 2.6% below code 15.
     - Degrades the int1_peak margin at a crossing
     - None in the circuit. The Crossings page records the code and RC
       error at each crossing with the swing bench's peaks.
     - The replicas read more spread than the plan's figures. With the
       first integrator's bank in drawn units, fast devices and high
       passives leave both integrators at code 0 with 8.6% and 11.5% of RC
       error, and slow devices and low passives at code 15 with -10.7% and
       -3.7%. The first state peaks at 0.477 and 0.673 V there, against
       0.68 V, and the second at 0.191 and 0.523 V (``make crossings`` at
       7a9331d, schematic with the drawn unit capacitors, nominal sample).
       Before the units, the same crossings left -5.4% on the first
       integrator and its state peaked at 0.544 V (at 57606fe). The
       shortfall stays open as trim_range on the pending list, since no
       SNDR run covers the crossings.
   * - R22
     - The ota1, ota2 and signs benches held trim code 6 at every corner,
       while ff_hot converts at codes 14 and 12 and ss_cold at 1 and 0 or
       1. The open banks hang their wiring on the outputs, so the code
       moves the margins, and the rows were judged at a code no corner
       uses.
     - The check reads a wrong figure
     - The three benches read the RC replicas and set the nearest codes as
       the converting benches do, and print them. ``make trim-ends`` runs
       them with both codes held at 0 and at 15 at every corner.
     - At the nearest codes (6 and 5, 1 and 1, 14 and 12) ota1_pm reads
       71.6°, 69.5° and 63.6° and ota2_pm 73.2°, 83.9° and 64.1° at tt,
       ss_cold and ff_hot, and every row on the three benches is met
       (clean-clone CI run at 310792b, extracted first integrator where
       the bench holds it). At codes 0 and 15 every margin holds, the lowest
       being OTA1's 63.6° at ff_hot at code 15. The loop-filter zero reads
       959 kHz at ff_hot at code 0, over its 900 kHz limit, where the code
       leaves 40% of RC error and no calibration picks it (``make
       trim-ends`` at 7570287, page OTA margins at the ends of the trim
       range). Met at the corners' codes.
   * - R24
     - At tt the extracted loop read 76.75, 81.28, 79.01 and 82.61 dB over
       four input phases, a 6 dB spread against the 2.75 dB by which the
       one CI record clears 74 dB.
     - Degrades the margin of sndr_tran
     - The locked transistor rows stay as they are. The binding SNDR row
       stands on the model's 65536-bit records at every corner, and
       ``make sndr-phases`` records the transistor records at eight phases
       beside the model on the same eight records.
     - The model's peak SNDR reads 80.10, 81.08 and 80.88 dB at tt,
       ss_cold and ff_hot over 65536 bits (model bench in ``make sweep`` at
       bfc8c67, model with block parameters from the extracted first
       integrator), and 79.77, 80.58 and 80.07 dB over 262144 bits. The
       eight phases are on the page SNDR over input phases. Met.
   * - R26
     - With EN high as VDD ramps, the unreset sequencer can raise READY
       with RST held.
     - Blocks the use of the macro
     - The datasheet says to hold EN low during the ramp.
     - None. Every bench starts with EN low.
