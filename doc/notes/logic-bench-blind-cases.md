# Logic bench cases that could not fail

Three cases of the logic bench passed on logic with a known fault. The DCC cases asserted only that dcc_code lay within one code of the model's balance point, so a mean rounded down passed every one of them. The PRBS15 case seeded its reference register from the first 15 bits received, so an all-zero word50 was its own reference and passed. The reset case put X on every input, the bus controls and the decision among them. Icarus takes an unknown condition as false, so nothing moved, and with the reset of the sequencer's state register removed the case still found no unknown output.

The DCC cases now check each search against the trip the model gives code by code, and the pin and DCC_CODE against the rounded mean of the two searches. The PRBS15 case finds the received bits in the sequence from seed 15'h7fff. The reset case keeps the bus controls idle and the decision on the typ model, drives X on the data inputs only and counts unknown state registers with the outputs. A deliberate-bug patch for each fault (tests/cases/logic_*.patch) now fails its case on a copy of the project in pytest, and the unpatched copy passes (CASEL logic, Verification).
