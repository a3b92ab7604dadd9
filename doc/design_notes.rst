Design notes
============

This page keeps each design failure met while the first cut of Ennead-Loop
was brought up at tt, with its cause and the fix that stands in the
circuit. Figures come from schematic runs through the project's own
benches unless a note says otherwise.

Integrators
-----------

Reset latched the first stage off
   With the reset switches from each output to its own summing node, a
   loop run at tt started with both OTA1 outputs near 0 V and stayed there
   until reset was released. In reset the input pair's common mode follows
   the outputs, so once the outputs sit low the pair is off, nothing pulls
   the first-stage outputs down, and the second stage stays off. Forcing
   the outputs to 0 V at the start reproduced it at tt and ss_cold. A small
   pull-down (0.6 µA) on each first-stage output now lifts the amplifier out
   of that state, and the same forced start recovers before release.

Shorting the outputs together did not reset the state
   A reset that shorts OUTP to OUTN and the two summing nodes together
   keeps the input common mode on the resistors, but it leaves the OTA
   without differential feedback. The DAC current through the summing-node
   switch and any offset then drive the outputs apart by 0.26 V against the
   switch. The output-to-input reset was kept, with the pull-downs above.

Reset switches too weak at ss_cold
   At 1.62 V and -40 °C the standard-threshold transmission gates at
   mid-rail left 0.26 V of differential state in reset, from the DAC
   current through their on-resistance. Low-threshold devices of twice the
   width bring it to about 20 mV.

DC gain read low in the OTA1 testbench
   The inductor that closes the DC path first tied each output to VIP, so
   Rin loaded the output and the sweep read 63.4 dB against 65.8 dB from AC.
   A buffer that passes only the differential output now drives VIP and
   VIN, which also removes a common-mode loop that the circuit does not
   have.

Input pair near triode at ss_cold
   A standard-threshold second-stage PMOS needed 1.29 V of gate drive at
   ss_cold, which left the first-stage outputs at 0.33 V and the input pair
   with 0.16 V across it. A low-threshold second-stage PMOS fixed it.

Right-half-plane pole in the common-mode loop
   With the tail close to triode at ss_cold, the path from the output
   common mode through C1 and the tail gave the opened common-mode loop of
   OTA1 a right-half-plane pole. A wider input pair in weak inversion gives
   the tail more headroom and removes it. OTA2 still shows the pole at
   ss_cold, and its loop is judged by a closed-loop step instead (next
   note).

OTA2's common-mode loop judged by a step
   At ss_cold the opened common-mode loop of OTA2 has a right-half-plane
   pole. Its phase climbs from 0° at 1 Hz to 79° at 10 kHz and 184° at
   100 kHz, where at tt it falls to -31° and -127°. The 83° that the ota2
   testbench reads at crossover therefore comes from a wrapped phase, and a
   margin read across an open-loop right-half-plane pole is no stability
   test. OTA2 keeps its circuit, and the testbench now also closes the
   common-mode loop, steps the reference VCM by 10 mV at 50 ns and prints
   the figures below. Row ota2_cm_overshoot holds the overshoot under 23%,
   the overshoot of a second-order loop with 45° of margin (damping 0.42).
   Settling is printed only.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - cm_overshoot_pct, overshoot of the output common mode (%)
        - 12.4
        - 14.3
        - 10.7
      * - cm_settle_ns, settled within 1% of the step (ns)
        - 495
        - 966
        - 372
      * - cm_step_mv, output common-mode step (mV)
        - 9.81
        - 9.54
        - 9.84

   The slow last percent has a plain cause. Ri2 holds OTA2's summing nodes
   only at DC, so their common mode takes the output step through C2,
   jumps by about 9.5 mV and returns through Ri2. It decays with about
   1.0 µs at tt and 1.2 µs at ss_cold, the Ri2·C2 product at each corner.
   The output common mode follows about 1.5% (tt) to 2% (ss_cold) of that
   through the input pair, so it creeps over the last 1% to 2% for a
   microsecond, and at ss_cold that tail sets the settling time. The same
   path through C2 and the tail gives the opened loop its right-half-plane
   pole. The testbench runs 5 µs and takes the final value from the last
   0.5 µs. The overshoot includes a little of the tail and so reads
   slightly high. The transient adds about 0.7 s of CPU time to each run
   (1.9 s against 1.2 s at ss_cold).

   The output common mode sits 30 mV above VCM at tt (38 mV at ff_hot)
   before the step and follows 95% (ss_cold) to 98% of it. The step does
   not judge that static accuracy.

   Figures come from ``signoff sim signoff/ennead.toml ota2 --corner
   tt,ss_cold,ff_hot`` at commit e908e44, on the schematic. The loop phase
   and the summing-node tail come from the same testbench with extra
   measurements on the same circuit, run before that commit.

