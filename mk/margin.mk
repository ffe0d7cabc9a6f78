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

