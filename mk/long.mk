# LONGER RUNS
# make lane-long CORNER=slow runs the lane bench as CI does, with the mux block extracted and the
# codes that the logic reaches around that corner's model, but to LONG_STOP, which gives at least
# 1,000 compared PRBS7 bits. make -j2 lane-long-corners runs typ and slow side by side, about
# 32 CPU minutes each with the model bench. Each run folder keeps its logs, model.json and
# result.json, failed runs too.

LONG_STOP ?= 80n
LONG_CORNERS := typ slow
LONG_LANES := $(addprefix lane-long-,$(sort $(LONG_CORNERS) $(CORNER)))
LONG_MODELS := $(foreach corner,$(LONG_CORNERS),build/long/lane_$(corner)/model.json)

.PHONY: lane-long lane-long-corners long-models eye-slow-long $(LONG_LANES)

lane-long: lane-long-$(CORNER)

# A model bench runs the detector beside the other block runs, two ngspice processes, so the
# corners' model benches run one after the other before the lanes start side by side.
.NOTPARALLEL: long-models
long-models: $(LONG_MODELS)

lane-long-corners: long-models
	$(MAKE) $(addprefix lane-long-,$(LONG_CORNERS))

build/long/lane_%/model.json: build/requirements.stamp build/extracted/mux_block.spice
	mkdir -p $(@D)
	$(PYTHON) bench/lane.py long-model $(@D) $* > $(@D)/model.log 2>&1 || { tail -5 $(@D)/model.log; exit 1; }

$(LONG_LANES): lane-long-%: build/long/lane_%/model.json
	$(PYTHON) bench/lane.py long build/long/lane_$* $* $(LONG_STOP) > build/long/lane_$*/lane_long.log 2>&1 \
	  || { tail -5 build/long/lane_$*/lane_long.log; exit 1; }
	@grep -E '^(bit_errors|bits_compared|eye_height_mv|eye_width_ui|first_bit_ns|energy_pj_per_bit|cpu_s_per_bit) =' \
	  build/long/lane_$*/lane_long.log

# The plot of a thousand bits is cut to 32 colours, which looks the same at a fifth of the size.
eye-slow-long: build/long/lane_slow/result.json
	$(PYTHON) bench/plot_eye.py build/long/lane_slow doc/eye_slow_long.png
	$(PYTHON) -c 'from PIL import Image; Image.open("doc/eye_slow_long.png").convert("RGB").quantize(32).save("doc/eye_slow_long.png", optimize=True)'

# CROSSED CORNERS
# The CML core at each crossing is the skew sweep's centre step, run by that sweep's own rule in
# build/crossed/cmlcore/CROSSING/skew0. The time of the sub-make gives each run's CPU seconds.
# make -k -j2 crossed-corners adds the SR load and the start-up at every corner, each from its own
# target. The SR load target fails while any corner misses, so -k lets the other runs finish.

CROSSED_CORNERS := slow_cold_high fast_hot_low fastmos_slowpass_cold fastmos_slowpass_hot \
  slowmos_fastpass_hot slowmos_fastpass_cold
CROSSED_CMLCORE_INPUTS := spice/bias.sp spice/clock_input.sp spice/dcc_buffer.sp spice/clock_tree.sp \
  spice/cmos_to_cml.sp spice/cml_sr5.sp build/extracted/mux_block.spice \
  bench/cmlcore.sp bench/skew_sweep.py tools/prepare_run.py mk/skew_sweep.mk

.PHONY: crossed-cmlcore crossed-corners

crossed-cmlcore: $(foreach corner,$(CROSSED_CORNERS),build/crossed/cmlcore/$(corner)/cpu.txt)
	@cat $(foreach corner,$(CROSSED_CORNERS),build/crossed/cmlcore/$(corner)/skew0/result.txt)

build/crossed/cmlcore/%/cpu.txt: $(CROSSED_CMLCORE_INPUTS)
	mkdir -p $(@D)
	rm -f $(@D)/skew0/result.txt
	/usr/bin/time -f '%U' -o $@.part $(MAKE) --no-print-directory SKEW_BUILD=build/crossed/cmlcore $(@D)/skew0/result.txt
	mv $@.part $@

crossed-corners: srload startup-corners crossed-cmlcore
