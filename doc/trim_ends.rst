OTA margins at the ends of the trim range
=========================================

The ota1, ota2 and signs benches read the RC replicas and run at the trim
codes that the corner's RC calibration would pick, as the converting
benches do. The open trim banks hang their wiring on the integrator
outputs, so the code moves the margins a little. This page shows the same
benches with both integrators held at code 0 and at code 15, the ends of
the range, at the three corners. The ota1 and signs benches hold the
extracted first integrator, and the ota2 bench holds none of it.

Run it with ``make trim-ends``, outside CI. It sets ``forced_code``, which
``benches/trim_code.inc`` applies in place of the nearest codes.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 28 20

   * - Corner
     - Codes
     - ota1 pm (°), ugf (MHz), cm_pm (°)
     - ota2 pm (°), ugf (MHz), cm_pm (°), overshoot (%)
     - signs zero (kHz), phase (°)
   * - tt
     - nearest, 6 and 5
     - 71.6, 33.5, 84.1
     - 73.2, 23.3, 79.9, 12.4
     - 601.6, -109.8
   * - tt
     - 0
     - 73.2, 32.7, 84.1
     - 74.1, 22.7, 80.0, 12.3
     - 758.7, -111.5
   * - tt
     - 15
     - 70.7, 33.8, 84.0
     - 72.0, 24.0, 79.8, 12.4
     - 427.2, -108.0
   * - ss_cold
     - nearest, 1 and 1
     - 69.5, 49.3, 92.5
     - 83.9, 23.0, 83.5, 14.3
     - 591.1, -110.1
   * - ss_cold
     - 0
     - 69.5, 49.3, 92.5
     - 84.1, 22.9, 83.5, 14.3
     - 622.5, -110.5
   * - ss_cold
     - 15
     - 66.6, 50.6, 92.4
     - 82.5, 24.3, 83.3, 14.3
     - 351.0, -107.1
   * - ff_hot
     - nearest, 14 and 12
     - 63.6, 27.7, 76.3
     - 64.1, 24.3, 77.0, 10.7
     - 588.8, -109.1
   * - ff_hot
     - 0
     - 66.0, 26.9, 76.4
     - 66.5, 23.1, 77.2, 10.6
     - 959.4, -112.9
   * - ff_hot
     - 15
     - 63.6, 27.7, 76.2
     - 63.7, 24.5, 76.9, 10.7
     - 537.0, -108.6

Every margin holds at both ends of the range at every corner. The lowest
is OTA1's 63.6° at ff_hot at codes 14 and 15, against 55°. The DC gains,
the swing and the clipping levels do not move with the code.

One row is missed at an end of the range. The signs bench reads the
loop-filter zero at 959 kHz at ff_hot with code 0, against at most
900 kHz. At ff_hot the RC product is low, so code 0 leaves 40% of RC
error on the first integrator and no calibration picks it. At the code
that the corner picks the zero reads 589 kHz. ``make trim-ends`` exits
with an error for this miss.

Runs
----

The rows at codes 0 and 15 come from ``make trim-ends`` (``signoff sim
signoff/ennead.toml ota1 ota2 signs --corner tt,ss_cold,ff_hot --at
forced_code=0,15 --samples 0``) at commit 7570287 with the target that
bfc8c67 adds, nominal sample. The rows at the nearest codes come from the
clean-clone CI run at 310792b (the README's results table). Both are extracted where the bench holds the first
integrator, and schematic elsewhere.
