#!/usr/bin/env python3
"""DAC figures from the log of a bench/clockpath.sp run with sweep_codes=1."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.measure.dac import read_codes, sweep_figures  # noqa: E402


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: dac_sweep.py NGSPICE_LOG")
    try:
        figures = sweep_figures(*read_codes(Path(sys.argv[1]).read_text()))
    except (OSError, ValueError) as error:
        raise SystemExit(f"DAC sweep not measured: {error}")
    for name, value in vars(figures).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
