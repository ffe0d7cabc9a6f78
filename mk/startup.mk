# START-UP BENCH
# The whole lane from a 100 ps supply ramp, about 4 CPU minutes a corner. `make startup` runs one
# corner with rst_n held; `make startup-corners` runs the locked and crossed corners with rst_n
# held and again with rst_n released at 2 ns. Results stay in build/startup/.

STARTUP_CORNERS := typ slow slow_cold fast slow_cold_high fast_hot_low fastmos_slowpass_cold \
  fastmos_slowpass_hot slowmos_fastpass_hot slowmos_fastpass_cold
STARTUP_SOURCES := bench/startup.py bench/startup.sp bench/measure/settling.py bench/measure/netlist.py \
  bench/measure/rawfile.py spice/lane.sp $(wildcard spice/*.sp)

.PHONY: startup startup-corners

startup:
	$(PYTHON) bench/startup.py build/startup/held_$(CORNER) $(CORNER)

startup-corners: $(foreach corner,$(STARTUP_CORNERS),build/startup/held_$(corner)/result.txt build/startup/released_$(corner)/result.txt)
	@cat $^

build/startup/held_%/result.txt: $(STARTUP_SOURCES)
	mkdir -p $(@D)
	$(PYTHON) bench/startup.py $(@D) $* > $@.part && mv $@.part $@

build/startup/released_%/result.txt: $(STARTUP_SOURCES)
	mkdir -p $(@D)
	$(PYTHON) bench/startup.py $(@D) $* --release-ns 2 > $@.part && mv $@.part $@