Gain short of 70 dB
   With 400 kΩ sensing resistors and short mirrors OTA1 gave 65.8 dB. Sensing
   resistors of 1 MΩ, 2 µm mirrors and a longer pair and second stage lifted
   it to 70.8 dB at tt, and the compensation was retuned.

Power-down leakage of the VCM divider
   The 10 µm divider switch leaked 0.39 µA at ff_hot. A 4 µm switch brought
   bias and both OTAs to 0.42 µA powered down.

Comparator and DAC
------------------

Retiming flop followed the clock
   The transmission gates of the first flop were written with gate and
   source swapped, so BIT followed CKD instead of the decision. The devices
   are now written drain, gate, source, like every other device.

BIT inverted
   Writing the slave latch from the inverted decision gave BIT = 1 for
   QP < QN. The master now takes the SR latch's true output and BIT comes
   from the slave's other side, so BIT is 1 when QP > QN.

Logic leakage at ff_hot
   The comparator leaked 0.56 µA and the DAC 0.15 µA in power-down at
   ff_hot, all through pfet_01v8 devices of 0.15 µm length with the supply
   across them. Every logic PMOS in both cells is now 0.25 µm long, which
   brings both under 1 nA.

td too long at ss_cold
   The longer PMOS then raised the switching point of the td line's sensor,
   and td reached 9.5 ns at ss_cold against 7.8 ns. A low-threshold PMOS
   sensor behind a header on the inverted comparator clock, with a 38 kΩ
   poly resistor and a 200 fF MIM capacitor, gives 5.1 ns at ff_hot and
   7.1 ns at ss_cold.

td too long with fast devices and a slow ramp
   td is almost all the ramp of the poly resistor and the MIM capacitor, so
   it follows their product. The locked corners pair fast devices with low
   passives only. With fast devices at 1.98 V and 85 °C and both passives
   high, the comp bench read td = 8.36 ns against 7.8 ns, with BIT 8.51 ns
   after the clock (``signoff sim crossings/crossings.toml comp --corner
   ff_hot_high_rc --samples 0`` on the cells of 87aa000, schematic). The
   ramp resistor is now 32 µm long instead of 37 µm, about 33 kΩ at tt.
   td then reads 7.34 ns at that crossing. At tt, ss_cold and ff_hot it
   reads 5.28, 6.31 and 4.47 ns, against 5.97, 7.09 and 5.07 ns in the CI
   run at 8ab127f. The resolve margin is smallest with slow devices and low
   passives, where it fell from 2.14 to 1.68 ns. At the locked corners it
   reads 4.11, 3.88 and 3.67 ns, and dac_ron is unchanged (``signoff sim
   signoff/ennead.toml comp --corner tt,ss_cold,ff_hot -j 3`` with the
   change of 2de2c3b, and ``make crossings`` at cb502e4, schematic).
   ``signoff/kept_crossings.toml`` keeps comp_td as a row at that crossing.
   The shorter loop delay moved the swing bench's first-state peak on the
   nominal sample from 0.470, 0.365 and 0.724 V to 0.536, 0.415 and
   0.633 V at tt, ss_cold and ff_hot, as expected of the chaotic 512-bit
   peak (Design review, R8). Over the five mismatch samples
   at tt it reads 0.488 to 0.516 V, inside the 0.46 to 0.55 V of the CI
   run at 8ab127f (``signoff sim signoff/ennead.toml swing`` at 87aa000
   and 4aa8309, schematic). The sndr bench was not run again.

Scaling
-------

Loop delay assumed short
   The first scaling assumed 8.0 ns from the comparator clock to the DAC
   edge at the worst corner. The sndr bench then measured 8.35 ns at
   ss_cold (6.74 ns at tt), because the DAC switches add their own delay to
   the flop's. The scaling now assumes 8.4 ns. The stable limit moved from
   -2.0 to -1.5 dBFS, P2 rose from 10.4 to 13.5, and C2 and Rf1 grew to
   2.38 pF and 324.5 kΩ. The second state at ff_hot fell from 0.83 V to
   0.64 V in the swing bench.

