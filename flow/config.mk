# Sequencer flow setup

# Design and kit
export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Netlist and constraints
# Take the netlist that cells/seq.spice is written from, so that the layout
# and the transistor benches hold the same gates. The flow's own synthesis is
# skipped.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/seq/synth/seq.v
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Repair corners
# The stock flow repairs one corner unless it is given two. Both sets are
# cold, where this kit's cells are slowest at the slow corner and fastest at
# the fast one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
# Over-repair hold by 0.1 ns, so that the 5% early derate of the timing run
# after the flow still leaves positive hold slack.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A 40 x 40 um core for 34 cells of 428 um2 leaves room for the tree, taps and
# repair buffers, and holds one strap of the stock grid on met4 and on met5.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.45
