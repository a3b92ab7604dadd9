Real-number model
=================

The real-number model ``model/ennead_model.sv`` is a SystemVerilog view of
the whole macro. It has the macro's pins, with VIP and VIN as ``real``
ports, and it holds the sequencer's own RTL (``rtl/seq.sv``), so the wake-up
schedule, READY and DOUT behave as on silicon. The loop is written in state
space. Its states are the two integrator outputs, each behind a single pole
for its OTA, and the sum node:

.. code-block:: text

   x1' = (u + n - d)/tau1 - 2 y1/(A1 tau1)     first integrator, leak of its finite gain
   y1' = 2 pi f1 (x1 - y1)                     OTA1 as a single pole
   x2' = y1/tau2 - y2/(A2 tau2)                second integrator
   y2' = 2 pi f2 (x2 - y2)                     OTA2
   q'  = (g1 y1 + g2 y2 - q)/tau_s             sum node
   tau1 = Rin C1nom rc1_unit (0.78 + 0.036 T1)
   tau2 = Ri2 C2nom rc2_unit (0.78 + 0.036 T2)

Here u is VIP - VIN, n the input-referred noise and d the DAC level
(dac_level_fs times 0.6 V, with the sign of BIT). g1 and g2 are the
feedforward weights of the scaled design. Both integrator states clip at
their measured level. At each rising CLK edge while CK_EN is high the
comparator takes the sign of q, and BIT and the DAC follow dac_delay_ns
later. RST holds the integrators at zero, and power-down (EN low) holds
every state at zero with the DAC open. The states use the scaling model's
non-inverting signs, so compare them with the transistors' by magnitude.

The model integrates exactly between its updates, with the input taken as a
straight line from one update to the next. It updates at each rising CLK
edge, at each DAC edge, whenever VIP or VIN changes, and at least eight
times a clock period.

Using the model
---------------

Compile the model with Verilator, together with the sequencer and the
kit's own Verilog models of the clock gate, read where they lie in the PDK:

.. code-block:: sh

   verilator --binary --timing --timescale 1ns/1ps -DFUNCTIONAL -DUNIT_DELAY=#1 \
     --top-module YOUR_TESTBENCH YOUR_TESTBENCH.sv model/ennead_model.sv rtl/seq.sv \
     $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
     $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

``python3 -m model.sim build --folder DIR`` does the same for the project's
own testbench, ``model/ennead_model_tb.sv``. Icarus (``iverilog -g2012``)
also compiles the model and gives the same bits, but it runs hundreds of
times slower.

In your testbench, take EN low once before you raise it. The sequencer's
flops are reset by the falling edge of EN, and a two-state simulator starts
EN at 0 without an edge. Drive VIP and VIN with fresh samples of your
signal at least eight times a clock period, and at each rising CLK edge,
because the model draws a straight line between the samples it sees. Take
DOUT at each rising CLK edge at which READY was already high, as on
silicon.

The block parameters are plusargs. Without them the model is the ideal
scaled design.

.. list-table::
   :header-rows: 1
   :widths: 22 12 46 20

   * - Plusarg
     - Unit
     - Meaning
     - Default
   * - rc1_unit, rc2_unit
     - 1
     - RC product of each integrator's unit over nominal, as the RC
       replica reads it
     - 1/0.996, so that code 6 is nominal
   * - ota1_gain_db, ota2_gain_db
     - dB
     - Each OTA's DC gain loaded by its integrator
     - 200
   * - ota1_ugf_mhz, ota2_ugf_mhz
     - MHz
     - Each OTA's loop unity-gain frequency in its integrator, the pole
     - 25, 15
   * - clip1_v, clip2_v
     - V
     - Differential level at which each integrator's state clips
     - 10
   * - sum_tau_ns
     - ns
     - Time constant of the sum node
     - 2.1
   * - dac_delay_ns
     - ns
     - Rising CLK edge to the DAC edge
     - 8.4
   * - dac_level_fs
     - 1
     - DAC level through Rdac as a fraction of the input's full scale
     - 1
   * - noise_nv_rthz
     - nV/√Hz
     - Input-referred differential noise density, white
     - 0
   * - seed
     - 1
     - Seed of the noise, so that a run repeats exactly
     - 1

