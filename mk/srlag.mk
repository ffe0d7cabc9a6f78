# SR CLOCK LAG
# make sr-lag CORNER=typ runs the whole lane for 3 ns with rst_n held and prints how far the SR
# clock at flops 0, 2 and 4 of the even register lags the mux block's latch clock, rising edges
# after 2.5 ns, and the clock's mean slope from -120 to +120 mV at flop 4. About 4 CPU minutes.
SRLAG_BUILD = build/srlag/$(CORNER)

.PHONY: sr-lag

sr-lag: build/extracted/mux_block.spice
	$(PYTHON) tools/prepare_run.py $(SRLAG_BUILD) $(CORNER)
	$(PYTHON) -c 'import sys; sys.path.insert(0, "."); from tools import prepare_run; \
	  print("\n".join(f".include {p.resolve()}" for p in prepare_run.cell_netlists()))' > $(SRLAG_BUILD)/cells.spice
	printf '%s\n' 'CASEL SR clock lag' '.include header.spice' '.include cells.spice' \
	  '.include $(CURDIR)/spice/lane.sp' '.include $(CURDIR)/bench/srlag.sp' > $(SRLAG_BUILD)/deck.sp
	cp bench/srlag_probe.spice $(SRLAG_BUILD)/srlag_probe.spice
	cd $(SRLAG_BUILD) && /usr/bin/time -f 'cpu_s = %U' ngspice -b deck.sp > deck.log 2>&1
	grep -E '^(lag[024]_ps|slope4_mv_ps|cpu_s) ' $(SRLAG_BUILD)/deck.log
	test $$(grep -cE '^(lag[024]_ps|slope4_mv_ps) = [-0-9]' $(SRLAG_BUILD)/deck.log) -eq 4
