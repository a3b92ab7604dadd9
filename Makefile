# Ennead-Loop

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/ennead.toml
CORNER ?= tt
REPLAY_OUT ?= build/replay

# Hold OpenBLAS to its AVX2 kernels on every x86-64 machine. With the AVX-512
# kernels the scaling run's peaks move in the ninth digit, and the tests hold
# the model's design constants to the twelfth.
export OPENBLAS_CORETYPE ?= Haswell

.PHONY: all main drs layout layout-plot loop-cost int1-rc replay crossings sndr-phases trim-ends test pytest cases signoff plots costs clean

all: seq layout main

-include make/seq.mk
-include make/model.mk
-include make/logic.mk
-include make/flow.mk
-include make/datasheet.mk

# Run a short transistor conversion of the loop at one corner
main: layout
	signoff sim $(CONFIG) swing --corner $(CORNER) --samples 0 --out build/main

# Print the dynamic range scaling and the component values
drs:
	mkdir -p build
	$(PYTHON) -m model.drs | tee build/drs.txt

# Draw the first integrator's leaves into build/layout
layout:
	$(LAYOUT_PYTHON) layout/int1.py

# Plot the drawn first integrator into doc/int1_layout.png
layout-plot: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py --gds build/layout/int1.gds --out doc/int1_layout.png

# Time 64 periods of the loop on the schematic and on the drawn leaves, outside CI
COST_OUT ?= build/loop_cost
loop-cost: layout
	signoff sim layout/extraction.toml loop_cost --corner tt --samples 0 -j 1 --schematic --out $(COST_OUT)/schematic
	signoff sim layout/extraction.toml loop_cost --corner tt --samples 0 -j 1 --out $(COST_OUT)/extracted
	$(PYTHON) scripts/run_costs.py --run $(COST_OUT)/schematic/spec --longest loop_cost
	$(PYTHON) scripts/run_costs.py --run $(COST_OUT)/extracted/spec --longest loop_cost

# Read the drawn integrator's RC at every trim code and corner against its replica, outside CI
RC_OUT ?= build/int1_rc
int1-rc: layout
	signoff sim layout/extraction.toml int1_rc --corner tt,ss_cold,ff_hot --at t1_code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 \
	  --samples 0 -j 4 --out $(RC_OUT)

# Replay a transistor swing run through the model's first integrator, outside CI
replay:
	mkdir -p $(REPLAY_OUT)
	signoff sim model/replay.toml replay ota1 --corner $(CORNER) --samples 0 -j 2 --out $(REPLAY_OUT)/$(CORNER)
	$(PYTHON) -m model.replay --run $(REPLAY_OUT)/$(CORNER)/spec/replay/$(CORNER) \
	  --ota1-run $(REPLAY_OUT)/$(CORNER)/spec/ota1/$(CORNER) > $(REPLAY_OUT)/$(CORNER).txt; \
	  status=$$?; cat $(REPLAY_OUT)/$(CORNER).txt; exit $$status

# Run each block's shortest bench at the crossings and write doc/crossings.rst
CROSSINGS_JOBS ?= 3
crossings:
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS)

# Run the OTA and signs benches at both ends of the trim range at every corner, outside CI
ENDS_OUT ?= build/trim_ends
trim-ends: layout
	signoff sim $(CONFIG) ota1 ota2 signs --corner tt,ss_cold,ff_hot --at forced_code=0,15 --samples 0 -j 2 \
	  --out $(ENDS_OUT)

# Run the sndr bench at eight input phases and the model on the same records, outside CI
PHASES_OUT ?= build/sndr_phases
PHASES_JOBS ?= 4
sndr-phases: layout
	mkdir -p $(PHASES_OUT)
	git describe --always --dirty > $(PHASES_OUT)/commit.txt
	signoff sim $(CONFIG) sndr --corner tt --at vin_phase=0,45,90,135,180,225,270,315 --samples 0 -j $(PHASES_JOBS) \
	  --out $(PHASES_OUT)/run
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(PHASES_OUT)/model
	$(PYTHON) -m model.sim build --folder $(PHASES_OUT)/model_build
	$(PYTHON) scripts/sndr_phases.py --run $(PHASES_OUT)/run --model-run $(PHASES_OUT)/model \
	  --binary $(PHASES_OUT)/model_build/build/obj_dir/ennead_model_tb --folder $(PHASES_OUT)/records \
	  --commit $(PHASES_OUT)/commit.txt --out doc/sndr_phases.rst

# Run the unit tests, then the whole sign-off on every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Write the input files in tests/cases that the tests read
cases:
	$(PYTHON) -m tests.casegen

# Run the small configurations on one core each beside the long one, and
# print their logs after it. They are not niced, because a niced bench waits
# behind eight busy workers until its own time-out passes.
signoff: layout
	@mkdir -p build; status=0; others=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/ennead.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, beside the next run on one core, log in build/$$name.log"; \
	  signoff run $$config -j 1 > build/$$name.log 2>&1 & others="$$others $$!:$$name"; \
	done; \
	echo "signoff run signoff/ennead.toml"; \
	signoff run signoff/ennead.toml || status=1; \
	for entry in $$others; do \
	  name=$${entry#*:}; \
	  wait $${entry%%:*} || status=1; \
	  echo "signoff run signoff/$$name.toml"; \
	  cat build/$$name.log; \
	done; exit $$status

# Plot the tt spectrum of the last signoff run
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_spectrum.py --file build/signoff/ennead/spec/sndr/tt/bits.txt \
	  --out doc/sndr_spectrum_tt.png --label "int1 extracted, tt, signoff run"

# Print the cost of each bench of the last signoff run
costs:
	$(PYTHON) scripts/run_costs.py --run build/signoff/ennead/spec

clean:
	rm -rf build
