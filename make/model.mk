# Real-number model sweeps, outside CI

.PHONY: sweep transfer model-params sweep-model transfer-model

PYTHON ?= python3
CONFIG ?= signoff/ennead.toml
MODEL_CORNERS ?= tt ss_cold ff_hot
SWEEP_OUT ?= build/sweep
MODEL_DOC ?= doc
MODEL_LABEL ?= model, block parameters from the model bench
SWEEP_BITS ?= 262144
TRANSFER_BITS ?= 16384
MODEL_BINARY := $(SWEEP_OUT)/model/build/obj_dir/ennead_model_tb

# Parameter file of each corner, % standing for the corner
MODEL_PARAMS ?= $(SWEEP_OUT)/%/spec/model/%/model_params.txt

# Run the model bench at each corner for its block parameters
model-params:
	@set -e; for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(SWEEP_OUT)/$$corner; \
	done

# Build the model and its testbench once
$(MODEL_BINARY): model/ennead_model.sv model/ennead_model_tb.sv rtl/seq.sv model/sim.py
	$(PYTHON) -m model.sim build --folder $(SWEEP_OUT)/model

# Sweep the level at each corner, then draw doc/model_sweep.png
# Each run leaves its status in a file, because /bin/sh has no pipefail and
# tee would hide a failed run.
sweep: model-params
	@$(MAKE) --no-print-directory sweep-model

sweep-model: $(MODEL_BINARY)
	@set -e; for corner in $(MODEL_CORNERS); do \
	  params=$$(echo '$(MODEL_PARAMS)' | sed "s/%/$$corner/g"); \
	  echo "sweep at $$corner with $$params"; \
	  mkdir -p $(SWEEP_OUT)/$$corner; \
	  rm -f $(SWEEP_OUT)/$$corner/model_sweep.status $(SWEEP_OUT)/$$corner/model_sweep.txt; \
	  ( status=0; $(PYTHON) -m model.sim sweep --params $$params --binary $(MODEL_BINARY) --folder $(SWEEP_OUT)/$$corner/model \
	    --bits $(SWEEP_BITS) --low-dbfs -80 --step-db 2 --fine-db 0.25 --table $(SWEEP_OUT)/$$corner/model_sweep.txt 2>&1 || status=$$?; \
	    echo $$status > $(SWEEP_OUT)/$$corner/model_sweep.status ) | tee $(SWEEP_OUT)/$$corner/model_sweep.log; \
	  test "$$(cat $(SWEEP_OUT)/$$corner/model_sweep.status)" -eq 0; \
	done
	$(PYTHON) scripts/plot_model.py sweep --out $(MODEL_DOC)/model_sweep.png --label "$(MODEL_LABEL)" \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=$(SWEEP_OUT)/$(corner)/model_sweep.txt)

# Take the DC transfer at each corner, then draw doc/model_transfer.png
transfer: model-params
	@$(MAKE) --no-print-directory transfer-model

transfer-model: $(MODEL_BINARY)
	@set -e; for corner in $(MODEL_CORNERS); do \
	  params=$$(echo '$(MODEL_PARAMS)' | sed "s/%/$$corner/g"); \
	  echo "transfer at $$corner with $$params"; \
	  mkdir -p $(SWEEP_OUT)/$$corner; \
	  rm -f $(SWEEP_OUT)/$$corner/model_transfer.status $(SWEEP_OUT)/$$corner/model_transfer.txt; \
	  ( status=0; $(PYTHON) -m model.sim transfer --params $$params --binary $(MODEL_BINARY) --folder $(SWEEP_OUT)/$$corner/model \
	    --bits $(TRANSFER_BITS) --dc-low -0.9 --dc-high 0.9 --dc-step 0.05 --table $(SWEEP_OUT)/$$corner/model_transfer.txt 2>&1 || status=$$?; \
	    echo $$status > $(SWEEP_OUT)/$$corner/model_transfer.status ) | tee $(SWEEP_OUT)/$$corner/model_transfer.log; \
	  test "$$(cat $(SWEEP_OUT)/$$corner/model_transfer.status)" -eq 0; \
	done
	$(PYTHON) scripts/plot_model.py transfer --out $(MODEL_DOC)/model_transfer.png --label "$(MODEL_LABEL)" \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=$(SWEEP_OUT)/$(corner)/model_transfer.txt)
