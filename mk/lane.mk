# LANE BY HAND
# make lane-deck CORNER=slow writes a run folder for bench/lane.sp, with the codes that the logic
# reaches around that corner's model (block runs and the cocotb bring-up, a few CPU minutes), and
# make lane-hand runs the deck there. The figures come from the lane script under signoff sim,
# not from these targets.

LANE_HAND := build/lane/hand/$(CORNER)

.PHONY: lane-deck lane-hand

lane-deck: build/extracted/mux_block.spice
	$(PYTHON) bench/lane.py prepare $(LANE_HAND) $(CORNER)

lane-hand: lane-deck
	cd $(LANE_HAND) && ngspice -b $(CURDIR)/bench/lane.sp > lane_ngspice.log 2>&1
