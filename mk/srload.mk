# SR LOAD WINDOW
# Each corner's search runs its ngspice decks one after the other, so make -j4 srload keeps
# four corners, and four cores, busy. A run takes about 7 CPU minutes with the 2 ps step.
# SRLOAD_RUN names the corners to search when not all of them are run, and the table lists the
# others as not run.

SRLOAD_CORNERS := typ slow slow_cold fast slow_cold_high fast_hot_low fastmos_slowpass_cold \
	fastmos_slowpass_hot slowmos_fastpass_hot slowmos_fastpass_cold
SRLOAD_INPUTS := $(foreach cell,bias div5_hbt cml_to_cmos div5_cmos div2_cmos tspc_sr5 cmos_to_cml cml_sr5,spice/$(cell).sp) \
	build/extracted/mux_block.spice \
	bench/srload.sp bench/srload.py bench/measure/srload.py tools/prepare_run.py tests/cases/crossed_corners.toml

.PHONY: srload
SRLOAD_RUN ?= $(SRLOAD_CORNERS)

srload: $(foreach corner,$(SRLOAD_RUN),build/srload/$(corner)/search.json)
	python3 bench/srload.py table doc/srload_window.md $(SRLOAD_RUN)

build/srload/%/search.json: $(SRLOAD_INPUTS)
	python3 bench/srload.py search $*
