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

The real-number model `model/ennead_model.sv` is a SystemVerilog view of
the whole macro, with the sequencer's RTL inside. It writes the loop in
state space, and the model bench takes every parameter (each integrator's
RC at its trim code, each OTA's gain and unity-gain frequency, the clipping
levels, the sum-node pole, the DAC's delay and level and an input-referred
noise estimate from .noise) from block runs at the same corner. The
specification's binding SNDR row stands on this model's long records. See
the page Real-number model (`doc/model.rst`) for its equations, its ports
and how to use it in your own testbench.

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

## Datasheet

The datasheet (`doc/datasheet.md`) is the user guide to the macro. It
gives the pins, the supplies and references, the wake-up schedule, the
trim codes and how your RC calibration sets them, the operating
conditions, and every row with its limit, its figure at each corner, its
source and the run that made it, with the main plots. The sections below
give the results and how the project is built and checked.

## Results

The first integrator's two leaves, the amplifier core `ota1_core` and the
network `int1_rc`, are drawn and extracted (see the page First integrator
layout). Every bench that holds them simulates Magic's extraction
of both, and every other block its schematic with estimated wire loads.
The column "Netlist" says which. "int1 extracted" marks a row whose bench
holds the extracted leaves, and "schematic" a row whose bench holds no part
of the first integrator. "model" marks a row of the real-number model,
whose parameters the model bench measured in the same run on the blocks,
with the first integrator extracted. signoff's own table labels every row
of `signoff/ennead.toml` "on the schematic", but the run folders show the
extracted leaves in every run of the ota1, signs, swing, density, sndr,
wake, power and model benches (`provenance_label` in `signoff/pending`).
Each converting bench, and the ota1, ota2 and signs benches, run at the
nearest trim codes that they read from the RC replicas. Rows not yet met,
and parts not yet built, are listed in `signoff/pending` with their
reasons, and the CI run prints that list.

