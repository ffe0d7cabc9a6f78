# CLOCK-PATH LOOP BY HAND
# make clockpath CORNER=slow DUTY=0.55 runs one nominal point through signoff sim, and SAMPLES=4
# adds the mismatch samples, which the locked rows ask for at typ only. make clockpath-deck
# writes a run folder for bench/clockpath_loop.sp and make clockpath-hand runs the deck there and
# measures it. The figures of record come from signoff sim, not from the hand targets. make
# dac-ends-fast checks the DAC's reach at fast.

DUTY ?= 0.45
SAMPLES ?= 0
CLOCKPATH_HAND := build/clockpath/hand/$(CORNER)_$(DUTY)

.PHONY: clockpath clockpath-deck clockpath-hand dac-ends-fast

clockpath: build/layout/mux_block.gds
	signoff sim signoff/casel.toml clockpath --corner $(CORNER) --samples $(SAMPLES) --at duty=$(DUTY)

clockpath-deck: build/extracted/mux_block.spice
	$(PYTHON) bench/clockpath_loop.py prepare $(CLOCKPATH_HAND) $(CORNER) $(DUTY)

clockpath-hand: clockpath-deck
	cd $(CLOCKPATH_HAND) && ngspice -b $(CURDIR)/bench/clockpath_loop.sp > clockpath_ngspice.log 2>&1
	$(PYTHON) bench/clockpath_loop.py measure $(CLOCKPATH_HAND)

dac-ends-fast:
	$(PYTHON) bench/dac_sweep.py ends build/clockpath/dac_fast fast
