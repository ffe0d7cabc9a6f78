# Duty share of the clock-path model

The first clock-path model took the share of the bench duty that reaches the mux clock from runs at 45% and 55% with code 128. At slow_cold it placed the balance for a 45% clock at code 202, but the transistor run of the clock path at code 202 and 45% left -1.31 ps of even/odd mismatch (first run of python3 model/evaluate.py slow_cold, schematic). typ, slow and fast left less than 0.1 ps.

We moved each duty run to a code near where its searches end, 45% at code 192 and 55% at code 64, and took its share against the 50% run at the same code, so the share is measured where the loop will stand. The skew at code 128 is no longer run, which keeps the count at six runs. With the parameters now committed the residual left at the model's balance code is -0.05 ps at typ (code 194), -0.05 ps at slow (192), -0.07 ps at slow_cold (209) and +0.06 ps at fast (192) (python3 model/evaluate.py CORNER, build/model/evaluate/CORNER).

The other engineers' circuits changed between these runs (bias, tail currents, driver), so the first figure cannot be repeated and the fix is not shown alone. A check on one intermediate state of the circuits at slow_cold found the share at 1.287 for code 128, 1.264 for code 192 and 1.305 for code 208 (build/model/share_check), with no trend across the codes. There the bend of the DAC curve between codes 192 and 255 counted for 0.28 ps at code 208 against a straight line, so more DAC codes near the balance would be the next step if the residual grows.
