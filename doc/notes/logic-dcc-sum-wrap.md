# Frozen code wrapped to 0 at the top rail

The duty-cycle loop summed its two search codes and the rounding constant in 9 bits. When both searches end at 255, which a bench duty of 30% at fast gives because no code lengthens the high half enough, 255 + 255 + 2 wrapped to 0 and the loop froze code 0. The DAC was then parked at the rail opposite the one the searches ran to, while dac_saturated was set. The logic bench did not see it, because its rail cases read the searches and the cause but not the frozen code.

The sum is now 10 bits wide, and a mean of 256 is held at 255. The rail cases read dcc_code on the pin and in DCC_CODE, and a directed case trips both searches at code 256, beyond the DAC. Both gave 255 in `signoff sim signoff/casel.toml logic` on 764cdab, and both fail with the 9-bit sum patched into a copy (tests/cases/logic_sum_nine_bits.patch).

At the bottom a search cannot tell a trip at code 1 from one below code 0, since code 0 is never tried. Both end at 0 and are taken as saturated, which flags the lower rail one code early (CASEL logic, Rails).
