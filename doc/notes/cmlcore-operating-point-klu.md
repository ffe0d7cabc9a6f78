# Core bench: operating point with folded fingers

With the two clock-path copies the core bench took 225 CPU s at typ (the deck of fe66ac1 without its KLU option and with load_delay at 85 ps, ngspice by hand in build/skew_try/typ0, 4,815 time points, Sparse 1.3, every finger of the extracted mux block as its own instance). Of its 251 s of analysis, 157 s went to loading the devices and 61 s to factoring the matrix.

We folded each MOS's parallel fingers into one instance with m, as the lane and clock-path benches do (190 fingers fewer). With Sparse 1.3 the operating point then failed at typ: dynamic gmin stepping, true gmin stepping and source stepping all gave up, and the transient stopped before its first step (build/skew_try/typ0_fold). The unfolded deck had found the same point through dynamic gmin stepping.

The bench now asks for KLU. The folded deck with KLU found the operating point and ran in 112 CPU s with 4,837 time points, of which 89 s went to loading and 14 s to factoring (build/skew_try/typ0_foldklu, schematic with the mux block extracted). Against the unfolded Sparse run the advance agreed to 0.01 ps, the sample offsets to 0.1 ps and the smallest samples to 3 mV, and ld's timing differed only by the 10 ps that load_delay had been moved by between the two runs.
