# Detector: follower Vce above 1.6 V during the supply ramp

With the follower collectors on a diode straight from vcc, the model bench's detector run at typ reported 50 operating-area lines, all on the tap followers near 130 ps (|Vce| = 1.602 V), and a hand run at fast reached 1.65 V at 150 ps (schematic, bench/detector.sp from the ramp, build/detector/startup).

During the ramp the swap shifter has not settled yet. Its outputs rise with vcc through the cross-coupled loads, so the straight switches stay off until about 150 ps and the follower bases lag the tap by 0.5 V. The diode had already put the collectors at vcc less one Vbe, while the emitters were still near 0.1 V.

The diode now hangs from a feed node, 1 kohm from vcc with 0.49 pF to ground. The 0.5 ns time constant holds the collectors down until the bases have caught up, and the 0.2 V that the feed drops at 0.2 mA leaves each follower 0.66 to 0.84 V of Vce in operation at the four corners. The hand run at fast and every detector run since then (typ, fast and slow_cold benches, the four corners of the model runs) printed no operating-area line.
