# FLOW
# The stock OpenROAD flow runs in build/flow/run, and the picture comes from its final GDS.
FLOW_GDS := build/flow/run/results/ihp-sg13g2/casel_logic/base/6_final.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: flow

flow:
	$(PYTHON) bench/flow.py
	$(KLAYOUT_PYTHON) flow/routed_png.py $(FLOW_GDS) $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp doc/flow_routed.png