The trim codes come from the T1 and T2 pins, not from plusargs, so an RC
calibration in your testbench can set them as it would on silicon.

Parameters at each corner
-------------------------

The command bench ``model`` measures every parameter from block runs at the
corner it is given, through the corner's models and the cells' netlists
that signoff supplies. The first integrator's two leaves are Magic's
extraction, and every other block is its schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - rc1_unit, rc2_unit (replicas)
     - 0.9871, 1.0358
     - 1.2243, 1.2530
     - 0.7698, 0.8300
   * - Trim codes T1, T2
     - 6, 5
     - 1, 1
     - 14, 12
   * - ota1_gain_db, ota2_gain_db (dB)
     - 70.34, 62.73
     - 71.08, 63.89
     - 68.28, 60.08
   * - ota1_ugf_mhz, ota2_ugf_mhz (MHz)
     - 33.54, 23.30
     - 49.32, 23.01
     - 27.69, 24.31
   * - clip1_v, clip2_v (V)
     - 1.745, 1.690
     - 1.561, 1.513
     - 1.799, 1.745
   * - sum_tau_ns (ns)
     - 1.490
     - 1.813
     - 1.178
   * - dac_delay_ns (ns)
     - 6.040
     - 7.557
     - 5.024
   * - dac_level_fs
     - 1.00758
     - 1.00735
     - 1.00772
   * - noise_nv_rthz (nV/√Hz), an estimate
     - 140.8
     - 131.5
     - 145.4

The bench takes them from these runs:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Run
   * - rc units, codes, OTA1 gain, unity gain and clip
     - The ota1 bench (``benches/ota1.sp``) at the nearest codes, which it
       reads from the RC replicas as the converting benches do. The clip
       is the differential output at which the loaded incremental DC gain
       falls to 0 dB along its DC sweep.
   * - OTA2 gain, unity gain and clip
     - The ota2 bench at the same codes
   * - sum_tau_ns
     - The sumpole bench
   * - dac_delay_ns, dac_level_fs
     - ``benches/model_dac.sp``, ten clock periods of the comparator and
       DAC with the DAC loaded by the first integrator's own network into
       a held virtual ground
   * - noise_nv_rthz
     - ``benches/model_noise.sp``, .noise of the first integrator with its
       input resistors, DAC resistors and closed DAC switches, averaged
       from 10 Hz to 20 kHz
   * - int1_peak_err_pct
     - The transistor ``loop`` on the swing bench's stimulus
       (``benches/replay.sp``), replayed as described below

The noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the bench takes the first
integrator's .noise with the loop held at its operating point and the DAC
switches closed, and the model adds it as white noise at the input. The
figure includes OTA1's flicker noise, which sets most of it. At tt the
density falls from 1852 nV/√Hz at 10 Hz to 92 nV/√Hz at 20 kHz (the tt
noise deck of ``make sweep`` at bfc8c67, run again with its density
printed at each frequency, extracted first integrator, an estimate). The bench runs .noise on ngspice's own sparse
solver and checks that each of the 38 poly resistors of the first
integrator makes noise. The two dummy resistors, with both ends on one net,
are left out of that check.

Agreement with the transistors
------------------------------

