# Faults: a swapped post tap stops the model bench

The first circuit fault aimed at the model row crossed the collectors of the post tap's pair in
spice/driver.sp (XQpostp on padn, XQpostn on padp), so that the post tap adds to main instead of
subtracting. On transistors at typ the model bench then stops with "the model found no FFE
codes: no pair of FFE codes opens the eye at 1e-12" and exits 1 (`signoff sim
signoff/casel.toml model --corner typ` on a patched copy, build/faults/post_pair_swapped,
schematic with the mux block extracted). Signoff reports model_eye_width as not measured, and
the faults check takes a row that cannot run as no catch.

## Cause

With the post pulse's sign reversed, the best the model can do is post code 0, and pre alone
leaves the eye shut. The committed parameters of typ and slow with the post pulse negated give
no width at 1e-12 for any pre code at post 0. choose_codes in model/link.py then raises, and
bench/lane.py turns that into an exit instead of printing a width of zero.

## Fix

We planted a milder slip that leaves the eye open: the tap switch of the post4 group drawn on
the main tail (tests/faults/post4_switch_on_main_tail.patch). The model takes its post pulse
per unit at post code 22, which sets bit 4, so it sees the post tap at 6 of 22 units. Its best
eye is then 0.12 to 0.21 UI at the four corners, under the row's 0.3 UI, and the bench prints
it (build/faults/post4_switch_on_main_tail/sim_model, schematic with the mux block extracted).

A gross error in the post tap then still stopped the bench rather than failing the row.

## Later fix

The code choice no longer raises when no pair opens the eye. It takes the pair nearest to
opening, flags it, and the bring-up and the residual run go on, so the model bench prints
eye_width_ui = 0 and the row fails on that figure. The test of a shut eye runs the bench's choice
step on pulses that no pair of codes opens and reads the printed width of 0.

Both faults were run again on patched copies of 840c54e with `signoff sim signoff/casel.toml
model --corner typ` (build/faults/NAME, schematic with the mux block extracted, typ only):

| fault | codes chosen | flags | model_eye_width | CPU (s) |
|---|---|---|---|---|
| post pair swapped (hand patch) | pre 9, post 0 | post 0 at the bottom of its range; no pair reaches 0.45 UI (the widest 8b/10b eye is 0.259 UI, 29.6 mV) | 0 UI, missed | 327 |
| post4_switch_on_main_tail | pre 11, post 41 | none (8b/10b eye 0.466 UI, 68.5 mV) | 0.072 UI, missed | 341 |

With the post pair swapped the bench now runs to its end and the row fails on a width of 0, and
the planted fault still fails the row.
