# Ennead-Loop

Ennead-Loop is a second-order continuous-time delta-sigma modulator macro for
the sensor and audio input of a SKY130 microcontroller. You feed it a
differential signal in a 20 kHz band, with a full scale of ±0.6 V
differential set by the DAC references, and a 5.12 MHz clock. It gives your
decimator a 1-bit stream at an oversampling ratio of 128. Between
conversions it powers down to leakage, and after EN rises it wakes to valid
bits on a fixed schedule.

The loop filter is CIFF, L(s) = k1/s + k2/s² with k1 = 1.5 and k2 = 1 and s
normalised to the clock, which gives the noise transfer function
(1 - z⁻¹)². Both integrators are active-RC around fully differential
two-stage Miller OTAs. The feedforward is summed in poly resistors at a
StrongARM comparator, whose decision is retimed by a flop before it drives
an NRZ resistor DAC.

The design rests on dynamic range scaling (S. Pavan, VLSI Data Conversion
Circuits, Lecture 36: Dynamic Range Scaling, second-order CIFF example and
state-space scaling). The scaling script `model/drs.py` simulates the loop as built,
with the retiming delay, both OTAs as single poles and the sum-node pole,
and finds the worst state peaks over five tones and four start phases. It
scales the first state to 0.8 Vmax and the second to Vmax, with Vmax =
0.80 V, and every resistor, capacitor and trim unit in `cells/` comes from
its output. `make drs` prints it, and a test holds the cells to it.

## Block diagram

```
 VIP ──Rin──┐             ┌──Ri2──┐            FFSUM
 VIN ──Rin──┤  INT1       │  INT2 │     QP ← Rf1 ← OUT1N, Rf2 ← OUT2P
            ├─[OTA1]──────┼─[OTA2]┤     QN ← Rf1 ← OUT1P, Rf2 ← OUT2N
 DP ──Rdac──┤  C1, T1 trim│  C2, T2 trim        │
 DN ──Rdac──┘             │       │             ▼
   ▲                      └───────┴──► QP/QN ─► StrongARM ─► SR latch ─► retiming flop ─► BIT
   └──────────── DAC (switches to VREFP and VREFN) ◄───────────────────────────────────────┘
 IREF ─► BIAS (mirrors, VCM divider, power-down switches) ─► OTA1, OTA2, VCM
 CLK, EN ─► SEQ (synchroniser, clock gate, counter) ─► EN_B, RST, CK_EN, READY; DOUT = BIT and READY
```

Everything but SEQ forms the cell `loop`. The top cell `ennead` is `loop`
plus the sequencer, synthesised to sky130_fd_sc_hd cells.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIP, VIN | input | Differential input, common mode VDD/2, ±0.6 V differential full scale |
| VREFP, VREFN | input | DAC references, VDD/2 ± 0.3 V |
| IREF | input | Reference current, 10 µA into the pin, off in power-down |
| CLK | input | 5.12 MHz clock |
| EN | input | Enable, asynchronous, high to convert |
| T1_0 to T1_3 | input | First-integrator capacitor trim, T1_0 the LSB, code 6 near nominal RC at tt |
| T2_0 to T2_3 | input | Second-integrator capacitor trim, T2_0 the LSB, code 6 near nominal RC at tt |
| DOUT | output | Bitstream, valid while READY is high |
| READY | output | High from the 44th clock edge after the synchronised enable |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## Operation

When EN rises, a two-flop synchroniser passes it to the sequencer. The bias
and the VCM divider turn on at once and the integrators stay in reset for 12
cycles. The comparator clock is enabled in the low phase before the 12th
edge, so the decisions at edges 12 to 43 are the 32 blanked bits, and READY
rises at edge 44. DOUT is BIT gated by READY, so your decimator should take
the bit at each rising CLK edge at which READY was already high. When EN
falls, every output returns to power-down at once. The clock may keep
running in power-down, because only the synchroniser and one clock gate see
it.

