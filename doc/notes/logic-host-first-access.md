# Host writes lost right after reset

In the first runs of the logic bench (build/logic/dev1, with a stand-in for the clock-path model, which was not written yet), every case that wrote a register at once after the reset release lost that first write: ffe_post stayed 0 where 42 was written, the mode stayed PRBS7, and the start time-out kept its reset value. The register block leaves reset on the second reg_clk edge after rst_n rises, through its reset synchroniser, and the bench wrote on the first falling edge.

The logic is unchanged. The host must leave three reg_clk cycles after releasing rst_n before its first access, as the Registers section of the CASEL logic reference says, and the bench's power-on now does so. The same cases then passed in the next run.