Sum-node pole under the resistors' sidewall
   The scaling carries a 2 ns pole at the sum node QP/QN, which sees Rf1
   and Rf2 in parallel, a wire estimate and the comparator's input. The
   sumpole testbench drives ffsum from ideal sources, loads it with the
   comparator in precharge and prints the pole as tau_ns. On the kit's
   models alone it read 1.29 ns at tt, 1.52 ns at ss_cold and 1.07 ns at
   ff_hot. The kit's res_high_po model carries only the area part of the
   poly's capacitance (106 aF/µm², the same in Magic's rules), and Magic
   extracts nothing from resistor bodies. Neither the schematic nor an
   extraction would hold the sidewall, which at w = 0.35 µm is about three
   times the area part.

   ffsum now adds the sidewall at both ends of each resistor, half of the
   edge at each end, with the kit's 2.08 µm heads as in its own poly
   parasitic model. It takes Magic's typical 55.27 aF/µm, scaled by the
   kit's poly capacitance corner parameter (1.19 at high, 0.81 at low). The
   kit's other figures lie close to it. Magic's corner rules give 48.83 and
   64.82 aF/µm, and the kit's SPICE sidewall parameter reads 50.4 aF/µm at
   typical and 46.7 aF/µm at low. With the sidewall at the first cut's
   resistors the pole read 3.12 ns at tt, 3.85 ns at ss_cold and 2.42 ns
   at ff_hot.

   Rf1 and Rf2 are now 0.65 of their first-cut values at the same ratio,
   210.92 and 65.00 kΩ, set by RF2_OHM in the scaling script. The loop's
   weights, a1, a2, C1 and C2 stay as they were (``make drs``). The pole
   reads 1.49 ns at tt, 1.81 ns at ss_cold and 1.18 ns at ff_hot. At the
   crossing of fast devices at 1.98 V and 85 °C with res and cap high it
   reads 2.04 ns, and with slow devices at 1.62 V and 85 °C and high RC
   1.93 ns (the same testbench in a configuration of those corners, outside
   CI). The scaling now carries that worst pole rounded up, 2.1 ns, and
   finds the same worst peaks and component values as with 2 ns (P1 2.2149,
   P2 13.4762, ``make drs``). Row sum_pole holds the pole under 2.1 ns.

   The heavier load costs some DC gain and no margin. The OTA benches load
   each output with the new resistor and its sidewall.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - OTA1 DC gain (dB)
        - 71.02 to 70.27
        - 71.59 to 70.94
        - 69.41 to 68.56
      * - OTA1 phase margin (deg)
        - 79.1 to 79.0
        - 92.5 to 92.3
        - 67.2 to 67.2
      * - OTA1 unity-gain frequency (MHz)
        - 34.4 to 34.3
        - 42.4 to 42.1
        - 32.3 to 32.2
      * - OTA2 DC gain (dB)
        - 64.88 to 62.73
        - 65.84 to 63.89
        - 62.38 to 60.08
      * - OTA2 phase margin (deg)
        - 72.6 to 73.1
        - 83.0 to 83.3
        - 64.3 to 65.1
      * - Loop-filter zero (kHz)
        - 573 to 573
        - 472 to 472
        - 721 to 721

   The common-mode margins and vmax moved by less than 0.8° and 10 mV, and
   the loop-filter phase at 5 MHz by less than 0.5°.

   The new figures come from ``signoff sim signoff/ennead.toml BENCH
   --corner tt,ss_cold,ff_hot`` with the sumpole, ota1, ota2 and signs
   benches at commit e908e44, on the schematic, with the default samples
   and with ``--samples 0`` alike. The old figures come from the ota1, ota2
   and signs benches at commit 87aa000 with ``--samples 0``. The kit-only
   and first-cut sidewall poles come from the sumpole testbench on ffsum
   as at 87aa000 and with the sidewall added at its old lengths, run before
   commit 35da326.

First integrator layout
-----------------------

Latch-up distance in the mirror row
   The first drawing of ota1_core failed Magic's LU.2 rule at seven places
   in the mirror row. With M7, M8 and the tail in 32 µm and 20 µm fingers,
   the middle of that wide row lay more than 15 µm from its P+ ring. A tap
   column on each side of the reference device now keeps every point of
   the row within reach, and both leaves pass KLayout's and Magic's rules
   (``signoff run signoff/int1.toml --only drc,lvs,pex`` before and at
   commit 5ae0eb6).

