Sequencer place and route
=========================

The wake-up sequencer (rtl/seq.sv) is the macro's only standard-cell logic.
``make seq`` synthesises it with Yosys into build/seq/synth/seq.v and writes
cells/seq.spice from the same netlist, so the transistor benches simulate
exactly these gates. The flow described here places and routes that netlist
with the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
sky130hd), then times the routed layout at a slow and a fast corner. It
shows that the netlist the benches simulate can be built, routed without
violations and closed in timing.

What the flow does
------------------

The flow script, flow/run.sh, runs the stock flow from its Makefile in one
call with the setup in flow/config.mk and the constraints in
flow/constraint.sdc. All its results go to a run folder that you name,
never into the flow's install or the project's tracked files.

1. The flow's own synthesis is skipped. It copies build/seq/synth/seq.v
   unchanged, and the bench checks that the copy is byte for byte the same.
2. Floorplan, tap cells and the stock power grid, placement, clock tree
   synthesis with setup and hold repair at both corners, global and
   detailed routing, and fill.
3. The final report, with OpenRCX extraction of the routed layout into
   6_final.spef.
4. Timing of the routed layout in OpenROAD's OpenSTA, one corner per
   session: the corner's Liberty, the project's SDC, clocks propagated, the
   flow's SPEF, and a derate of 0.95 early and 1.05 late on cells and nets.
   Each session also runs check_setup, and the bench fails on anything it
   reports.

The bench flow/bench.py runs the script, reads the two timing reports and
the detailed router's metrics, and prints the worst figures over both
corners.

Running the flow
----------------

Run ``make seq`` first. The bench stops with a message that says so when
build/seq/synth/seq.v is missing.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make flow``
     - Synthesises the sequencer, then runs the bench into build/flow
   * - ``python3 -m flow.bench FOLDER``
     - Runs the bench into FOLDER (default build/flow, or $SIGNOFF_DIR when set)
   * - ``signoff sim signoff/ennead.toml flow --corner tt --samples 0 --out DIR``
     - Runs the bench as signoff does, and judges the rows flow_setup, flow_hold and flow_route
   * - ``make flow-plot``
     - Runs ``make flow``, then draws doc/seq_layout.png from the run's 6_final.gds with scripts/plot_flow.py

The bench prints each stage of the flow as it starts, then the slacks at
each corner and the cell count. It ends with three figures, which signoff
reads as flow.setup_slack_ns, flow.hold_slack_ns and flow.route_violations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``setup_slack_ns``
     - Worst setup and recovery slack over both corners, derated
   * - ``hold_slack_ns``
     - Worst hold slack over both corners, derated
   * - ``route_violations``
     - Violations left by the detailed router, from its metrics

The bench exits non-zero, and prints none of the three figures, when a step
fails, a report or metric is missing, or a number cannot be read.

A run takes about 70 s of wall time and 70 CPU-s on one core. The flow's
tools run on one thread, since the bench shares CI's machine with eight
ngspice runs. Set ``FLOW_CORES=2`` to give them two.

Settings
--------

.. list-table:: flow/config.mk
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_NETLIST_FILES``
     - build/seq/synth/seq.v
     - Places the netlist that cells/seq.spice is written from
   * - ``CORNERS``
     - slow fast
     - The stock flow repairs one corner unless it is given two
   * - ``SLOW_LIB_FILES``
     - sky130_fd_sc_hd__ss_n40C_1v60.lib
     - Nearest the macro's ss_cold corner (1.62 V, -40 °C)
   * - ``FAST_LIB_FILES``
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - The kit's fastest cells, for hold
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - Keeps hold slack positive under the 5% early derate of the timing run
   * - ``DIE_AREA``, ``CORE_AREA``
     - 50 × 50 µm, 40 × 40 µm core
     - Room for the clock tree, taps and repair buffers, and one strap of the stock grid on met4 and met5
   * - ``PLACE_DENSITY``
     - 0.45
     - Spreads the cells over the core

