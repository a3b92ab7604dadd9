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

Each trim bank is C = Cnom(0.78 + 0.036·code). The kit's RC spread over
the corners lies within the bank's range, and the nearest code leaves at
most ±2.2% of error.

## Results

The table shows the figures of the first cut. Each comes from the run named
beside it, on the schematic with estimated wire loads. None comes from an
extracted layout or from the model yet. Rows not yet met, and parts not yet
built, are listed in `signoff/pending` with their reasons, and the CI run
prints that list.

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer and writes `cells/seq.spice`, then runs a short transistor conversion of `loop` at tt (the swing bench, 600 clock periods) and prints its figures |
| `make test` | The test command. Runs pytest, then `signoff run` whole on every configuration in `signoff/` |
| `make drs` | Prints the dynamic range scaling and every component value |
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
loaded by its next stage. The CPU cost below was measured at tt on this
machine, one thread per run.

CPU_TABLE

The sndr record stays at 8192 bits. The whole CI run fits well inside 100
minutes on 8 cores, so the record was not shortened.
