# Core bench: sample phase after the mux block's mend

The core bench (bench/cmlcore.sp) sampled every tap at a fixed time, 1590 ps plus a whole number of UI, which had been set before the mux block's even hold latch was added. We ran that deck once more at typ with every tap written out (the deck of 34e2ca8 with one wrdata line, sr_skew 0, ngspice by hand in build/skew_try/oldtyp, mux block extracted, the rest schematic, 163 CPU s). Main crossed zero 26.3 ps before each sample, pre 25.6 ps and post 26.8 ps (medians over about 50 crossings each). The samples therefore sat about 5 ps ahead of the eye centre, 26 ps after one crossing and 36 ps before the next. The old check read no wrong bit, but its smallest sample was taken off centre, and its margin to the earlier edge was 5 ps short.

The check now lives in bench/skew_sweep.py. Each tap is sampled at its own eye centre, half a UI from the circular mean of its crossings against the mux block's clock, in the slot nearest the nominal time of 1652.5 ps plus n UI (counted from settle once the bench started from a supply ramp). A centre more than a quarter UI from the nominal slot stops the run rather than shift the bits by one slot. In the first run of the new bench at typ (the deck of fe66ac1 without its KLU option, load_delay at 85 ps and the cells unfolded, ngspice by hand in build/skew_try/typ0, schematic with the mux block extracted) the centres of main, pre and post fell 1.6, 0.7 and 1.3 ps before the nominal slot.

The first sweep on the registers' own clock followers stopped at fast with the SR clock 40 ps early (build/skew_sweep/fast/skew-40 on 57daba0). There pre's O0 and En changed inside the slots, and the extra crossings drew the circular mean 16.4 ps from the nominal slot, past the quarter UI. The eye centre is now the phase with the most crossings within 5 ps of it, refined by their mean, so glitches at other phases do not move it. On the same waveforms main, pre and post then sit 10.9, 10.1 and 10.5 ps before the nominal slot, as at the centre run (11.2, 10.3 and 10.6 ps). The runs made before the change were measured again from their saved waveforms (`python3 bench/skew_sweep.py remeasure`), and none of them changed between pass and fail.
