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
