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
| T1_0 to T1_3 | input | First-integrator capacitor trim, code 6 is nominal |
| T2_0 to T2_3 | input | Second-integrator capacitor trim, code 6 is nominal |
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
and the nearest code then leaves at most ±2.2% of error.

## Results

The tables show the figures of the first cut, simulated on the schematic
with estimated wire loads. None comes from an extracted layout, and none
from the real-number model, which is not built yet. Rows not yet met, and
parts not yet built, are listed in `signoff/pending` with their reasons,
and the CI run prints that list.

Every figure in the two tables below comes from the `signoff run
signoff/ennead.toml` that `.ci/run` made on a clean clone at commit
fa3aa23, on the schematic. Rows with mismatch show the range over five
fixed-seed samples.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| sndr_tt, sndr_tran: SNDR in 20 kHz, -3 dBFS, 3.125 kHz, 8192 bits (dB) | at least 74 | 84.9 | 86.9 | 75.5 | met |
| int1_peak: first-integrator peak (V) | at most 0.68 | 0.46 to 0.55 | 0.37 to 0.42 | 0.72 to 0.80 | missed at ff_hot, pending |
| int2_peak: second-integrator peak (V) | at most 0.80 | 0.17 to 0.25 | 0.13 to 0.16 | 0.43 to 0.64 | met |
| density: ones density at 0.4 of full scale | 0.68 to 0.72 | 0.695 to 0.699 | 0.695 to 0.699 | 0.695 to 0.699 | met |
| ota1_gain: OTA1 DC gain in its integrator (dB) | at least 60 | 71.0 | 71.6 | 69.4 | met |
| ota1_pm: OTA1 phase margin (deg) | at least 55 | 79.1 | 92.5 | 67.2 | met |
| ota1_cm_pm: OTA1 common-mode loop phase margin (deg) | at least 45 | 81.2 | 86.8 | 75.7 | met |
| vmax: OTA1 linear swing (V) | at least 0.80 | | 1.20 | | met |
| ota2_pm: OTA2 phase margin (deg) | at least 55 | 72.6 | 83.0 | 64.3 | met |
| ota2_cm_pm: OTA2 common-mode loop phase margin (deg) | at least 45 | 79.8 | 83.3 | 76.8 | met |
| wake: EN to READY (µs) | at most 10 | 8.84 | 8.84 | 8.84 | met |
| ipd: power-down current, CLK running, IREF off (µA) | at most 2.0 | 0.18 | 0.15 | 0.76 | met |
| iactive: active current at 1.8 V (mA) | at most 0.7 | 0.40 | | | met |
| sndr_model, model_agree | | | | | model not built, pending |

The project adds rows of its own for the cases found in review.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vcm_settle: VCM settled to 1 mV after EN_B falls (µs) | at most 2.34 | 1.21 | 1.43 | 0.99 |
| signs_zero: loop-filter zero (kHz) | 300 to 900 | 573 | 472 | 721 |
| signs_phase: loop-filter phase at 5 MHz (deg) | -150 to -60 | -107.6 | -106.8 | -108.6 |
| ota1_ugf: OTA1 loop unity-gain frequency (MHz) | at least 25 | 34.4 | 42.4 | 32.3 |
| dac_edge_spread: DAC edge spread against CLK (ps) | at most 20 | 2.8 | 4.0 | 1.6 |
| comp_resolve: td less the 10 µV latch time and flop setup (ns) | at least 0 | 4.81 | 4.67 | 4.27 |
| comp_td: comparator clock to retiming clock (ns) | at most 7.8 | 5.97 | 7.09 | 5.07 |
| dac_ron: closed DAC switch resistance (Ω) | at most 1000 | 237 | 762 | 158 |

The first integrator's peak misses at ff_hot because this first cut holds
both integrators at trim code 6 at every corner. At ff_hot the RC product
is about 0.78 of nominal, so the integrator gains and the first state
grow. The benches will find the nearest code at each corner next.

The spectrum below is the tt record of the same run, drawn by `make plots`
(scripts/plot_spectrum.py) from the bitstream that the sndr bench wrote.

![SNDR spectrum at tt](doc/sndr_spectrum_tt.png)

The scaling script reads 80.6 dB of SQNR for the loop as it models it
(single-pole OTAs, 8.4 ns of loop delay, no noise) at -3 dBFS and
3.125 kHz over 65536 bits, and 75.7 to 83.0 dB over 16 records
of 8192 bits with different start phases (model, `make drs`).

## Commands

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer and writes `cells/seq.spice`, then runs a short transistor conversion of `loop` at tt (the swing bench, about 560 clock periods) and prints its figures |
| `make test` | The test command. Runs pytest, then `signoff run` whole on every configuration in `signoff/` |
| `make drs` | Prints the dynamic range scaling and every component value |
| `make plots` | Draws the tt spectrum of the last signoff run into `doc/` (needs matplotlib) |
| `make seq` | Synthesises the sequencer only |

CI runs `.ci/run`, which installs the Python packages, checks the tools and
calls `make test`.

The project needs these tools on the path: ngspice 45, Yosys with
`read_slang`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy
and pytest, and `signoff`, the project's sign-off tool. The last line of a
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Benches

Every bench is a plain ngspice deck under `benches/`. Signals and clocks
come through a real source impedance with 0.5 ns edges, and each block is
loaded by its next stage. The cost below is in seconds of one core at tt
on this machine, one thread per run. The four short benches were timed on
their own, and the others are the run times of the same CI run.

| Bench | Cell | Runs in CI | Clock periods | Seconds at tt | Seconds per period |
|---|---|---|---|---|---|
| ota1 | int1 | 3 | AC and DC sweep | 12 | |
| ota2 | int2 | 3 | AC | 1.2 | |
| comp | comp and dac | 3 | input sweep and DC sweep | 160 | |
| signs | loop | 3 | AC | 1.4 | |
| swing | loop | 15 | 558 | 185 | 0.33 |
| density | ennead | 15 | 317 | 577 | 1.8 |
| sndr | loop | 3 | 8241 | 2776 | 0.34 |
| wake | ennead | 3 | 61 | 103 | 1.7 |
| power | four ennead macros | 3 | 101 | 1360 | 13.5 |

A 64-period run of `loop` alone took 17.4 CPU-seconds at tt (0.27 s per
period) before the long benches were written. The `ennead` macro costs
five to six times as much per period as `loop`, because the sequencer's
standard cells outnumber the analog devices. The benches for the swing and
SNDR therefore drive `loop` with its control pins held at their running
levels, and only the density, wake and power benches run the whole macro.

The whole CI run took 73 minutes on 8 cores, 403 CPU-minutes in all. The
three sndr runs, at about 46 minutes each, start only after the shorter
benches and set the length.

The sndr record stays at 8192 bits, because the whole run stays under 100
minutes on 8 cores. Every simulation runs at reltol = 1e-4. A sndr run at
1e-3 took half the time but read 61.3 dB, with 557 ps of DAC edge spread.