Each trim bank is C = Cnom(0.78 + 0.036·code), so it spans 0.78 to 1.32
of Cnom. A hand calculation from the kit's corner spreads of res_high_po
and the MIM capacitor puts the RC product between 0.78 and 1.24 of nominal,
and the nearest code then leaves at most ±2.2% of error. Set each code from
your RC calibration. It reads an RC replica of each integrator, four of
its input resistors in series loading 0.78 Cnom built as the bank is built
(`int1_replica` and `int2_replica` in `cells/`), and picks the nearest
code. The first integrator's replica takes 65 of its bank's unit
capacitors, so that it follows the unit's perimeter over the corners. Every converting testbench does the same in its own deck. It reads
both replicas with one AC point at its corner and mismatch sample, sets
T1 and T2 through a 1 kΩ source impedance, and prints t1_code, t2_code and
the RC error left at each code (rc1_error_pct, rc2_error_pct) before it
runs. A bench whose replica reading lies outside 0.6 to 1.6 of nominal
stops without figures.

## Results

The tables show the figures of the design simulated on the schematic with
estimated wire loads, each converting bench at the nearest trim codes that
it reads from the RC replicas. None comes from an extracted layout, and
none from the real-number model, which is not built yet. Rows not yet met,
and parts not yet built, are listed in `signoff/pending` with their
reasons, and the CI run prints that list.

Every figure in the two tables below comes from the `signoff run
signoff/ennead.toml` that `.ci/run` made on a clean clone at commit
fb5ba48, on the schematic. Rows with mismatch show the range over five
fixed-seed samples. The density row comes from `loop` driven on the
sequencer's schedule, and the wake, iactive and ipd rows from the whole
macro.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| sndr_tt, sndr_tran: SNDR in 20 kHz, -3 dBFS, 3.125 kHz, 8192 bits (dB) | at least 74 | 83.6 | 81.8 | 80.3 | met |
| int1_peak: first-integrator peak (V) | at most 0.68 | 0.49 to 0.55 | 0.49 to 0.60 | 0.54 to 0.55 | met |
| int2_peak: second-integrator peak (V) | at most 0.80 | 0.23 to 0.38 | 0.21 to 0.38 | 0.22 to 0.38 | met |
| density: ones density at 0.4 of full scale, 256 bits from edge 44 | 0.68 to 0.72 | 0.695 to 0.703 | 0.699 to 0.703 | 0.691 to 0.703 | met |
| ota1_gain: OTA1 DC gain in its integrator (dB) | at least 60 | 70.3 | 70.9 | 68.6 | met |
| ota1_pm: OTA1 phase margin (deg) | at least 55 | 79.0 | 92.3 | 67.2 | met |
| ota1_cm_pm: OTA1 common-mode loop phase margin (deg) | at least 45 | 81.1 | 86.7 | 75.7 | met |
| vmax: OTA1 linear swing (V) | at least 0.80 | | 1.19 | | met |
| ota2_pm: OTA2 phase margin (deg) | at least 55 | 73.1 | 83.3 | 65.1 | met |
| ota2_cm_pm: OTA2 common-mode loop phase margin (deg) | at least 45 | 79.9 | 83.4 | 77.1 | met, read across a right-half-plane pole at ss_cold, see ota2_cm_overshoot |
| wake: EN to READY (µs) | at most 10 | 8.84 | 8.84 | 8.84 | met |
| ipd: power-down current, CLK running, IREF off (µA) | at most 2.0 | 0.19 | 0.15 | 0.77 | met |
| iactive: active current after READY, 0.4 of full scale (mA) | at most 0.7 | 0.40 | | | met |
| sndr_model, model_agree | | | | | model not built, pending |

