# Loop codes read across the crossing as plain logic

The two search codes and the frozen code come from clk160 and reached the sequencer's checks and the register read mux in the reg_clk domain through an AND with the synchronised calibration done. The codes are still by the time done has crossed, so the logic worked, but synthesis was free to restructure that AND, and a code changing before done could then glitch into reg_clk logic.

The codes are now loaded into reg_clk registers (calibration_results) on the edge after done is seen, once per calibration, and the sequencer and the read mux take them from there only. The constraints bound the codes into those registers' D pins at 25 ns, one reg_clk period, against at least two periods from the codes' last change to the load, and the flow's corner report finds no other path from them into reg_clk.