Both Liberty sets are cold, because on this layout the kit's cells are
slower cold than hot at the slow corner and faster cold than hot at the
fast one. With ss_100C_1v60 the setup slack read 0.32 ns more than with
ss_n40C_1v60, and with ff_100C_1v95 the hold slack read 14 ps more than
with ff_n40C_1v95.

Constraints
-----------

CLK runs at 5.12 MHz (195.3125 ns), with 0.2 ns of setup and 0.05 ns of
hold uncertainty. The inputs are driven by a buf_2 and every output carries
10 fF. Port delays count from the CLK pin, not from the clock tree's mean
arrival, because the comparator's retiming flop and the decimator take CLK
at the macro's level and not through the sequencer's tree.

.. list-table:: Port delays
   :header-rows: 1

   * - Port
     - Direction
     - Delay (ns)
     - Reason
   * - BIT
     - input
     - 4 to 10
     - The retiming flop clocks td after CLK rises (4 ns at ff_hot to 8 ns at ss_cold), plus its own delay
   * - DOUT
     - output
     - 0 to 48.8
     - A quarter period for the route to the decimator and its setup, no hold credit
   * - CK_EN
     - output
     - 0 to 1
     - Launched on a falling edge, taken by the comparator's clock gate before the next rising edge
   * - EN_B, RST, READY
     - output
     - 0 to 19.5
     - Level controls for the bias, the reset switches and the MCU, settled within a tenth of a period
   * - EN
     - input
     - bound of 97.66
     - Asynchronous, see below

EN clears every flop directly and reaches the clock gate only through the
two-flop synchroniser. The gated-clock flops see no clock edge while EN
rises, so no recovery or removal check holds. The SDC bounds every path
from EN to half a period, output budgets included, with
``set_max_delay -ignore_clock_latency``, and cuts its hold checks.

Results
-------

The figures below come from the routed layout of the synthesised netlist,
run by ``make flow-plot`` on the flow files of 883af60. The flow bench in
the clean-clone CI run at 1b6c6be printed the same slacks, cell count and
area, and took 67 s of wall time and 67 CPU-s.

.. list-table:: Timing of the routed layout, 5% derate
   :header-rows: 1

   * - Corner
     - Liberty
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - ss_n40C_1v60
     - 93.573
     - 0.629
   * - fast
     - ff_n40C_1v95
     - 95.560
     - 0.151

.. list-table:: Bench figures and layout
   :header-rows: 1

   * - Result
     - Value
   * - setup_slack_ns
     - 93.573 ns
   * - hold_slack_ns
     - 0.151 ns
   * - route_violations
     - 0 (3 after the router's first pass)
   * - Cells
     - 70: the netlist's 34, 12 clock-tree cells, 8 port and fanout buffers, 16 taps
   * - Cell area
     - 680.7 µm² in a 1506 µm² core
   * - Run time
     - 68 s wall, 70 CPU-s

The worst setup path is CK_EN, which has half a period from its falling
launch edge. The worst hold path is the synchroniser's second stage at the
fast corner. Neither corner reports a slew, capacitance or fanout violator
(timing reports of the flow bench in the clean-clone CI run at 1b6c6be).

.. image:: seq_layout.png

Limits
------

- The flow checks no LVS. Its ``make lvs`` fails as installed, so the run
  ends at the final report.
- The only layout check in the bench is the detailed router's own count.
  The kit's KLayout deck (sky130A_mr.drc with its front-end and back-end
  rules, one thread) was run by hand on 6_final.gds of the run above and
  of the flow bench in the clean-clone CI run at 1b6c6be. Each time it
  found one violation, m3.6 (met3 area under 0.24 µm²) at DOUT's pin.
  The flow writes the pin's box on met3's pin purpose only, so the drawn
  met3 of the route ends 0.78 µm short of the die edge. The wire that
  meets the pin at the macro's top level covers it.
- The routed netlist holds the clock tree and the port buffers that the
  flow adds. cells/seq.spice holds the synthesised netlist without them,
  so the transistor benches do not see their delay. At the slow corner,
  derated, the tree takes 1.05 to 1.30 ns from CLK's rising edge to the
  flops and up to 1.47 ns from its falling edge.