Extraction cut OTA1's margin and crossover
   On the first extraction the ota1 bench read 66.7° and 26.4 MHz at tt
   and 56.9° and 24.5 MHz at ff_hot, against 80.3° and 34.1 MHz and 68.8°
   and 31.9 MHz on the leaves' schematic, so ota1_ugf missed at ff_hot.
   Runs of the tt deck with parts of the extraction's wiring capacitance
   taken out read 77.7° and 31.6 MHz without the network's and 68.1° and
   28.2 MHz without the core's. The load comes from the network, mostly the
   outputs' wiring to ground and to each other (about 195 fF and 104 fF)
   and the trim banks whose switches are open, which hang their own wiring
   on the outputs through the bank units. The zero resistor is now 2.5 µm
   instead of 1.5 µm (about 3.4 kΩ), which lowers the zero under the second
   pole. With the fixed part at 61 units the extraction reads 71.6° and
   33.5 MHz at tt, 67.5° and 50.4 MHz at ss_cold, where the loop gain stays
   near 0 dB over a wide band, and 64.5° and 27.5 MHz at ff_hot (ota1 bench
   of ``signoff/int1.toml`` in the clean-clone CI run at 4d1f07d,
   extracted). The first figures above come from ``signoff run
   signoff/int1.toml`` and from the same deck run by hand without parts of
   its wiring capacitance, made before commit 5ae0eb6 while the zero
   resistor and the fixed part were still the old ones (extracted, and
   schematic where the note says so).

Unit capacitors read low against one large plate
   With the banks drawn in units of 0.012 Cnom the integrator's RC at the
   code that the replica chose read 0.975 of nominal at tt, 0.964 at
   ss_cold and 0.936 at ff_hot, while the replica, still one 40 µm plate,
   put each of them within 1.2% of nominal. The kit's MIM model has a
   perimeter term that is 7% of a 4.745 µm unit at tt and moves from about
   1% to 12% between the low and high cap corners, and 65 units read 2.3%
   under the plate at tt, 1.1% over at ss_cold and 5.6% under at ff_hot.
   These figures come from scratch decks run before commit 5ae0eb6, a copy
   of what is now the int1_rc bench on the extraction and a deck of the
   kit's MIM model alone at the three corners. The replica is now built of 65 of the bank's own units (one device with
   m = 65), and the fixed part draws 61 units, since the wiring adds about
   four units' worth between each output and its summing node. At the
   chosen codes the drawn integrator now reads 0.999 of nominal at tt
   (code 6), 0.994 at ss_cold (code 1) and 1.011 at ff_hot (code 14)
   (``make int1-rc`` at 08b22ef, extracted). ff_hot now needs code 14 of
   15 where it took 12, because its units are smaller there.

SNDR at tt lower on the extraction
   With the first integrator extracted the sndr bench read 76.75 dB at tt
   in CI, against 83.6 dB on the schematic before the layout, while
   ss_cold and ff_hot read 82.48 and 80.32 dB. The spectrum shows clean
   second-order shaping with the harmonics under -83 dBc, and the loss
   lies in the shaped noise between 12.5 and 20 kHz. The same record on
   the leaves' schematic as they now stand read 81.50 dB. Three more
   records at tt, with the input's phase at 45°, 90° and 135°, read 81.28,
   79.01 and 82.61 dB on the extraction and 80.80, 79.24 and 81.03 dB on
   the schematic. Over the four records the extraction reads 76.75 to
   82.61 dB and the schematic 79.24 to 81.50 dB, so the extraction costs
   no SNDR that these records can show, and the 0° record is a low draw
   of the spread that R15 describes (``signoff sim`` of copies of the sndr
   bench with the input phase changed, at 7a9331d, extracted and with
   ``--schematic``, runs outside CI).

Trim
----