Every figure in the two tables below comes from the `signoff run
signoff/ennead.toml` that `.ci/run` made on a clean clone at commit
1b6c6be, which gave SIGNOFF PASS. The clean-clone runs at 310792b and
bfc8c67 gave the same figures for every row that they held, and every
transistor figure but those of the ota1, ota2 and signs benches is the same
as in the runs at e8c6011, 4d1f07d and 7a9331d, before the model. Rows with
mismatch show the range over five fixed-seed samples.
The density row comes from `loop` driven on the sequencer's schedule, and
the wake, iactive and ipd rows from the whole macro. The logic and flow
rows hold no analog corner and stand under tt. The flow's slacks are the
worst of its own slow (ss, -40 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V)
Liberty corners, and the page Sequencer place and route (`doc/flow.rst`)
gives each.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| sndr_tt, sndr_tran: SNDR in 20 kHz, -3 dBFS, 3.125 kHz, 8192 bits (dB) | at least 74 | 76.75 | 82.48 | 80.32 | int1 extracted | met |
| int1_peak: first-integrator peak (V) | at most 0.68 | 0.50 to 0.55 | 0.51 to 0.56 | 0.51 to 0.58 | int1 extracted | met |
| int2_peak: second-integrator peak (V) | at most 0.80 | 0.20 to 0.40 | 0.23 to 0.38 | 0.21 to 0.30 | int1 extracted | met |
| density: ones density at 0.4 of full scale, 256 bits from edge 44 | 0.68 to 0.72 | 0.695 to 0.699 | 0.695 to 0.699 | 0.695 to 0.699 | int1 extracted | met |
| ota1_gain: OTA1 DC gain in its integrator (dB) | at least 60 | 70.3 | 71.1 | 68.3 | int1 extracted | met |
| ota1_pm: OTA1 phase margin (deg) | at least 55 | 71.6 | 69.5 | 63.6 | int1 extracted | met |
| ota1_cm_pm: OTA1 common-mode loop phase margin (deg) | at least 45 | 84.1 | 92.5 | 76.3 | int1 extracted | met |
| vmax: OTA1 linear swing (V) | at least 0.80 | | 1.21 | | int1 extracted | met |
| ota2_pm: OTA2 phase margin (deg) | at least 55 | 73.2 | 83.9 | 64.1 | schematic | met |
| ota2_cm_pm: OTA2 common-mode loop phase margin (deg) | at least 45 | 79.9 | 83.4 | 77.0 | schematic | met, read across a right-half-plane pole at ss_cold, see ota2_cm_overshoot |
| wake: EN to READY (µs) | at most 10 | 8.84 | 8.84 | 8.84 | int1 extracted | met |
| ipd: power-down current, CLK running, IREF off (µA) | at most 2.0 | 0.19 | 0.15 | 0.77 | int1 extracted | met, with the clock's share underestimated (see the power bench below) |
| ipd_stretch: the same, stretch row (µA) | at most 0.5 | 0.19 | 0.15 | 0.77 | int1 extracted | missed at ff_hot, gates nothing, on the pending list |
| iactive: active current after READY, 0.4 of full scale (mA) | at most 0.7 | 0.40 | | | int1 extracted | met |
| sndr_model: peak SNDR in 20 kHz over an amplitude sweep, 65536 bits a point, noise on (dB) | at least 74 | 80.10 | 81.08 | 80.88 | model | met |
| sndr_model_stretch: the same, stretch row (dB) | at least 80 | 80.10 | 81.08 | 80.88 | model | met |
| model_agree: model's first-state peak on the transistors' replayed bits against theirs (%) | at most 10 | 2.20 | 0.11 | 0.50 | model and int1 extracted | met |
| logic_bench: failed checks of the sequencer's self-checking testbench | at most 0 | 0 | | | model with the sequencer's RTL, and the reset test | met |
| logic_reset: unknown outputs after reset in Icarus | at most 0 | 0 | | | RTL and synthesised gates | met |
| flow_setup: worst setup slack of the routed sequencer, slow and fast Liberty, 5% derate (ns) | at least 0 | 93.57 | | | routed layout | met |
| flow_hold: worst hold slack of the routed sequencer, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.151 | | | routed layout | met |
| flow_route: detailed-route violations of the routed sequencer | at most 0 | 0 | | | routed layout | met |

The project adds rows of its own for the cases found in review.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| dout_density: ones density of DOUT, 32 bits after READY, 0.4 of full scale | 0.6 to 0.8 | 0.719 | 0.688 | 0.719 | int1 extracted |
| dout_errors: bits after READY where DOUT differs from BIT | at most 0 | 0 | 0 | 0 | int1 extracted |
| vcm_settle: VCM settled to 1 mV after EN_B falls (µs) | at most 2.34 | 1.20 | 1.43 | 0.99 | int1 extracted |
| signs_zero: loop-filter zero (kHz) | 300 to 900 | 602 | 591 | 589 | int1 extracted |
| signs_phase: loop-filter phase at 5 MHz (deg) | -150 to -60 | -109.8 | -110.1 | -109.1 | int1 extracted |
| ota1_ugf: OTA1 loop unity-gain frequency (MHz) | at least 25 | 33.5 | 49.3 | 27.7 | int1 extracted |
| ota2_cm_overshoot: OTA2 output common mode after a 10 mV reference step (%) | at most 23 | 12.4 | 14.3 | 10.7 | schematic |
| sum_pole: sum-node time constant with the resistors' sidewall (ns) | at most 2.1 | 1.49 | 1.81 | 1.18 | schematic |
| dac_edge_spread: DAC edge spread against CLK (ps) | at most 20 | 2.7 | 4.5 | 1.5 | int1 extracted |
| comp_resolve: td less the 10 µV latch time and flop setup (ns) | at least 0 | 4.11 | 3.88 | 3.67 | schematic |
| comp_td: comparator clock to retiming clock (ns) | at most 7.8 | 5.28 | 6.31 | 4.47 | schematic |
| dac_ron: closed DAC switch resistance (Ω) | at most 1000 | 236 | 762 | 158 | schematic |