The first-state peak of one 512-bit record is chaotic, so the model is
compared with the transistors on the same input and the same bits. The
bench runs the transistor ``loop`` at the corner on the swing bench's
stimulus (-3 dBFS, 10 kHz, reset released at edge 12) at the nearest codes.
It then feeds the recorded input and bits through the model's
first-integrator equation, with tau1 at the code, OTA1's gain and pole, and
the DAC's delay and level from the block runs, and compares the two peaks
over the 512 bits after edge 44. ``model/replay.py`` holds that equation,
and a test holds it to the SystemVerilog model (within 5.8 µV over 544 DAC
edges). The closed-loop peak of the model on the same stimulus is printed
beside it and not judged.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transistor first-state peak (V)
     - 0.5313
     - 0.5001
     - 0.5270
   * - Replayed first-state peak (V)
     - 0.5430
     - 0.5006
     - 0.5297
   * - int1_peak_err_pct (%, row model_agree, at most 10)
     - 2.20
     - 0.11
     - 0.50
   * - Replayed state against the transistors' (mV rms)
     - 7.8
     - 5.0
     - 8.0
   * - Model's own closed-loop peak (V), printed
     - 0.534
     - 0.513
     - 0.516

SNDR against level
------------------

In CI the bench sweeps the level in 1 dB steps from -20 dBFS to the stable
limit and in 0.25 dB steps within 1 dB of the best point, each point 65536
bits at 3.125 kHz with the noise on. ``make sweep`` runs the same model
with longer records, 262144 bits a point, from -80 dBFS in 2 dB steps.

.. image:: model_sweep.png

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Peak SNDR, 65536 bits (dB, row sndr_model, at least 74)
     - 80.10 at -4.0 dBFS
     - 81.08 at -2.75 dBFS
     - 80.88 at -2.0 dBFS
   * - Peak SNDR, 262144 bits (dB)
     - 79.77 at -3.5 dBFS
     - 80.58 at -2.5 dBFS
     - 80.07 at -2.75 dBFS
   * - SNDR at -3 dBFS, 262144 bits (dB)
     - 79.28
     - 80.17
     - 79.63
   * - SNDR at -60 dBFS, 262144 bits (dB)
     - 24.7
     - 25.2
     - 24.9
   * - Highest level with no state clipped (dBFS)
     - -2.0
     - -1.0
     - -1.0

The SNDR falls by about 1 dB a dB of level down to -80 dBFS, so the dynamic
range is about 86 dB at every corner. The peak sits within 1 dB of the
stretch row's 80 dB. The estimated noise sets it, since the loop's own
quantisation noise reads 82.5 dB at its peak with the ideal parameters
and no noise (model, ``python3 -m model.sim sweep --ideal`` at 7e2a2ba).

DC transfer
-----------

``make transfer`` runs the model with DC inputs from -0.9 to 0.9 of full
scale in steps of 0.05, 16384 bits each, and plots the ones density of
DOUT.

.. image:: model_transfer.png

The density at 0.4 of full scale reads 0.6985 at every corner, against
0.695 to 0.699 on the transistor density bench. The error against
(1 + x)/2 grows linearly to -0.0034 at 0.9 of full scale. That is the
DAC's level of 1.0076 of the input path's full scale, a gain error of
0.76%, and the transfer shows no other error at this resolution.

The model's own tests
---------------------

``tests/test_model.py`` builds the model once and checks the following.

* With the ideal parameters the model reads the scaling script's built-loop
  SQNR at -3 dBFS within 1 dB on the same 8192-bit record. With the input
  sampled at 64 points a period both give the same bits and 82.83 dB.
* Halving rc1_unit doubles the first integrator's gain. The first-state
  peak doubles and the bits stay the same, since a 1-bit loop does not see
  the scale of its filter's output.
* The design constants match the scaling script's design, and the trim pins
  move tau as 0.78 + 0.036 times the code.
* A missing or garbled parameter file fails, a noise seed repeats exactly,
  and a DC input at 0.4 of full scale gives a density of 0.700.

Runs
----

The parameters, the agreement and the 65536-bit peaks above come from the
model bench in ``make sweep transfer`` at commit bfc8c67 (``signoff sim
signoff/ennead.toml model --corner C --samples 0`` for each corner, the
first integrator extracted). The 262144-bit sweep and the transfer come
from the same command, on the model. The model bench gave the same
parameters, peaks and agreement in the clean-clone CI run at 310792b, whose
figures the README's results table holds.
