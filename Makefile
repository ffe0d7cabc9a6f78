PYTHON ?= python3
CORNER ?= typ
PIP_FLAGS := --quiet --disable-pip-version-check --root-user-action=ignore

.PHONY: test lane eye channel vvp signoff clean

# PYTHON PACKAGES
# The stamp is remade whenever the pinned list changes.
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install $(PIP_FLAGS) -r requirements.txt
	mkdir -p build
	cp requirements.txt $@

test: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

lane: build/requirements.stamp build/layout/mux_block.gds
	signoff sim signoff/casel.toml lane --corner $(CORNER)

eye: lane
	$(PYTHON) bench/plot_eye.py build/signoff/casel.sim.lane/spec/lane/$(CORNER) doc/eye_$(CORNER).png

channel: build/requirements.stamp
	$(PYTHON) model/channel.py

vvp:
	bash tools/build_vvp.sh build/casel_lane_cosim.vvp

signoff: build/layout/mux_block.gds
	signoff run signoff/mux_block.toml
	signoff run signoff/casel.toml

clean:
	rm -rf build

-include mk/*.mk