The configuration `signoff/int1.toml` judges the drawn leaves on their
own. In the same CI run it passed with zero DRC errors in KLayout's and
Magic's rules, an LVS match for both leaves, ota1_pm at 71.6°, 69.5° and
63.6° at tt, ss_cold and ff_hot on the extraction at the nearest trim
codes, and its planted layout fault caught by LVS. The three planted
faults of `signoff/ennead.toml` were caught too. OTA2's Miller capacitors
crossed give ota2_pm of 8.9°, 10.1° and 6.1° at tt, ss_cold and ff_hot
(schematic). The retiming flop's clock lines swapped in the comparator put
the DAC edge half a period late, and sndr_model reads 64.6, 64.8 and
65.8 dB (model). READY_CYCLE written as 43 in the sequencer raises READY a
cycle early, and the logic bench counts 182 failed checks. The configuration `signoff/kept_crossings.toml` passed
too, with comp_td at 7.34 ns for fast devices at 1.98 V and 85 °C with
high poly and MIM (the same figure as the Crossings page, schematic).

The converting benches picked these trim codes in the same run. The RC
error is what the replica reads at the chosen code, over the five mismatch
samples of the swing and density benches and the one of the sndr and wake
benches.

| Corner | First integrator | RC error (%) | Second integrator | RC error (%) |
|---|---|---|---|---|
| tt | 6 or 7 | -1.73 to 1.76 | 5 | -0.65 to -0.47 |
| ss_cold | 1 | -0.20 to 0.12 | 0 or 1 | -2.23 to 2.25 |
| ff_hot | 14 | -1.27 to -0.95 | 12 | 0.50 to 0.69 |

At tt the first integrator's RC lies near the level between codes 6 and 7,
and at ss_cold the second's near the level between codes 0 and 1, so the
replica's own mismatch picks either code in different samples. Either code
leaves under 2.3% of error. The first integrator's replica is built of the
bank's own unit capacitors, and `make int1-rc` reads the drawn network's
RC at the chosen codes as 0.999 of nominal at tt (code 6), 0.994 at
ss_cold (code 1) and 1.011 at ff_hot (code 14) (extracted, at 08b22ef).

The power bench prints the share of the running clock as well. With CLK
stopped the powered-down macro draws 0.003 µA at tt and 0.50 µA at ff_hot,
so the clock accounts for 0.18 and 0.28 µA of the totals above. The
sequencer's cells are simulated from the kit's netlists, which leave out
their junction and wiring capacitance, so the clock's share of ipd is
underestimated.

The model bench measured these parameters in the same run. The page
Real-number model explains each, and the page SNDR over input phases
compares the transistor record with the model's at eight input phases.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim codes | 6 and 5 | 1 and 1 | 14 and 12 |
| OTA1, OTA2 gain (dB) | 70.3, 62.7 | 71.1, 63.9 | 68.3, 60.1 |
| OTA1, OTA2 unity gain (MHz) | 33.5, 23.3 | 49.3, 23.0 | 27.7, 24.3 |
| Clipping level of each state (V) | 1.74, 1.69 | 1.56, 1.51 | 1.80, 1.75 |
| Sum-node pole (ns) | 1.49 | 1.81 | 1.18 |
| DAC edge after CLK (ns), DAC level (of full scale) | 6.04, 1.0076 | 7.56, 1.0074 | 5.02, 1.0077 |
| Input-referred noise, 10 Hz to 20 kHz, an estimate from .noise (nV/√Hz) | 140.8 | 131.5 | 145.4 |