First state too large at ff_hot
   Every loop bench held both integrators at trim code 6, whatever the
   corner. At ff_hot the RC products sit near 0.8 of nominal at that code,
   so both integrator gains grew and the first state reached 0.72 to 0.80 V
   against the 0.68 V row (CI run at 8ab127f). Each converting bench now
   reads an RC replica of each integrator with one AC point in its own
   deck, sets the nearest codes with alterparam and reset, and then runs.
   The swing bench picked codes 6 and 5 at tt, 12 and 12 at ff_hot and 1
   and 1 at ss_cold, with at most 2.25% of RC error left, and read a first
   state of 0.549, 0.559 and 0.537 V (nominal sample, ``signoff sim
   signoff/ennead.toml swing --samples 0`` at each corner, commit 5963469,
   schematic). The replica reading costs about 1.4 CPU-seconds a run,
   netlist parsing included. In the CI run at fb5ba48, with the lower Rf1
   and Rf2 and the shorter td ramp as well, the first state peaks at 0.49
   to 0.60 V over the three corners and five samples, and sndr_tran reads
   83.6, 81.8 and 80.3 dB at tt, ss_cold and ff_hot, against 84.9, 86.9
   and 75.5 dB at code 6 in the CI run at 8ab127f (schematic).
Model
-----

Scaling model against the transistor loop at tt
   The first-state peak of the swing bench depends on the start phase, so
   the scaling model is compared with the transistor loop in two ways on
   the swing bench's stimulus (-3 dBFS, 10 kHz, reset released at edge 12,
   peak over the 512 bits after edge 44). The closed loop of
   ``model/drs.py`` runs over 32 start phases beside the transistor peak.
   The replay bench records the same transistor run's input, BIT and first
   state, and ``model/replay.py`` feeds that input and those bits through
   drs.py's first-integrator equation. It takes the RC error at the chosen
   code (code 6, +0.59%), OTA1's unity gain from the ota1 bench (34.4 MHz)
   and the DAC delay read from the record (6.74 ns), and compares the peaks
   over the same 512 bits.

   .. list-table::
      :header-rows: 1
      :widths: 46 22 12 20

      * - Model run
        - Model (V)
        - Transistors (V)
        - Model against transistors
      * - Replay of the bits, DAC level at tt (1.0076 of full scale)
        - 0.546
        - 0.549
        - -0.61%, 4.1 mV rms over the window
      * - Replay of the recorded DAC waveform
        - 0.545
        - 0.549
        - -0.77%, 4.2 mV rms
      * - Replay of the bits, drs.py's unit DAC level
        - 0.694
        - 0.549
        - +26.3%, 151 mV rms
      * - Closed loop as scaled (8.4 ns, 25 MHz, 15 MHz, 2 ns), 32 phases
        - 0.491 to 0.613, median 0.535
        - 0.549
        - inside the spread
      * - Closed loop with the tt delay, OTA1 pole and RC at the codes, 32 phases
        - 0.437 to 0.585, median 0.519
        - 0.549
        - inside the spread

   The replay follows the transistors once it uses the DAC's own level. DP
   minus DN swings 0.5985 V at tt, and through Rdac, which is sized for a
   1 kΩ switch, that is 1.0076 of the input path's full scale. The replay
   runs open loop, and the bits carry the transistors' ratio of DAC current
   to input current, so a 0.76% error in that ratio integrates the 10 kHz
   input into about 0.13 V of first state. The model agreement at each
   corner therefore needs the DAC level among its block parameters. The
   closed loop cannot judge a model this way: at the bench's own start
   phase it reads 0.515 V as scaled and 0.473 V with the tt parameters, 6%
   and 14% under the transistors, while the transistor peak lies inside
   both spreads.

   The transistor peak comes from ``signoff sim signoff/ennead.toml swing
   --corner tt --samples 0`` at 5963469, and the replay bench read the same
   0.5495 V. The replay figures come from ``make replay`` at ba6680f (the
   replay and ota1 benches at tt, nominal sample, then ``python3 -m
   model.replay``). All transistor figures are schematic, and the others
   are model.

First-integrator noise over its budget
   The plan budgets 120 nV/√Hz at the first integrator's input. The model
   bench's .noise of the first integrator, with its input resistors, DAC
   resistors and closed DAC switches, reads 140.8, 131.5 and 145.4 nV/√Hz
   at tt, ss_cold and ff_hot, averaged from 10 Hz to 20 kHz (the model
   bench in ``make sweep`` at bfc8c67, first integrator extracted, an
   estimate from .noise). At tt the density falls from 1852 nV/√Hz at
   10 Hz to 92 nV/√Hz at 20 kHz (the same deck run again with its
   density printed), so OTA1's flicker noise sets most of the average. The
   model adds the average as white noise and reads a peak SNDR of 79.8 to
   80.6 dB over 262144 bits (``make sweep`` at bfc8c67) against 82.5 dB
   with the ideal parameters and no noise (``python3 -m model.sim sweep
   --ideal`` at 7e2a2ba, 65536 bits), which leaves 5.8 dB over
   the specification's 74 dB at the worst corner. The circuit is unchanged.
   A wider or longer OTA1 input pair would lower the flicker noise, and
   would cost the first integrator's layout and the OTA's margin, so it
   waits until the noise itself limits a row.

