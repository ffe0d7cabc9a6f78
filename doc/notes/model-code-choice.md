# FFE codes chosen on independent bits

The model chose ffe_post 44 at slow (pre 6, post 44 at slow in `signoff sim signoff/casel.toml lane --corner slow` on d637bda, schematic with the mux block extracted), where the transistor lane's eye was 125.6 mVppd in that run and 126.2 mVppd in the margin scan, against 153.3 mVppd at post 32 (`make margin-scan`, doc/margin_scan.md). The choice maximised the smaller of the width and the height of the independent-bit eye at 1e-12, each over its far-end row, and at slow the width was the smaller share from post 32 up and grew to the end of the range.

## Cause

With independent bits, runs of 20 to 40 equal bits are likelier than 1e-12. Such a run lines the twinax's long tail up against the bit that ends it, and each post unit takes some of that tail away, so the width kept growing with the post code while the height fell. The lane carries 8b/10b, whose runs end at 5 bits and whose running sum never spans more than 6 symbols, and its PRBS7 bench traffic runs to 7 bits, so neither meets that case.

## Fix

The codes are now chosen on the 8b/10b eye at 1e-12 (model/traffic.py, see the link model's note), highest first among the pairs at least 0.45 UI wide. On the committed parameters of 3fa5596 at slow, with pre 5, the model gives these eyes at 1e-12 (model, hand run of `traffic.choose_codes` and `traffic.eye` on 3c14d77):

| ffe_post | 8b/10b eye (mV, UI) | independent-bit eye (mV, UI) |
|---|---|---|
| 28 | 134.7, 0.699 | 77.2, 0.508 |
| 32 | 144.4, 0.706 | 101.2, 0.565 |
| 36 | 136.2, 0.698 | 106.4, 0.601 |
| 40 | 132.2, 0.691 | 106.7, 0.618 |
| 44 | 121.6, 0.680 | 103.3, 0.633 |

The 8b/10b eye is highest near post 32, as the transistor lane's is, and the choice there is pre 5 and post 31 (147.2 mV, 0.705 UI). The model_eye_width row keeps the independent-bit eye, the conservative figure. The code scan (doc/code_scan.md) runs the lane about the chosen codes.

## Cost of the choice

The model's code choice (`choose_codes` in model/traffic.py) scores 96 pairs of FFE codes on the worst-case 8b/10b eye and the 1e-12 level at its middle, and then six finalists on their eyes at 1e-12. It runs in the model bench, the lane bench and the model fault at every corner, twelve times a CI, and it took 60 to 95 CPU s a corner there (doc/ci_cost.md). The choice is now 5.5 to 6.6 times cheaper on one core and gives the same codes and figures.

### What was changed

- Every pair's responses are scaled from one set made at codes (1, 1), where each tap carries units (`Responses.at_codes` in model/link.py). A tap's step is linear in its units, so the pulses are read, checked and summed once rather than for each of the 102 pairs.
- `link.cursors` builds all rows of a table at once. Its tables are bit for bit those of the row loop.
- The far tails' pulses do not depend on the codes, so each is read once a phase and kept. Their bound is taken a phase at a time, which keeps a 4,000-bit tail from making temporaries of several MB at every call.
- The worst case carries the lowest sums of all ten positions of the sampled bit, for a 1 and (turned over) for a 0, through each sub-block together. The lowest sum over the edges joining a pair of states is taken before the state's own sum is added, which is exact because rounding is monotonic, so the worst case is bit for bit the old one.
- The distribution takes each character whole, as a histogram of the shifts of its 256 bytes with each sub-block still rounded to the grid on its own, and transforms the histogram with one real FFT rather than summing a rotation per edge. The characters from RD+ are those from RD- turned over, each leaving the opposite disparity, so their moves are the conjugates of those from RD- with the disparities after them swapped. `stages()` checks that property of the code and fails without it. Positions of the sampled bit and phases run side by side in lanes, about ten at a time, because wider lanes made numpy map fresh pages for every step.

The transform now rounds differently from the per-edge sum, by parts in 1e-16, so the 1e-12 levels and edges move in their last digits.

### Same choice

`python3 -m model.traffic model/params/CORNER.json --record FILE` on the committed parameters of each corner, with the DCD of the clock-path model at its balance code, before (34e2ca8) and after (36daf1b and ba9682a, whose records are byte for byte the same). The figures are those of the model, and the model bench prints the width to four and the height to two decimals.

| corner | codes before | codes after | width (UI) before, after | height (mV) before, after | flags |
|---|---|---|---|---|---|
| typ | 7, 33 | 7, 33 | 0.7190, 0.7190 | 137.60, 137.60 | none, none |
| slow | 5, 31 | 5, 31 | 0.7054, 0.7054 | 147.21, 147.21 | none, none |
| slow_cold | 6, 32 | 6, 32 | 0.7203, 0.7203 | 127.41, 127.41 | none, none |
| fast | 3, 36 | 3, 36 | 0.7410, 0.7410 | 122.12, 122.12 | none, none |

All 96 pairs scored at each corner are the same pairs. Their widths agree within 1.4e-8 UI and their levels within 0.5 uV, both in three of the finalists' eyes at slow. At the other corners the scores agree within 1e-11 UI and 1 nV.

### Cost

Each run was on one core with OMP_NUM_THREADS=1, beside other ngspice runs on the machine, and before and after ran side by side in the same minutes. CPU is user plus system of the whole command, imports included. The last round, on ba9682a at a load of 6 to 10, gave these figures.

| corner | before, 34e2ca8 (CPU s) | after, ba9682a (CPU s) | ratio |
|---|---|---|---|
| typ | 64.2 | 10.1 | 6.3 |
| slow | 58.0 | 10.1 | 5.8 |
| slow_cold | 61.4 | 9.3 | 6.6 |
| fast | 61.2 | 11.0 | 5.5 |

An earlier round at a load of 10 to 13, on 36daf1b (the same choice, without the skip of characters that reach none of a group's lanes), gave ratios of 6.5, 6.8, 4.9 and 6.3 in the same order, and 6.6 in a second slow_cold pair. Its slow_cold run of 16.0 CPU s waited 36 s for its core in a 52 s run, and under load the before runs took 72 to 91 CPU s, so the machine's load moves a run's CPU by a fifth or more. Another round of after runs alone on ba9682a took 9.6 to 11.3 CPU s. At these figures the twelve choices of a CI cost about 2 CPU minutes against about 12.

In a profile at slow_cold on 36daf1b the distribution takes about two thirds of the choice, most of it in a real FFT of 1,024 or 2,048 bins for each character, position and phase, and the six finalists' eyes take a third, mostly in the distribution at the 25 phases about each edge.

### Tests

The two model test files (tests/test_model_traffic.py and tests/test_model_link.py, `python3 -m pytest -q` on one core) took 205 s for 49 tests on 34e2ca8 at a load of about 12, 190 s of it in the four tests that run the choice. On ba9682a they took 18 s for 62 tests at a load of 6. The tests whose channel has no pre tap, or a pre tap of the right sign in every case, search pre codes 0 to 3 only. The test of the choice on bounded runs keeps the whole range, since its known answer includes pre 0.