The project adds rows of its own for the cases found in review.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dout_density: ones density of DOUT, 32 bits after READY, 0.4 of full scale | 0.6 to 0.8 | 0.719 | 0.719 | 0.719 |
| dout_errors: bits after READY where DOUT differs from BIT | at most 0 | 0 | 0 | 0 |
| vcm_settle: VCM settled to 1 mV after EN_B falls (µs) | at most 2.34 | 1.21 | 1.43 | 0.99 |
| signs_zero: loop-filter zero (kHz) | 300 to 900 | 573 | 472 | 721 |
| signs_phase: loop-filter phase at 5 MHz (deg) | -150 to -60 | -107.9 | -107.2 | -108.6 |
| ota1_ugf: OTA1 loop unity-gain frequency (MHz) | at least 25 | 34.3 | 42.1 | 32.2 |
| ota2_cm_overshoot: OTA2 output common mode after a 10 mV reference step (%) | at most 23 | 12.4 | 14.3 | 10.7 |
| sum_pole: sum-node time constant with the resistors' sidewall (ns) | at most 2.1 | 1.49 | 1.81 | 1.18 |
| dac_edge_spread: DAC edge spread against CLK (ps) | at most 20 | 2.7 | 4.7 | 1.5 |
| comp_resolve: td less the 10 µV latch time and flop setup (ns) | at least 0 | 4.11 | 3.88 | 3.67 |
| comp_td: comparator clock to retiming clock (ns) | at most 7.8 | 5.28 | 6.31 | 4.47 |
| dac_ron: closed DAC switch resistance (Ω) | at most 1000 | 236 | 762 | 158 |

The configuration `signoff/kept_crossings.toml` passed in the same run, with
comp_td at 7.34 ns for fast devices at 1.98 V and 85 °C with high poly and
MIM (the same figure as the Crossings page).

The converting benches picked these trim codes in the same run. The RC
error is what the replica reads at the chosen code, over the five mismatch
samples of the swing and density benches and the one of the sndr and wake
benches.

| Corner | First integrator | RC error (%) | Second integrator | RC error (%) |
|---|---|---|---|---|
| tt | 6 | 0.47 to 0.88 | 5 | -0.65 to -0.47 |
| ss_cold | 1 | -1.28 to -0.88 | 0 or 1 | -2.23 to 2.25 |
| ff_hot | 12 | -1.33 to -0.93 | 12 | 0.50 to 0.69 |

At ss_cold the second integrator's RC lies within a fraction of a percent
of the level between codes 0 and 1, so the replica's own mismatch picks
code 0 in some samples and code 1 in others. Either code leaves about 2.2%
of error.

The power bench prints the share of the running clock as well. With CLK
stopped the powered-down macro draws 0.003 µA at tt and 0.50 µA at ff_hot,
so the clock accounts for 0.18 and 0.28 µA of the totals above.

The spectrum below is the tt record of the same run, drawn by `make plots`
(scripts/plot_spectrum.py) from the bitstream that the sndr bench wrote.

![SNDR spectrum at tt](doc/sndr_spectrum_tt.png)

The scaling script reads 80.6 dB of SQNR for the loop as it models it
(single-pole OTAs, 8.4 ns of loop delay, no noise) at -3 dBFS and
3.125 kHz over 65536 bits, and 75.7 to 83.0 dB over 16 records
of 8192 bits with different start phases (model, `make drs` at fb5ba48). Over 48
start phases it reads 75.7 to 84.7 dB with 8192 bits at 3.125 kHz and
70.2 to 84.4 dB with 4096 bits at 6.25 kHz (model, `python3 -m model.drs
--records 48 --record-bits N`). A 4096-bit record can read under 74 dB on
a sound loop, so the sndr bench keeps 8192 bits.

