# Detector: slow strobe shifter and a decision latch set by both sides

The first cut of the detector was run alone at typ in a hand deck (schematic, transistors, no mismatch, the tap clock at +5 ps and at -0.1 ps, strobe at 9 ns through 1 kohm) and failed twice before its first search.

- The strobe shifter had cross-coupled hv pmos loads of 0.3 um by 1 um. They lifted the shifted strobe by only 0.17 V in the first 0.45 ns, because each load carried about 10 uA into the 15 fF of the comparator clock inverter and the pull-down's drain. The StrongARM never left reset in the deck's window.
- The decision latch on vdd was set by two hv nmos whose gates sat on the StrongARM outputs. Both outputs rise together to about 0.9 V before they part, which is well above the 0.57 V threshold of the hv nmos, so both setters conducted at once. With -0.1 ps at the tap the decision went high for 0.3 ns and then fell back as the StrongARM resolved the other way.

We made the shifter's loads 0.5 um by 0.45 um and its pull-downs 8 um, and we take the comparator clock from the shifter's pulled-down side through two inverters, so the StrongARM starts about 0.5 ns after strobe. Each StrongARM output now passes two hv inverters on vcc before its setter. The first one has a weak nmos and switches near 1.3 V, so a setter turns on only once its side has won. The decision then moves once per strobe, and the lv latch keeps it while the StrongARM is in reset.

A StrongARM with 0.1 ps at its input takes about 2 ns from strobe to decision at typ and about 2.5 ns at slow_cold, most of it in the common rise to 0.9 V and the regeneration from there. The detector bench reads the decision 3.9 ns after strobe. The logic's synchroniser samples it two clk160 cycles after strobe rises, about 12 ns later.
