# Code scan at slow: the lane's best post lies above the model's

The first code scan (`make code-scan`, started on 840c54e, doc/code_scan.md, mux block extracted and the rest schematic) ran the lane at slow with the model's codes (pre 5, post 31) and at post 23, 27, 35 and 39. The lane's eye at post 31 was 146.8 mVppd, 94.5% of the best scanned (155.3 mVppd at post 35), against the 95% bar. The model's PRBS7 height over the same bits and history was 10.1% above the lane's at post 23, against the 10% bar, 0.5% below at post 31 and 8.6 and 9.1% below at post 35 and 39.

## Cause

The model's eye rises more slowly than the lane's below its best post code and falls faster above it, so the transistor lane wants more post than the model. The lane carries more low-frequency intersymbol interference than the model's linear pulses give: the limiting stages' 1-UI pulses sum to 90 to 92% of the main tap's operating point with its input held high (see the link model's limits), so long runs settle higher on transistors. The tail law cannot close that gap, because it is not in the tail. Anchoring the slow tail laws on the operating point in place of the fitted channel is refused by the fit for main and post (main has 53.1 mV still to go at the run's end, and the power law can give only 22.9 mV), and with pre alone refitted the model's errors at the five codes move by 0.2 points at most (hand run of model/tail.py's fit on the slow scan's parameters). The pulses before the merge of the tap pulses from the output muxes show the same shape, 15.3% above the lane at post 23 and 0.5% below it at post 39.

## Fix

Not made yet. The model's 8b/10b eye at slow is 146.8 mV at post 31 and 136.4 mV at post 35, 7% lower, where the lane's eye is 6% higher, so the gap lies in the pulses rather than in the choice rule. Ways to close it are pulses taken at a post code near the chosen ones rather than at 22, or a large-signal model of the driver's settling. Until then the choice is within 5.5% of the lane's best at slow, and finding_model_post_choice and finding_model_scan_agreement in signoff/pending hold it.

## Second scan

`make code-scan` ran again on 6773e4a, after the shift registers, divider, detector and DAC bias had changed and the model parameters were remade (mux block extracted, the rest schematic, ten lanes five at a time, 8,203 CPU s). At slow the model now chooses pre 7, post 30, where the lane gives 144.1 mVppd, 94.3% of the best scanned (152.8 mVppd at post 34). The model's PRBS7 height is 7.1% above the lane at post 22, within 3.0% at posts 26 and 30, and 10.4 and 10.2% below it at posts 34 and 38. At typ the model's post 33 gives 138.7 mVppd, 99.6% of the best scanned (139.3 at post 37), and the model is within 7.5% at every scanned code. The shape is the same as in the first scan, so the cause above still holds and the fix is still not made.