## Commands

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer and writes `cells/seq.spice`, then runs a short transistor conversion of `loop` at tt (the swing bench, about 560 clock periods) and prints its figures |
| `make test` | The test command. Runs pytest, draws the layout, then `signoff run` whole on every configuration in `signoff/`, the small ones on one core each beside `signoff/ennead.toml` |
| `make drs` | Prints the dynamic range scaling and every component value |
| `make crossings` | Runs each block's shortest bench at four crossings outside CI and writes `doc/crossings.rst` |
| `make replay` | Runs the swing stimulus on `loop` at one corner outside CI and replays its input and bits through the scaling model's first integrator |
| `make cases` | Writes the input files in `tests/cases` that the tests read |
| `make plots` | Draws the tt spectrum of the last signoff run into `doc/` (needs matplotlib) |
| `make costs` | Prints the run time of every bench of the last signoff run, as in the cost table below |
| `make layout` | Draws the first integrator's leaves, `ota1_core` and `int1_rc`, into `build/layout/` with `layout/int1.py` |
| `make layout-plot` | Draws `doc/int1_layout.png` from the layout |
| `make loop-cost` | Times 64 clock periods of `loop` at tt on the leaves' schematic and on their extraction, outside CI |
| `make int1-rc` | Reads the drawn first integrator's RC at every trim code and corner against its replica, outside CI |
| `make seq` | Synthesises the sequencer only |

CI runs `.ci/run`, which installs the Python packages, checks the tools and
calls `make test`.

The project needs these tools on the path: ngspice 45, Yosys with
`read_slang`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy
and pytest, a Python 3 with the klayout module (`$PYTHON_EXE` if set),
and `signoff`, the project's sign-off tool. The sign-off of the drawn leaves
also calls KLayout, Magic and Netgen through `signoff`. The last line of a
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Benches

Every bench is a plain ngspice deck under `benches/`. Signals and clocks
come through a real source impedance with 0.5 ns edges, and each block is
loaded by its next stage. Every simulation runs at reltol = 1e-4, one
thread per run.

| Bench | Cell | What it shows |
|---|---|---|
| sndr | loop | SNDR at -3 dBFS and 3.125 kHz over 8192 bits from edge 44, and the DAC edge spread |
| swing | loop | Peaks of both integrator states at -3 dBFS and 10 kHz over 512 bits from edge 44 |
| density | loop | Ones density at 0.4 of full scale over 256 bits from edge 44 |
| wake | ennead | EN to READY, VCM settling, then 32 bits of DOUT after READY at 0.4 of full scale with the active current over those periods |
| power | three ennead macros | Power-down current with the first stages started at either rail, and with CLK stopped, over edges 30 to 40 |
| comp | comp and dac | Comparator resolution against input, td, resolve margin and DAC switch resistance |
| ota1, ota2 | int1, int2 | Loop gain, phase margin and common-mode margin of each OTA in its integrator, OTA1's swing, and OTA2's output common mode after a 10 mV step of its reference |
| signs | loop | Loop-filter zero and phase from VIP - VIN to QP - QN |
| sumpole | ffsum and comp | Time constant of the sum node, loaded by the precharging comparator |

The configuration `signoff/kept_crossings.toml` runs the comp bench once more
with fast devices at 1.98 V and 85 °C and high poly and MIM, where td came
closest to its limit (Crossings, "Results").

The swing, sndr and density benches drive `loop` with RST and CK_EN from
sources on the sequencer's schedule (reset released at edge 12, bits
counted from edge 44). The sequencer's standard cells outnumber the analog
devices, so `ennead` costs about six times as much per period as `loop`.
In the CI run at 8ab127f the wake bench took 1.4 to 1.8 CPU-seconds a
period on `ennead` and the swing bench 0.23 to 0.26 on `loop` (schematic).
The wake bench runs the whole macro, sequencer included, through wake-up
and conversion at every corner, so a fault where the sequencer meets the
loop still shows.

### Cost

The table below comes from the clean-clone `.ci/run` at commit fb5ba48 on
this machine (8 cores), printed by `make costs`. Each figure is the wall
time of one run on its own core, so it stands for its CPU time. Rows with
mismatch give the range over five samples. The clock periods are those of
each deck's transient, and AC and DC name its sweeps. The AC beside the
converting benches is the reading of the RC replicas.

