# Mux block layout: instances placed in the wrong cell

After `load mux_block`, the first `getcell` went into the previously edited cell, and Magic printed "The box is in cell mux_clock, not in the edit cell mux_block". The top cell was written empty. The sub-cells had escaped this only because each began by painting, which sets the box with `box values`.

The placement procedure now sets the box with `box values` at the insertion point instead of `box position`, so the box always belongs to the edit cell.
