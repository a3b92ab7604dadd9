First integrator layout
=======================

The first integrator is drawn as two leaf cells, the amplifier core
``ota1_core`` and the integrator network ``int1_rc``. The cell ``int1``
places them side by side and is not wired. Its schematic in
cells/int1.spice keeps an estimate of the wires between the leaves, 3 fF
on each summing node and output. Every bench that holds the first
integrator simulates the two leaves as Magic extracts them, and the cells
above them (``int1``, ``loop`` and ``ennead``) stay schematic.

The layout comes from one klayout.db script, layout/int1.py. It draws every
device from the kit's layers and uses no generator library, router or
schematic writer.

Building the layout
-------------------

Run ``make layout`` to write build/layout/ota1_core.gds,
build/layout/int1_rc.gds and build/layout/int1.gds. The script reads the
resistor segment lengths and the unit capacitor's side from
cells/int1.spice and the zero resistor's length from cells/ota1.spice, and prints each row and the size of each
cell as it goes. ``make test`` and the CI run call it before sign-off.
``make layout-plot`` draws doc/int1_layout.png from int1.gds with
scripts/plot_layout.py.

.. image:: int1_layout.png

The network is on the left, mirrored so that the trunk fields of both
leaves face each other across a 10 µm gap. The amplifier core is on the
right.

Floorplan
---------

Each leaf is a stack of device rows. Under every row runs a channel of
horizontal metal 2 tracks for the source and drain connections, and above
it a second channel for the gates and top terminals. Each terminal drops
one metal 1 strap to the track of its net. Nets that leave a row, and every
port, have a vertical metal 3 trunk in a field at the edge of the leaf, and
each port is labelled on its trunk. The trunks are ordered so that the P
half's summing node and output never run beside the N half's, with the
banks and supplies between them.

Transistor rows sit in a P+ tap ring tied to VSS, or inside an n-well with
an N+ tap ring tied to VDD. Resistor rows sit in a P+ tap ring. The mirror
row is too wide for its ring alone to keep every point of its 32 µm
fingers within the latch-up distance, so it has a tap column on each side
of the reference device.

.. list-table:: Rows of ota1_core, bottom to top
   :header-rows: 1

   * - Row
     - Devices
     - Arrangement
   * - pair
     - M1, M2 (2 × 32/1.5 µm each), two dummies, M11, M12
     - ABBA common centroid between one dummy at each end
   * - mirror
     - Mbias, M7, M8 (2 × 32/2 each), tail (2 × 20/2), CMFB tail, start-up and power-down
     - M7 and M8 interdigitated ABBA around Mbias, the tail split to both sides
   * - load
     - M3, M4 (2 × 5/1 each), M13, M14, power-down switches, inverter
     - M3 and M4 interdigitated ABBA
   * - output
     - M5, M6 (2 × 60/1.6 each)
     - ABBA
   * - resistors
     - Rz (2.5 µm), Rs (10 × 99.53 µm a side)
     - Rs segments in series through the channels
   * - capacitors
     - Cc (32 × 32 µm), Cs (7 × 7 µm)
     - Cc bottom plates on the outputs

.. list-table:: Rows of int1_rc, bottom to top
   :header-rows: 1

   * - Row
     - Devices
     - Arrangement
   * - resistors
     - Rin and Rdac of both sides, 4 series segments each, two dummies
     - ABCDDCBA ABCDDCBA common centroid (A Rinp, B Rinn, C Rdacp, D Rdacn)
   * - switches
     - trim switches, NMOS reset switches, reset inverter NMOS
     - P and N sides mirrored about the centre
   * - reset
     - PMOS reset switches, reset inverter PMOS
     -
   * - capacitors0 to 9
     - 220 units of 0.012 Cnom (4.745 × 4.745 µm), 8 of them dummies
     - P and N units in a checkerboard, trim banks nearest the centre, dummies at the four corners

Matching
--------

