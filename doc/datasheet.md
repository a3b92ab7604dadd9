# Ennead-Loop datasheet

Ennead-Loop is a second-order continuous-time delta-sigma modulator macro
for the sensor and audio input of a SKY130 microcontroller. It converts a
differential input in a 20 kHz band, with a full scale of ±0.6 V
differential, into a 1-bit stream at 5.12 MHz, an oversampling ratio of 128.
Your decimator takes the stream from DOUT while READY is high. Between
conversions the macro powers down to leakage, and after EN rises it wakes to
valid bits on a fixed schedule.

The loop filter is CIFF, L(s) = k1/s + k2/s² with k1 = 1.5 and k2 = 1 and s
normalised to the clock, so the noise transfer function is (1 - z⁻¹)². Both
integrators are active-RC around fully differential two-stage Miller OTAs,
scaled for dynamic range. The feedforward is summed in poly resistors at a
StrongARM comparator. A flop clocked a fixed delay after the comparator
retimes its decision and drives an NRZ resistor DAC, so the DAC edges do not
move with the comparator's resolution time. The top cell is `ennead`. It
holds the analog cell `loop` and the wake-up sequencer, synthesised to
sky130_fd_sc_hd cells.

```
 VIP, VIN ──Rin──► INT1 ──► INT2 ──► FFSUM ──► StrongARM ──► SR latch ──► retiming flop ──► BIT ──► DOUT
                    ▲  T1 trim  T2 trim                                                      │
                    └──────────── DAC (switches to VREFP and VREFN) ◄─────────────────────────┘
 IREF ──► BIAS (mirrors, VCM divider, power-down switches)
 CLK, EN ──► SEQ (synchroniser, clock gate, counter) ──► READY, and the loop's reset and clock enable
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIP, VIN | input | Differential input, common mode VDD/2, ±0.6 V differential full scale |
| VREFP, VREFN | input | DAC references, VDD/2 + 0.3 V and VDD/2 - 0.3 V |
| IREF | input | Reference current, 10 µA into the pin. Turn it off in power-down |
| CLK | input | 5.12 MHz clock. It may keep running in power-down |
| EN | input | Enable, asynchronous. High to convert, low to power down. Hold it low while VDD ramps up |
| T1_0 to T1_3 | input | First-integrator capacitor trim, T1_0 the LSB |
| T2_0 to T2_3 | input | Second-integrator capacitor trim, T2_0 the LSB |
| DOUT | output | Bitstream, BIT gated by READY |
| READY | output | High from the 44th clock edge after the synchronised enable |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## Supplies and references

The macro runs from one supply, VDD, between 1.62 V and 1.98 V. The DAC
references set the full scale. With VREFP - VREFN = 0.6 V, a differential
input of ±0.6 V is full scale. The references and the input should sit at
VDD/2. The macro generates its own internal common mode, VCM, from a divider
in the bias block that is switched off in power-down, so VCM is not a pin.
IREF takes 10 µA into the pin from a current source, and it should be turned
off while EN is low, since the power-down current is given with IREF off.

## Operation

### Wake-up

Hold EN low while VDD ramps up. The sequencer has no power-on reset and is
reset only while EN is low, so if EN is high from power-up, READY can rise
while the integrators stay in reset.

EN is asynchronous. When it rises, a two-flop synchroniser passes it to the
sequencer, and the edges in the table count from the edge at which the
synchronised enable arrives. The schedule is fixed and has no register.

| Clock edge | What happens |
|---|---|
| 0 | The bias and the VCM divider turn on. RST holds both integrators at zero |
| low phase before 12 | CK_EN rises and enables the comparator clock |
| 12 | RST falls and the loop starts converting |
| 12 to 43 | The 32 comparator decisions are blanked, DOUT stays low |
| 44 | READY rises and DOUT follows BIT |

READY rises 45 or 46 clock periods after EN, between 8.79 µs and 8.98 µs
depending on where EN rises within a period. VCM settles to 1 mV within the
12 reset cycles.

### Converting

While READY is high, DOUT carries one bit a clock period. Take DOUT at each
rising CLK edge at which READY was already high. A DC input of x times
full scale gives a ones density of (1 + x)/2, for example 0.70 at 0.4 of
full scale. Hold the trim pins and the references steady while the macro
converts.

### Power-down

When EN falls, every output returns to power-down at once, without waiting
for the clock. Every mirror gate, each OTA's first-stage outputs and each
common-mode control node are switched to the rail that turns off what they
drive, the DAC switches open, RST is asserted, and DOUT and READY go low.
The clock may keep running, because only the two synchroniser flops and one
clock gate see it in power-down. Turn IREF off as well. If EN falls while
CLK is high, CK_EN falls at once and cuts the comparator's clock pulse
short. That decision never reaches DOUT, which is already low.

The ipd row of the figures table gives the power-down current with CLK
running and IREF off. The sequencer's cells are simulated from the kit's
netlists, which leave out their junction and wiring capacitance, so the
clock's share of ipd is underestimated.

You may drop EN at any point of the wake-up. The sequencer then starts
again from the next rising edge of EN, and READY never rises earlier than
the schedule above allows. The sequencer's self-checking testbench runs
the wake-up at nine phases of EN against CLK, drops EN for one and for
five cycles at eight chosen points and at 24 seeded random ones, stops
CLK in power-down at either level, and takes the ones density after
READY, on the real-number model with the sequencer's RTL. A reset test in
Icarus checks that no output is unknown after reset, on the RTL and on
the synthesised gate netlist. The page Sequencer place and route
(`doc/flow.rst`) shows the routed sequencer and its timing.

### Trim codes and RC calibration

Each integrator's time constant is set by a 4-bit capacitor bank, C =
Cnom(0.78 + 0.036·code), which spans 0.78 to 1.32 of Cnom in steps of 3.6%.
Code 6 is near the nominal RC at tt. The RC product of the poly resistors
and MIM capacitors moves by much more than a step over process and
temperature, so the codes must come from a calibration at the operating
point.

The macro does not contain the calibration. Two replica cells,
`int1_replica` and `int2_replica`, are placed beside it for your RC
calibration. Each is a first-order RC low-pass from IN to OUT, made of four
of its integrator's input resistors in series loading 0.78 Cnom built as the
bank is built. The first integrator's replica is made of 65 of the bank's own
unit capacitors, so that it follows the unit's perimeter capacitance over
the capacitor corners. The testbenches set the codes this way, and your
calibration should do the same:

1. Bias IN at VDD/2, where the integrators' resistors sit, and measure the
   replica's time constant τ. The testbenches take one AC point at 80 kHz,
   τ = -Im(H)/(ω·Re(H)).
2. Divide τ by its nominal value, 1.2653 µs for the first replica and
   2.9661 µs for the second, to get the RC unit r.
3. Reject a reading outside 0.6 to 1.6, as the testbenches do.
4. Take code = round((1/r - 0.78)/0.036), limited to 0 to 15.
5. Drive T1 and T2 with the two codes before EN rises. The testbenches
   drive each pin to VDD or VSS through 1 kΩ.

The converting testbenches picked these codes at the three sign-off corners,
with mismatch, in the clean-clone CI run at 1b6c6be (extracted first
integrator). The RC error is what the replica reads at the chosen code.

| Corner | T1 code | RC error, first integrator (%) | T2 code | RC error, second integrator (%) |
|---|---|---|---|---|
| tt | 6 or 7 | -1.73 to 1.76 | 5 | -0.65 to -0.47 |
| ss_cold | 1 | -0.20 to 0.12 | 0 or 1 | -2.23 to 2.25 |
| ff_hot | 14 | -1.27 to -0.95 | 12 | 0.50 to 0.69 |

Where the RC lies near the level between two codes, the replica's own
mismatch picks either code in different samples, and either leaves under
2.3% of error. At the crossings of process, supply, temperature and passive
corners that the operating range also allows, the swing bench picked the
codes below (`make crossings` at 7a9331d, schematic with the drawn unit
capacitors, nominal sample). At two of them the bank does not reach the RC,
as the section on what is not yet covered explains.

| Crossing | T1 code | RC error (%) | T2 code | RC error (%) |
|---|---|---|---|---|
| ss, 1.62 V, -40 °C, typical poly and MIM | 8 | -0.89 | 7 | 0.43 |
| ff, 1.62 V, 85 °C, low poly and MIM | 14 | -1.16 | 12 | 0.60 |
| ss, 1.62 V, -40 °C, low poly and MIM | 15 | -10.66 | 15 | -3.74 |
| ff, 1.98 V, 85 °C, high poly and MIM | 0 | 8.62 | 0 | 11.50 |

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply VDD | 1.62 V to 1.98 V, 1.8 V typical |
| Temperature | -40 °C to 85 °C |
| Clock | 5.12 MHz, 50% duty cycle |
| Signal band | 20 kHz |
| Input | VDD/2 common mode, ±0.6 V differential full scale |
| References | VDD/2 ± 0.3 V |
| Reference current | 10 µA into IREF |

The testbenches drive every input through a real source impedance with
0.5 ns edges: 500 Ω on each input, 100 Ω on each reference, on CLK and on
EN, 1 kΩ on each trim pin and 10 MΩ in parallel with the reference current.
DOUT and READY are loaded with 5 fF. The figures below are taken at three
corners.

| Corner | Devices | VDD (V) | Temperature (°C) | Poly and MIM |
|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical |
| ss_cold | slow | 1.62 | -40 | high |
| ff_hot | fast | 1.98 | 85 | low |

## Figures

The table is generated from a sign-off run by `make datasheet`, and every
row of the specification's limits and of the project's own configuration
stands in it. A row whose part is not built yet stands as not built, with
the reason from the pending list.

<!-- figures table: generated by scripts/datasheet_table.py from the clean-clone CI run at 1b6c6be. Edit the script, not the table. -->

Every figure in the two tables below comes from the clean-clone CI run at
1b6c6be. Rows with mismatch give the least to the greatest figure over the
samples at each corner. The column Source names what was simulated:
"extracted" is Magic's extraction of the first integrator's leaves with
every other block on its schematic, "schematic" holds no part of the first
integrator, and "model" is the real-number model with block parameters that
its bench measured in the same run. "RTL and gates" is the sequencer's RTL
inside the model and, for the reset test, its synthesised gate netlist too,
and "routed layout" the sequencer after the OpenROAD flow. A blank figure is
a corner at which the row is not held. The logic and flow rows hold no
analog corner, so their one figure stands under tt, and the flow's is the
worst of its own slow and fast Liberty corners.

#### The specification's rows

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| sndr_model: peak SNDR in 20 kHz on the model, level swept, 65536 bits a point, noise on (dB) | at least 74 | 80.10 | 81.08 | 80.88 | model | met |
| sndr_model_stretch: the same, stretch row (dB) | at least 80 | 80.10 | 81.08 | 80.88 | model | met, stretch row |
| sndr_tt: SNDR in 20 kHz on the transistors, -3 dBFS at 3.125 kHz, one 8192-bit record (dB) | at least 74 | 76.75 |  |  | extracted | met |
| sndr_tran: the same record at every corner (dB) | at least 74 | 76.75 | 82.48 | 80.32 | extracted | met |
| model_agree: model's first-state peak against the transistors' on the same bits (%) | at most 10 | 2.20 | 0.11 | 0.50 | model | met |
| int1_peak: first-integrator peak at -3 dBFS (V) | at most 0.68 | 0.50 to 0.55 | 0.51 to 0.56 | 0.51 to 0.58 | extracted | met |
| int2_peak: second-integrator peak at -3 dBFS (V) | at most 0.8 | 0.20 to 0.40 | 0.23 to 0.38 | 0.21 to 0.30 | extracted | met |
| density: ones density at 0.4 of full scale, 256 bits after READY | 0.68 to 0.72 | 0.695 to 0.699 | 0.695 to 0.699 | 0.695 to 0.699 | extracted | met |
| ota1_gain: OTA1 DC gain in its integrator (dB) | at least 60 | 70.3 | 71.1 | 68.3 | extracted | met |
| ota1_pm: OTA1 phase margin (deg) | at least 55 | 71.6 | 69.5 | 63.6 | extracted | met |
| ota1_cm_pm: OTA1 common-mode loop phase margin (deg) | at least 45 | 84.1 | 92.5 | 76.3 | extracted | met |
| vmax: OTA1 linear swing, Vmax (V) | at least 0.8 |  | 1.21 |  | extracted | met |
| ota2_pm: OTA2 phase margin (deg) | at least 55 | 73.2 | 83.9 | 64.1 | schematic | met |
| ota2_cm_pm: OTA2 common-mode loop phase margin (deg) | at least 45 | 79.9 | 83.4 | 77.0 | schematic | met |
| wake: EN to READY (µs) | at most 10 | 8.84 | 8.84 | 8.84 | extracted | met |
| iactive: active current after READY at 1.8 V, 0.4 of full scale (mA) | at most 0.7 | 0.40 |  |  | extracted | met |
| ipd: power-down current, CLK running, IREF off (µA) | at most 2 | 0.19 | 0.15 | 0.77 | extracted | met |
| ipd_stretch: the same, stretch row (µA) | at most 0.5 | 0.19 | 0.15 | 0.77 | extracted | missed, stretch row |
| logic_bench: failed checks of the sequencer's self-checking bench | at most 0 | 0 |  |  | RTL and gates | met |
| logic_reset: unknown outputs after reset in Icarus | at most 0 | 0 |  |  | RTL and gates | met |
| flow_setup: worst setup slack of the routed sequencer, slow and fast, 5% derate (ns) | at least 0 | 93.57 |  |  | routed layout | met |
| flow_hold: worst hold slack of the routed sequencer, slow and fast, 5% derate (ns) | at least 0 | 0.15 |  |  | routed layout | met |
| flow_route: detailed-route DRC violations of the routed sequencer | at most 0 | 0 |  |  | routed layout | met |

#### The project's own rows

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| dout_density: ones density of DOUT, 32 bits after READY, 0.4 of full scale | 0.6 to 0.8 | 0.719 | 0.688 | 0.719 | extracted | met |
| dout_errors: bits after READY where DOUT differs from BIT | at most 0 | 0 | 0 | 0 | extracted | met |
| vcm_settle: VCM settled to 1 mV after EN_B falls (µs) | at most 2.34 | 1.20 | 1.43 | 0.99 | extracted | met |
| dac_edge_spread: DAC edge spread against CLK (ps) | at most 20 | 2.7 | 4.5 | 1.5 | extracted | met |
| comp_td: comparator clock to retiming clock (ns) | at most 7.8 | 5.28 | 6.31 | 4.47 | schematic | met |
| comp_resolve: td less the 10 µV latch time and the flop's setup (ns) | at least 0 | 4.11 | 3.88 | 3.67 | schematic | met |
| dac_ron: closed DAC switch resistance (Ω) | at most 1000 | 236 | 762 | 158 | schematic | met |
| ota1_ugf: OTA1 loop unity-gain frequency (MHz) | at least 25 | 33.5 | 49.3 | 27.7 | extracted | met |
| ota2_cm_overshoot: OTA2 output common mode after a 10 mV reference step (%) | at most 23 | 12.4 | 14.3 | 10.7 | schematic | met |
| signs_zero: loop-filter zero (kHz) | 300 to 900 | 602 | 591 | 589 | extracted | met |
| signs_phase: loop-filter phase at 5 MHz (deg) | -150 to -60 | -109.8 | -110.1 | -109.1 | extracted | met |
| sum_pole: sum-node time constant with the resistors' sidewall (ns) | at most 2.1 | 1.49 | 1.81 | 1.18 | schematic | met |

<!-- end of the figures table -->

### SNDR

The SNDR of one 8192-bit transistor record spreads by several dB with the
input's phase against the clock, so the macro's SNDR is stated from the
real-number model's long records. The model takes every block parameter
(each integrator's RC at its trim code, each OTA's gain and unity-gain
frequency, the clipping levels, the sum-node pole, the DAC's delay and level
and the input-referred noise) from block runs at the same corner, with the
first integrator extracted. The transistor records are shown beside them as
checks.

| Figure | tt | ss_cold | ff_hot | Source and run |
|---|---|---|---|---|
| Peak SNDR, 262144 bits a point (dB) | 79.77 at -3.5 dBFS | 80.58 at -2.5 dBFS | 80.07 at -2.75 dBFS | model, `make sweep` at bfc8c67 |
| SNDR at -3 dBFS, 262144 bits (dB) | 79.28 | 80.17 | 79.63 | model, `make sweep` at bfc8c67 |
| Dynamic range (dB) | about 86 | about 86 | about 86 | model, `make sweep` at bfc8c67 |
| Peak SNDR, 65536 bits a point, row sndr_model (dB) | 80.10 | 81.08 | 80.88 | model, clean-clone CI run at 1b6c6be |
| One 8192-bit record at -3 dBFS and 3.125 kHz (dB) | 76.75 | 82.48 | 80.32 | extracted, clean-clone CI run at 1b6c6be |
| The same record at eight input phases (dB) | 76.75 to 82.61, median 79.97 | | | extracted, `make sndr-phases` at 97c0e4b |
| The model on those eight records without noise (dB) | 75.96 to 84.54, median 80.35 | | | model, `make sndr-phases`, parameters at 7b218d1 |

ngspice's devices are silent in a transient, so the transistor records hold
no thermal or flicker noise. The model adds the noise estimate from
.noise at the input, which sets its peak. Without noise, the model's own
quantisation noise reads 82.5 dB at its peak with the ideal parameters
(model, `python3 -m model.sim sweep --ideal` at 7e2a2ba).

## Plots

The model's SNDR against input level at the three corners, 262144 bits a
point (model, `make sweep` at bfc8c67). The dashed line is 74 dB.

![Model SNDR against level](model_sweep.png)

The model's output spectrum at tt at the peak level of that sweep, one
record of 262144 bits with the noise estimate on (model, parameters from
`make sweep` at bfc8c67, drawn by `make datasheet-plots`).

![Model spectrum at tt](model_spectrum.png)

The model's ones density against DC input at the three corners, 16384 bits
a point (model, `make transfer` at bfc8c67). The DAC's level of 1.0076 of
the input path's full scale gives a gain error of 0.76%.

![Model DC transfer](model_transfer.png)

The transistor spectrum of the sndr bench's 8192-bit record at tt
(extracted, clean-clone CI run at 1b6c6be, drawn by the script behind
`make plots`), which reads 76.75 dB.

![Transistor spectrum at tt](sndr_spectrum_tt.png)

Both integrator states at tt over the swing bench's record, a -3 dBFS sine
at 10 kHz, against their limits of 0.68 V and 0.80 V. The shaded window is
the 512 bits after edge 44 over which the bench measures the peaks
(extracted, `make int-swings` at 1b6c6be, which runs the swing bench with
its state record switched on).

![Integrator swings at tt](int_swings.png)

The drawn first integrator, the network `int1_rc` on the left and the
amplifier core `ota1_core` on the right (`make layout-plot`). The page
First integrator layout describes it.

![First integrator layout](int1_layout.png)

The routed sequencer, 50 × 50 µm, from the stock OpenROAD flow on its
synthesised netlist (routed layout, flow bench of the clean-clone CI run at
1b6c6be). Its 70 cells include 12 of the clock tree, 8 buffers and 16 taps.

![Routed sequencer](seq_layout.png)

## What is not yet covered

The input-referred noise is an estimate. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the model bench takes
the first integrator's .noise with the loop held at its operating point and
the DAC switches closed, averaged from 10 Hz to 20 kHz. It reads 140.8,
131.5 and 145.4 nV/√Hz at tt, ss_cold and ff_hot (model bench, clean-clone
CI run at 1b6c6be, extracted first integrator), over the design's budget of
120 nV/√Hz, mostly through OTA1's flicker noise. The model's peak SNDR still
clears the specification's 74 dB by about 6 dB with this noise.

The trim bank does not reach the RC at two crossings (trim_range on the
pending list, and the page Crossings). With fast devices at 1.98 V and
85 °C and high poly and MIM, code 0 leaves +8.6% of RC error on the first
integrator and +11.5% on the second. With slow devices at 1.62 V and -40 °C
and low poly and MIM, code 15 leaves -10.7% and -3.7%, and the first state
peaks at 0.673 V against 0.68 V (`make crossings` at 7a9331d, schematic
with the drawn unit capacitors, nominal sample). The first integrator's RC
spans about 0.68 to 1.39 of nominal, against the bank's 0.78 to 1.32. No
SNDR run covers the crossings.

These items also stand on the pending list:

| Item | What is open |
|---|---|
| ipd_stretch | The stretch row of 0.5 µA of power-down current, missed at ff_hot with 0.77 µA |
| res_sidewall | The sidewall capacitance of the poly resistors is counted in the feedforward sum only |
| bank_float | An open trim bank's node floats and leaks into the summing node at ff_hot |
| seq_pin_area | The routed sequencer's DOUT pin has less met3 than the minimum area until the top-level route meets it |
| provenance_label | signoff's own table labels every row "schematic", so the Source column above is read from the run folders instead |