Short records hang on the input's smallest detail
   With the ideal parameters the real-number model and the scaling script
   agree bit for bit on an 8192-bit record once the model samples the sine
   at 64 points a period. At 8 points a period the input differs from the
   exact sine by about 10 nV, the two bit streams part after about 1400
   bits, and their SNDRs differ by up to 1.8 dB over the start phases
   tried (model, ``model.sim record`` with the ideal parameters on the
   model that 19b2922 committed). The loop is chaotic, so one short record
   is no sound figure for a row. The binding SNDR row stands on the model's
   65536-bit records, and the transistor records at eight phases are kept
   on the page SNDR over input phases.

Model refused a late DAC edge
   The first cut of the model refused a DAC delay of half a clock period
   or more, and its sweep gave no figure when the first level already
   clipped a state. The planted fault that swaps the retiming flop's clock
   lines puts the DAC edge 104, 108 and 102 ns after the rising clock edge
   at tt, ss_cold and ff_hot. The delay check was found by reading it before
   the fault first ran. With it relaxed, the fault's runs at tt and ss_cold
   clipped at -20 dBFS, the bench gave no figure, and the faults check in
   the CI run at bfc8c67 failed, because a missing figure is not a missed
   row. The model's retiming takes any delay shorter than one period, so
   the check now refuses only longer ones. Where the first level clips, the
   sweep now takes every level up to 0 dBFS and reports the best clean one,
   or the best clipped record where none is clean. With the fault the model
   bench reads a peak of 64.6, 64.8 and 65.8 dB, and model_agree 13.6,
   26.1 and 32.9% (``signoff sim`` of the model bench on a patched copy of
   7b218d1).

Sequencer
---------

Routed output pin under met3's minimum area
   The kit's KLayout deck, run by hand on the routed sequencer of the
   flow bench (clean-clone CI run at 1b6c6be, routed layout), finds one
   m3.6 violation at DOUT's pin. The router brings DOUT up on met2 and
   ends its met3 in a stub of 0.33 by 0.30 µm that overlaps the pin by
   20 nm, and the stock flow writes the pin's own box on met3's pin
   purpose only, so the drawn met3 there is under 0.24 µm². The detailed
   router counts no violation, since it sees the pin as metal. The wire
   that meets the pin at the macro's top level covers the stub, and the
   item stays on the pending list as seq_pin_area until that top level is
   drawn.

Simulation
----------

Loose tolerance spoils the spectrum
   A sndr run at tt with reltol = 1e-3 cost half the CPU time of the run at
   1e-4 but read 61.3 dB, with a DAC edge spread of 557 ps against 2.9 ps
   (schematic, made while the first cut was brought up, commit not
   recorded).
   The timestep control places the clock and DAC edges too loosely at that
   tolerance, so every simulation keeps reltol = 1e-4.

Loose charge tolerance spoils it too
   The three sndr decks of the clean-clone CI run at f845617, run again by
   hand with chgtol = 1e-13 instead of ngspice's 1e-14, took 2000 to
   2150 s against 4892 to 5130 s in that run. They read 47.7, 63.5 and
   38.1 dB at tt, ss_cold and ff_hot, with DAC edge spreads of 4.1 ns, 83 ps
   and 11.0 ns (int1 extracted). The DAC edges lose their place against
   the clock at that tolerance, so every simulation keeps ngspice's
   default chgtol.

Verification
------------

