# Ennead-Loop

PYTHON ?= python3
CONFIG := signoff/ennead.toml
CORNER ?= tt
REPLAY_OUT ?= build/replay

.PHONY: all main drs replay crossings test pytest cases signoff plots costs clean

all: seq main

-include make/seq.mk

# Run a short transistor conversion of the loop at one corner
main:
	signoff sim $(CONFIG) swing --corner $(CORNER) --samples 0 --out build/main

# Print the dynamic range scaling and the component values
drs:
	mkdir -p build
	$(PYTHON) -m model.drs | tee build/drs.txt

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

# Run the unit tests, then the whole sign-off on every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Write the input files in tests/cases that the tests read
cases:
	$(PYTHON) -m tests.casegen

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Plot the tt spectrum of the last signoff run
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_spectrum.py --file build/signoff/ennead/spec/sndr/tt/bits.txt \
	  --out doc/sndr_spectrum_tt.png --label "sndr bench, schematic, tt, signoff run"

# Print the cost of each bench of the last signoff run
costs:
	$(PYTHON) scripts/run_costs.py --run build/signoff/ennead/spec

clean:
	rm -rf build
