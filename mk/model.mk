# MODEL
# Block runs of the link model at each locked corner, MODEL_JOBS ngspice runs at a time. The
# parameter files are committed, because the logic's bench reads them and has no corners.

MODEL_CORNERS := typ slow slow_cold fast
MODEL_JOBS ?= 2

.PHONY: model-params model-evaluate model-test bathtub bathtub-corners

model-params: build/extracted/mux_block.spice
	for corner in $(MODEL_CORNERS); do $(PYTHON) model/blocks.py $$corner --jobs $(MODEL_JOBS) || exit 1; done

model-evaluate: build/extracted/mux_block.spice
	for corner in $(MODEL_CORNERS); do $(PYTHON) model/evaluate.py $$corner || exit 1; done

model-test:
	$(PYTHON) -m pytest -q tests/test_model_blocks.py tests/test_model_clockpath.py tests/test_model_link.py

bathtub: build/extracted/mux_block.spice
	$(PYTHON) model/evaluate.py slow
	$(PYTHON) model/bathtub.py build/model/evaluate/slow/result.json --plots doc

# One clock-path run a corner, one after the other.
bathtub-corners: build/extracted/mux_block.spice
	for corner in $(MODEL_CORNERS); do $(PYTHON) model/evaluate.py $$corner || exit 1; done
	$(PYTHON) model/bathtub.py $(foreach corner,$(MODEL_CORNERS),build/model/evaluate/$(corner)/result.json) \
	  --plots doc --table doc/bathtub.md