The capacitor banks use one unit size for the fixed part and all four trim
steps. Each side has 61 fixed units and 3, 6, 12 and 24 trim units, and
four dummy units tied to VSS. The units are ranked by their distance from
the centre of the 10 × 11 grid of P and N pairs, and the trim banks take
the nearest places, so each bank shares the array's centroid. The unit side
is set so that the area and perimeter terms of the kit's model together
give 0.012 Cnom at tt.

The fixed part is 61 units rather than 65 because the drawn wiring adds
about four units' worth of capacitance between each output and its summing
node. The RC replica that sets the trim code is built of 65 of the same
units, so that it follows the unit's perimeter over the cap corners.

Each resistor is four segments in series. Every segment brings one head
resistance, so a segment is a quarter of the resistor's length less three
heads (``rin_segment`` and ``rdac_segment`` in cells/int1.spice).

Devices and cost
----------------

Magic extracts every finger and dummy as a device of its own, and every
bench that holds the first integrator pays for each of them. The leaves
therefore use one dummy at each end of a row and fingers as wide as the
matching allows. The schematic lists each transistor as one device, and
LVS merges the drawn fingers before it compares them. The table counts the
extraction that ``signoff/int1.toml`` wrote in the CI run at e8c6011.

.. list-table:: Devices of each leaf, schematic and extraction
   :header-rows: 1

   * - Leaf
     - Netlist
     - Transistors
     - Resistors
     - MIM capacitors
     - Wiring capacitors
   * - ota1_core
     - schematic
     - 24
     - 4
     - 4
     - 0
   * - ota1_core
     - extracted
     - 35, 2 of them dummies
     - 22
     - 4
     - 190
   * - int1_rc
     - schematic
     - 14
     - 16
     - 106 a side, 212 in all
     - 0
   * - int1_rc
     - extracted
     - 14
     - 18, 2 of them dummies
     - 220, 8 of them dummies
     - 244

The schematic of int1_rc lists the 61 fixed and 45 trim units of each side
(212 in all) and its replica counts 65 units as one device with m = 65.
The extraction of int1_rc holds 212 units and the 8 dummies.

Sign-off
--------

``signoff/int1.toml`` judges both leaves for DRC in KLayout's and Magic's
rules, LVS and extraction, and simulates the extraction in the ota1 bench
at tt, ss_cold and ff_hot. ``signoff/ennead.toml`` lists the same leaves
with their layout keys, so that every bench that holds them simulates the
extraction. Both ran in the clean-clone CI run at 7a9331d.

.. list-table:: Leaf results, ``signoff run signoff/int1.toml``
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
     - DRC errors
     - LVS
     - Wiring (fF)
   * - ota1_core
     - 105.6 × 354.8
     - 37471
     - 0
     - match
     - 992
   * - int1_rc
     - 162.6 × 350.6
     - 57023
     - 0
     - match
     - 2217

``int1`` is 278.5 × 354.8 µm.

.. list-table:: OTA1 in its integrator, ota1 bench, extracted leaves
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Phase margin (°)
     - Crossover (MHz)
     - CM phase margin (°)
   * - tt
     - 70.3
     - 71.6
     - 33.5
     - 84.1
   * - ss_cold
     - 71.1
     - 67.5
     - 50.4
     - 92.5
   * - ff_hot
     - 68.3
     - 64.5
     - 27.5
     - 76.3

On the leaves' schematic with the old 1.5 µm zero resistor the bench read
80.3° and 34.1 MHz at tt (``signoff sim signoff/int1.toml ota1
--schematic``, made before commit 5ae0eb6). The design notes tell how the extraction took
that margin and how the longer zero resistor gave it back.

Planted fault
-------------

``tests/faults/int1_rdac_on_sum.patch`` straps the last P-side Rdac
segment to SUMP in layout/int1.py, a slip in wiring the common-centroid
array. ``signoff/int1.toml`` rebuilds the layout with ``make layout`` under
the patch, and LVS fails, as the faults check requires. The circuit fault
of the project, the crossed Miller capacitors, is planted in OTA2, which
stays a schematic, because a patch of cells/ota1.spice no longer reaches
any bench once the core is drawn.