The noise estimate lies above the plan's budget of 120 nV/√Hz, mostly
through OTA1's flicker noise (design notes, "First-integrator noise over
its budget"), and still leaves the model's peak 6 dB over the
specification's 74 dB. `make sweep` reads 79.8, 80.6 and 80.1 dB with
262144-bit records, and about 86 dB of dynamic range at every corner
(model, at bfc8c67). Over eight input phases at tt the transistor record
reads 76.75 to 82.61 dB (median 80.0) and the model without noise 75.96 to
84.54 dB (median 80.4) on the same records (`make sndr-phases`).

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
| `make replay` | Runs the swing stimulus on `loop` at one corner outside CI and replays its input and bits through the model's first-integrator equation |
| `make sweep` | Runs the model bench at tt, ss_cold and ff_hot, then the model's SNDR against level at each corner with 262144-bit records, outside CI, and draws `doc/model_sweep.png` |
| `make transfer` | Runs the model bench at the three corners, then the model's DC transfer from -0.9 to 0.9 of full scale, outside CI, and draws `doc/model_transfer.png` |
| `make sndr-phases` | Runs the sndr bench at tt at eight input phases and the model on the same eight records, outside CI, and writes `doc/sndr_phases.rst` |
| `make trim-ends` | Runs the ota1, ota2 and signs benches with both trim codes held at 0 and at 15 at every corner, outside CI |
| `make cases` | Writes the input files in `tests/cases` that the tests read |
| `make plots` | Draws the tt spectrum of the last signoff run into `doc/` (needs matplotlib) |
| `make costs` | Prints the run time of every bench of the last signoff run, as in the cost table below |
| `make layout` | Draws the first integrator's leaves, `ota1_core` and `int1_rc`, into `build/layout/` with `layout/int1.py` |
| `make layout-plot` | Draws `doc/int1_layout.png` from the layout |
| `make loop-cost` | Times 64 clock periods of `loop` at tt on the leaves' schematic and on their extraction, outside CI |
| `make int1-rc` | Reads the drawn first integrator's RC at every trim code and corner against its replica, outside CI |
| `make seq` | Synthesises the sequencer only |
| `make logic` | Runs the sequencer's self-checking bench on the model and its reset test in Icarus on the RTL and the gate netlist, into `build/logic` |
| `make flow` | Synthesises the sequencer, then places, routes and times it with the stock OpenROAD flow into `build/flow` (page Sequencer place and route) |
| `make flow-plot` | Runs `make flow` and draws `doc/seq_layout.png` from the routed layout |
| `make datasheet RUN=... RUN_NAME=...` | Fills the datasheet's figures table from a signoff run folder (`build/signoff/ennead/spec` after `make test`) |
| `make datasheet-plots` | Draws the model's spectrum at the peak (after `make sweep`) and the integrator swings at tt into `doc/` |

CI runs `.ci/run`, which installs the Python packages, checks the tools and
calls `make test`.

The Makefile exports `OPENBLAS_CORETYPE=Haswell` unless you set it, so
OpenBLAS runs the same kernels on every x86-64 processor with AVX2. On a
processor with AVX-512 its own kernels moved the scaling script's
second-state peak in the ninth digit. Run pytest through
`make pytest`, or set the variable yourself, because the tests hold the
model's design constants to twelve digits.