| Bench | Runs | Clock periods | Seconds a run at tt | Seconds a run at ss_cold | Seconds a run at ff_hot | CPU-minutes |
|---|---|---|---|---|---|---|
| sndr | 3 | 8241 and AC | 2073 | 2141 | 2025 | 104.0 |
| swing | 15 | 558 and AC | 144 to 150 | 140 to 147 | 138 to 147 | 36.0 |
| density | 15 | 302 and AC | 76 to 80 | 74 to 79 | 69 to 75 | 18.9 |
| power | 3 | 41 | 130 | 137 | 145 | 6.9 |
| wake | 3 | 84 and AC | 112 | 130 | 115 | 6.0 |
| comp | 3 | 5 and DC | 65 | 65 | 55 | 3.1 |
| ota1 | 3 | AC and DC | 9.1 | 8.3 | 10 | 0.5 |
| ota2 | 3 | 26 and AC | 0.9 | 0.7 | 1.0 | 0.0 |
| signs | 3 | AC | 0.5 | 0.6 | 0.6 | 0.0 |
| sumpole | 3 | AC | 0.3 | 0.4 | 0.3 | 0.0 |

The whole `.ci/run` took 36.7 minutes and 177 CPU-minutes (user and
system time of every process, pytest and synthesis included). The three
sndr runs start first, 12 s into the run, and take 104.0 CPU-minutes. The
last of them ended 45 s before the run did, 35 s of which is
`signoff/kept_crossings.toml`, and every other bench was done by minute
15. The run therefore used 1.70 times the CPU time of the sndr runs. The
planted fault reran ota1_pm at three corners in 10 s. A second clean-clone
run at 1d82aed, whose changes from fb5ba48 touch only text and the
spectrum plot, gave the same figures in 38.2 minutes and 182 CPU-minutes,
1.68 times the 108.4 CPU-minutes of its sndr runs, and ended 41 s after
the last of them. A third run at 8d83a24, after the state-peak measurement
and the trim constants moved into shared includes, gave the same figures
again in 37.3 minutes and 180 CPU-minutes, 1.70 times the 105.9
CPU-minutes of its sndr runs, and ended 34 s after the last of them.

Earlier clean-clone runs on the same machine, before the trim codes, the
sumpole bench and the OTA2 step, took 36.0 minutes and 172 CPU-minutes at
8ab127f (1.67 times its sndr runs) and 39.6 minutes and 197 CPU-minutes
at 660f665 (1.73 times). Reading the RC replicas costs about 1.4
CPU-seconds a run, netlist parsing included, and the swing runs took
about 8% longer than at 8ab127f, within the spread between those two runs.

The same benches cost different amounts on different machines. In the
clean-clone run at 8ab4bda the sndr runs took 169 CPU-minutes and the swing
runs 1.7 times as long as here. In the run at 19b57d4 the sndr runs took
119.8 CPU-minutes but the comp, power and wake benches about as long as before,
so that run used 1.90 times the CPU time of its sndr runs. Those three
benches now run at larger maximum steps (0.5, 20 and 48 ns), chosen where
their figures stay within 3.1 ps, 0.7% and 2.4 ns of the old steps at every
corner.

Each bench has a time-out of about twice its longest run on the slower
machine of the run at 8ab4bda, so a run that slows down fails at once. For
the comp, power and wake benches, which have changed since, that is their
run here times 1.7. The sndr runs get 85 minutes instead, because twice
their run there would outlast CI's own limit of 120 minutes.

The sndr record stays at 8192 bits (see the spread under Results), and
every simulation keeps reltol = 1e-4. A sndr run at 1e-3 took half the
time but read 61.3 dB, with 557 ps of DAC edge spread (schematic, tt, a
sndr run made while the first cut was brought up, whose commit was not
recorded).
