# SKEW SWEEP
# bench/skew_sweep.py runs bench/cmlcore.sp at every locked corner, two ngspice runs at a time, and
# keeps each run's result beside it. A run is made again only when the bench or a cell's netlist
# has changed since. SKEW_GUIDE names an earlier sweep's build folder, from whose edges the coarse
# pass then starts.

SKEW_BUILD ?= build/skew_sweep
SKEW_CELLS := spice/bias.sp spice/cmos_to_cml.sp spice/cml_sr5.sp spice/clock_input.sp spice/dcc_buffer.sp \
  spice/clock_tree.sp build/extracted/mux_block.spice
SKEW_INPUTS := $(SKEW_CELLS) bench/cmlcore.sp bench/skew_sweep.py tools/prepare_run.py
skew_corner = $(patsubst %/,%,$(dir $*))
skew_step = $(patsubst skew%,%,$(notdir $*))

.PHONY: skew-sweep skew-centre

skew-sweep: $(SKEW_INPUTS)
	python3 bench/skew_sweep.py search --build $(SKEW_BUILD) $(if $(SKEW_GUIDE),--guide $(SKEW_GUIDE))
	python3 bench/skew_sweep.py table --build $(SKEW_BUILD)

# The centre alone on the current netlists, set against the last sweep's windows.
skew-centre: $(SKEW_INPUTS)
	python3 bench/skew_sweep.py centre --build $(SKEW_BUILD)
	python3 bench/skew_sweep.py table --build $(SKEW_BUILD)

# One shift at one corner, locked or crossed, as CORNER/skewSTEP/result.txt, always run afresh.
$(SKEW_BUILD)/%/result.txt: $(SKEW_INPUTS)
	python3 bench/skew_sweep.py run --corners $(skew_corner) --shift $(skew_step) --folder $(@D)
