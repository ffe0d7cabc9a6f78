# Mux block layout: rppd loads missing from the extracted netlist

Magic writes its rppd cells without the EXTBlock layer (111/0), and Magic's own GDS input, which the sign-off extraction uses, only recognises a resistor body under EXTBlock. A post-pass in KLayout (layout/kit_gds.py) adds one EXTBlock rectangle over the salicide block and pSD of every rppd cell that lacks it.

A second fault showed up when the script wrote each cell to its own GDS file in one Magic session. The rppd cell shared by the clock buffer and the main mux came out without pSD in the second file, so LVS found no loads in the main mux ("rppd: 0 in the layout"). The script now writes one GDS file, of the top cell, so every cell is written once.

The loads use 'bar 0', so the generator draws single contacts instead of a bar contact.