The project needs these tools on the path: ngspice 45, Yosys with
`read_slang`, Verilator 5 for the real-number model and the logic bench,
Icarus Verilog for the reset test, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` for the sequencer's flow, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (and matplotlib for the
plots), a Python 3 with the klayout module (`$PYTHON_EXE` if set),
and `signoff`, the project's sign-off tool. The sign-off of the drawn leaves
also calls KLayout, Magic and Netgen through `signoff`. The last line of a
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Benches

Every bench but model, logic and flow is a plain ngspice deck under `benches/`. Signals and clocks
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
| ota1, ota2 | int1 (drawn leaves), int2 | Loop gain, phase margin and common-mode margin of each OTA in its integrator at the corner's nearest trim codes, OTA1's swing, each OTA's clipping level, and OTA2's output common mode after a 10 mV step of its reference |
| signs | loop | Loop-filter zero and phase from VIP - VIN to QP - QN at the corner's nearest trim codes |
| model | blocks, then loop for the replay | A command bench. It measures the model's parameters from the ota1, ota2, sumpole and two small decks, replays the swing stimulus of `loop` through the model's first integrator, and sweeps the model's SNDR against level |
| sumpole | ffsum and comp | Time constant of the sum node, loaded by the precharging comparator |
| logic | seq, inside the model | A command bench. The self-checking testbench `logic/seq_tb.sv` runs the wake-up at nine EN phases, EN dropped during the wake-up and at 24 seeded random points, CLK stopped in power-down, and the ones density after READY at 0.4 of full scale, on the model with the sequencer's RTL. The reset test `logic/seq_reset_tb.sv` runs in Icarus on the RTL and on the synthesised gate netlist and counts unknown outputs |
| flow | seq | A command bench. The stock OpenROAD flow places and routes the synthesised netlist, then OpenSTA times it at the slow and fast corners with a 5% derate |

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

The table below comes from the clean-clone `.ci/run` at commit 1b6c6be on
an 8-core machine, printed by `make costs`. Each figure is the wall
time of one run on its own core, so it stands for its CPU time. Rows with
mismatch give the range over five samples. The clock periods are those of
each deck's transient, and AC and DC name its sweeps. The AC beside the
converting benches is the reading of the RC replicas. The model, logic and
flow benches are commands. The model's row gives the longest transient and
the sweeps of its decks, and the logic and flow benches run once, at no
analog corner. Every bench but comp, ota2, sumpole, logic and flow holds
the extracted first integrator.

| Bench | Runs | Clock periods | Seconds a run at tt | Seconds a run at ss_cold | Seconds a run at ff_hot | CPU-minutes |
|---|---|---|---|---|---|---|
| sndr | 3 | 8241 and AC | 3075 | 3360 | 2978 | 156.9 |
| swing | 15 | 558 and AC | 206 to 211 | 210 to 225 | 199 to 207 | 52.1 |
| density | 15 | 302 and AC | 112 to 132 | 114 to 118 | 108 to 111 | 28.5 |
| model | 3 | 558 and AC and DC and a command | 269 | 277 | 270 | 13.6 |
| power | 3 | 41 | 121 | 137 | 138 | 6.6 |
| wake | 3 | 84 and AC | 136 | 125 | 111 | 6.2 |
| comp | 3 | 5 and DC | 37 | 43 | 35 | 1.9 |
| ota1 | 3 | AC and DC | 29 | 26 | 32 | 1.5 |
| flow | 1 | a command | 68 | | | 1.1 |
| ota2 | 3 | 26 and AC and DC | 4.0 | 4.8 | 5.0 | 0.2 |
| logic | 1 | a command | 14 | | | 0.2 |
| signs | 3 | AC | 1.3 | 1.2 | 1.3 | 0.1 |
| sumpole | 3 | AC | 0.3 | 0.3 | 0.3 | 0.0 |

Of each model run, the transient of `loop` for the replay took most, and
the real-number model's build and sweep about 20 s. Of the logic run, the
Verilator build took 11 s. After the benches, signoff reran each planted
fault of `signoff/ennead.toml` in a copy: the model bench at every corner
with the comparator fault, the ota2 bench with the OTA2 fault and the logic
bench with the sequencer fault. The three share the cores, so the model
bench's third corner waited for the first two, and the reruns took 502 s
in all. `signoff/int1.toml` and `signoff/kept_crossings.toml` run beside
`signoff/ennead.toml` on one core each. In the same run the drawn block's
DRC took 54 s, its LVS and extraction 2 s each, its ota1 bench 120 s at
the three corners while every core was busy, and its planted fault 5 s.

The whole `.ci/run` took 65.4 minutes and 283.6 CPU-minutes (user and
system time of every process, pytest, synthesis, layout and the flow
included). The three sndr runs start first and take 156.9 CPU-minutes, so
the run used 1.81 times their CPU time, against the 2.1 allowed with the
model and the flow. It ended 8.4 minutes after the last of them, all but a
few seconds of that the fault reruns, against the 10 allowed, and every
other bench was done by minute 23 of the sign-off. Nothing else ran on the machine. The
run at 310792b, without the logic and flow benches and their fault, took
58.8 minutes and 283.7 CPU-minutes, 1.83 times its 154.7 CPU-minutes of
sndr runs, and ended 7.1 minutes after the last of them.

On a slower 8-core machine, where `make loop-cost` read 31 s on the
schematic and 36 to 37 s on the extraction at f845617, about twice the
figures below, the clean-clone run at 01c939d took 89.6 minutes
and 408.5 CPU-minutes, and its sndr runs took 4307, 4531 and 4226 s, so
the run used 1.88 times their 217.7 CPU-minutes. It ended 12.6 minutes
after the last of them, past the 10 allowed. The fault reruns took 756 s,
because the model bench's third corner again waited for the first two.
No other simulation ran on the machine during that run.

With the first integrator extracted and no model, the runs at e8c6011,
4d1f07d and 7a9331d took 42.1 to 43.6 minutes and 204 to 212
CPU-minutes, 1.68 times their 121.7 to 126.1 CPU-minutes of sndr runs.
With the first integrator on the schematic, the runs at fb5ba48, 1d82aed
and 8d83a24 took 36.7 to 38.2 minutes and 177 to 182 CPU-minutes, 1.68 to
1.70 times their 104.0 to 108.4 CPU-minutes of sndr runs. The extraction
made the sndr runs about 15% longer.

#### The extracted loop

Magic extracts every finger and dummy of a drawn leaf as a device of its
own. The table counts the devices of each leaf in the schematic and in
the extraction that `signoff/int1.toml` wrote in the CI run at e8c6011.

| Leaf | Transistors, schematic | Transistors, extracted | Resistors, schematic and extracted | MIM capacitors, schematic and extracted | Wiring capacitors, extracted |
|---|---|---|---|---|---|
| ota1_core | 24 | 35 (2 dummies) | 4 and 22 | 4 and 4 | 190 |
| int1_rc | 14 | 14 | 16 and 18 (2 dummies) | 212 and 220 (8 dummies) | 244 |

`make loop-cost` runs `loop` for 76.5 clock periods at tt (reset released
at edge 12, then 64 converting periods) at trim codes 6 and 5, once on the
leaves' schematic and once on their extraction, one run at a time on one
core. In three pairs of runs at 5ae0eb6 ngspice took 15.3 to 15.8 s on the
schematic and 17.2 to 18.3 s on the extraction, 0.20 to 0.21 and 0.22 to
0.24 CPU-seconds a period. The extracted loop costs 14% more per period,
within the 25% allowed. The sndr runs grew by about 18% between CI runs,
which also differ in load.

The same benches cost different amounts on different machines. In the
clean-clone run at 8ab4bda the sndr runs took 169 CPU-minutes and the swing
runs 1.7 times as long as in the schematic runs above. In the run at
19b57d4 the sndr runs took 119.8 CPU-minutes but the comp, power and wake
benches about as long as before, so that run used 1.90 times the CPU time
of its sndr runs. Those three benches now run at larger maximum steps
(0.5, 20 and 48 ns), chosen where their figures stay within 3.1 ps, 0.7%
and 2.4 ns of the old steps at every corner.

Each bench has a time-out of about twice its longest run on the slower
machine of the run at 8ab4bda, so a run that slows down fails at once. For
the comp, power and wake benches, which have changed since, that is their
schematic run here times 1.7. The sndr runs get 95 minutes instead,
because twice their run would outlast CI's own limit of 120 minutes.

The sndr record stays at 8192 bits (see the spread under Results), and
every simulation keeps reltol = 1e-4. A sndr run at 1e-3 took half the
time but read 61.3 dB, with 557 ps of DAC edge spread (schematic, tt, a
sndr run made while the first cut was brought up, whose commit was not
recorded).
