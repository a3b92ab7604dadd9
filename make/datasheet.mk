# Datasheet table and plots

.PHONY: datasheet datasheet-plots model-spectrum int-swings

PYTHON ?= python3
CONFIG ?= signoff/ennead.toml
RUN ?= build/signoff/ennead/spec
RUN_NAME ?=
DATASHEET_OUT ?= build/datasheet
SWEEP_OUT ?= build/sweep
SWEEP_BITS ?= 262144
SWEEP_RUN ?= make sweep in $(SWEEP_OUT)
MODEL_BINARY ?= $(SWEEP_OUT)/model/build/obj_dir/ennead_model_tb
SWINGS_OUT ?= $(DATASHEET_OUT)/swing

# Fill the figures table of doc/datasheet.md from a signoff run
datasheet:
	@test -n "$(RUN_NAME)" || { echo 'datasheet: name the run, e.g. RUN_NAME="clean-clone CI run at 310792b"'; exit 1; }
	$(PYTHON) scripts/datasheet_table.py --run $(RUN) --run-name "$(RUN_NAME)" --config $(CONFIG)

# Draw the model's spectrum and the integrator swings into doc/
datasheet-plots: model-spectrum int-swings

# Run one long model record at the tt sweep's peak level
# It reads the parameters and the sweep table that make sweep left.
model-spectrum: $(MODEL_BINARY)
	$(PYTHON) scripts/plot_model.py spectrum --params $(SWEEP_OUT)/tt/spec/model/tt/model_params.txt \
	  --sweep-table $(SWEEP_OUT)/tt/model_sweep.txt --binary $(MODEL_BINARY) --bits $(SWEEP_BITS) \
	  --folder $(DATASHEET_OUT)/model_spectrum --out doc/model_spectrum.png --label "model, tt, $(SWEEP_RUN)"

# Run the swing bench at tt with its state record, then plot both states
int-swings: layout
	mkdir -p $(SWINGS_OUT)
	git describe --always --dirty > $(SWINGS_OUT)/commit.txt
	signoff sim $(CONFIG) swing --corner tt --samples 0 -j 1 --at write_states=1 --out $(SWINGS_OUT)/run
	$(PYTHON) scripts/plot_swings.py --run $(SWINGS_OUT)/run/spec/swing/tt_write_states_1.0 \
	  --out doc/int_swings.png --label "tt, signoff sim at $$(cat $(SWINGS_OUT)/commit.txt)"
