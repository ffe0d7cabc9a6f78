# Rounding noise in the 8b/10b eye

The first 8b/10b eye placed its height too low, and lower the finer its voltage grid: for a pulse of two whole-UI cursors (100 and 60 mV, post tap at 42 units) whose worst case is 46.56 mV, the level at 1e-12 came out at 46.40 mV with 1,024 bins, 44.62 mV with 2,048 and -40.6 mV with 4,096, and the code search took post 42 over post 44 on it (model, development runs of model/traffic.py).

## Cause

The distribution is carried as its discrete Fourier transform and turned back once at the end. The transform's rounding leaves about 1e-16 in every bin, and the clipped cumulative sum from the bottom of the grid adds that over every empty bin below the distribution, which with a few thousand bins reaches 1e-12 before the first real pattern.

## Fix

The bins under the worst case of every sequence (found exactly by a min-plus pass over the same sub-blocks), less the half bin that each sub-block may round by, are cleared before the sum. The same pulse then gives 46.40, 46.44 and 46.54 mV with 1,024, 2,048 and 4,096 bins, and the slow parameters of d637bda at pre 7, post 32 give 72.66, 72.98 and 73.22 mV. A phase whose worst case is open now has an error rate of exactly zero. The test of a short channel's eye against its worst case and the test of the choice at the top of the post range hold it.