CI run outgrew its two hours
   The first cut's CI run took 73 minutes on 8 cores and 403 CPU-minutes.
   The density bench ran the whole macro, at 1.8 CPU-seconds a period
   against 0.34 for ``loop``, because the sequencer's standard cells
   outnumber the analog devices. The power bench simulated a converting
   macro beside three idle ones for 101 periods, 23 minutes a run. Once the
   trim search and a drawn first integrator were added, the run was still
   going at CI's limit of 120 minutes and nothing landed. The density bench
   now drives ``loop`` with RST and CK_EN on the sequencer's schedule. The
   power bench keeps only the three powered-down macros and averages over
   edges 30 to 40. Active current comes from the wake bench, which also
   converts for 32 bits after READY, so the whole macro is still seen
   converting at every corner. Every bench has a time-out of about twice
   its run, and the sndr runs, which set the length, start first. The
   clean-clone CI run at 8ab4bda then took 58.6 minutes and 297
   CPU-minutes.

CPU time over budget on a faster machine
   The clean-clone CI run at 19b57d4 took 41.5 minutes. Its three sndr runs
   took 119.8 CPU-minutes against 169 in the run at 8ab4bda, but the comp,
   power and wake benches took about as long as before, so the whole
   run used 1.90 times the CPU time of the sndr runs against a budget of
   1.8. Those three benches held maximum steps far below what their
   waveforms need, 0.05 ns in the comp bench and 4.8 ns in the power and
   wake benches, while the timestep control already follows each clock
   edge and the comparator's regeneration. The comp bench now runs at
   0.5 ns, the power bench at 20 ns and the wake bench at 48 ns. Against
   the old steps at every corner, td moved by at most 3.1 ps, ipd by at most
   0.7% and vcm_settle by at most 2.4 ns (schematic, signoff sim runs of
   each bench at the three corners outside CI). At 48 ns the power bench
   read ipd 2.3% high at ss_cold, so it keeps 20 ns. The clean-clone CI run at 8ab127f then
   took 36.0 minutes and 172 CPU-minutes, 1.67 times its sndr runs.

Active current from a powered-down deck
   With a converting macro in the same deck as the three idle ones, the
   timestep follows the converting macro and every idle macro is evaluated
   at each of its points. In the first cut's CI run at fa3aa23 that deck
   cost 13.5 CPU-seconds a period at tt. The three idle macros alone cost
   4.3 CPU-seconds a period in the CI run at 8ab4bda, and active current
   now comes from the wake bench.

Corners that CI does not run
   The locked corners move devices and passives together, slow with high
   poly and MIM and fast with low. ``make crossings`` runs the shortest
   bench of each block at four crossings that the specification's ranges
   also allow, and writes the Crossings page. The fast, hot crossing at
   1.62 V keeps low passives, as ff_hot has, so that it differs from ff_hot
   in the supply alone. At cb502e4 every bench ran at every crossing. td
   missed with fast devices and high passives and is mended above. With low
   passives and trim code 6 on both integrators the first integrator's peak
   read 0.718 V (fast devices at 1.62 V) and 0.801 V (slow devices at -40
   °C) against 0.68 V, and the second reached 0.801 V against 0.80 V at the
   slow one. With the nearest codes from the RC replicas the swing bench
   reads at most 0.568 V for the first state and 0.364 V for the second at
   any crossing. The codes run out at two crossings. Fast devices with high
   passives sit at code 0 with 7.5% and 11.5% of RC error left, and slow
   devices with low passives at code 15 with -5.4% and -3.7%, more than the
   2.5% that a hand calculation from the kit's spreads gave. Both states
   stay under their rows there, but no SNDR run covers the crossings, so
   the range stays open as trim_range on the pending list (``make
   crossings`` at 57606fe, schematic, nominal sample). Once the first
   integrator's bank was built of drawn units, whose perimeter
   capacitance falls away at low MIM, the slow, low-RC crossing left
   -10.7% on the first integrator at code 15, and its state peaked at
   0.673 V against 0.68 V (``make crossings`` at 7a9331d, schematic with
   the units).

Comparator bench time-out too short
   The comp bench's time-out was first set to 8 minutes, twice the 200 to
   230 s that an earlier trial run on another machine had measured. In the
   CI run at 8ab4bda it took 312 to 346 s, so a machine 40% slower would
   have failed it by time-out. With its maximum step at 0.5 ns it took 41
   to 63 s in the CI run at 8ab127f, and its time-out is now 4 minutes.
   The same bench in the kept crossings' configuration still had 2
   minutes. In the clean-clone CI run at f845617, on a machine where the
   comp bench of the main configuration took 111 to 136 s, the crossing
   run beside eight busy workers had not finished after 2 minutes and
   failed CI. It now has the same 4 minutes.
