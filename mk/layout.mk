# MUX BLOCK LAYOUT
# Magic draws the block from layout/mux_block.tcl. KLayout makes the kit's two-emitter npn
# beforehand and adds the resistor marker that Magic leaves out afterwards.

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png extracted

layout: build/layout/mux_block.gds

# Magic waits on its console after a script error, so it reads /dev/null and the GDS is checked.
build/layout/mux_block.gds: layout/mux_block.tcl layout/kit_gds.py
	mkdir -p build/layout
	rm -f $@
	$(KLAYOUT_PYTHON) layout/kit_gds.py npn build/layout/npn13g2.gds 2
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/mux_block.tcl \
	  < /dev/null > magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/kit_gds.py extblock $@

layout-png: build/layout/mux_block.gds
	$(KLAYOUT_PYTHON) layout/kit_gds.py png $< doc/layout_mux_block.png

# Hand runs (model parameters, lane decks, the margin scan) take the block as signoff extracts it.
extracted: build/extracted/mux_block.spice

build/extracted/mux_block.spice: build/layout/mux_block.gds spice/mux_block.sp
	signoff extract signoff/mux_block.toml mux_block
