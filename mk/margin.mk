# MARGIN SCAN
# The whole transistor lane with the mux block as extracted, every code at the logic's value at
# ready except ffe_post, one lane run of about 20 CPU minutes for each code. MARGIN_FLAGS=--keep
# reuses finished runs with the same codes.

MARGIN_CORNER ?= slow
MARGIN_POSTS ?= 28 32 36 40 44
MARGIN_JOBS ?= 4

.PHONY: margin-scan

margin-scan: build/requirements.stamp build/extracted/mux_block.spice
	$(PYTHON) bench/margin_scan.py build/margin/$(MARGIN_CORNER) $(MARGIN_CORNER) $(MARGIN_POSTS) --jobs $(MARGIN_JOBS) $(MARGIN_FLAGS) \
	  --doc doc/margin_scan.md --png doc/margin_scan_$(MARGIN_CORNER).png


# CODE SCAN
# The lane at the model's codes and at ffe_post 4 and 8 either side, at each corner of
# CODE_SCAN_CORNERS, against the model's PRBS7 eye over the same bits. The model benches run
# one after the other (three ngspice runs each), then CODE_SCAN_JOBS lane runs at a time.

CODE_SCAN_CORNERS ?= slow typ
CODE_SCAN_JOBS ?= 5

.PHONY: code-scan

code-scan: build/requirements.stamp build/extracted/mux_block.spice
	$(PYTHON) bench/code_scan.py build/code_scan $(CODE_SCAN_CORNERS) --jobs $(CODE_SCAN_JOBS) $(CODE_SCAN_FLAGS) \
	  --doc doc/code_scan.md
