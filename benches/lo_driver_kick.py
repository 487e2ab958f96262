import os
import sys
from pathlib import Path

import numpy as np

CASES = [(mode, picohenry) for picohenry in (100, 300, 600, 1000) for mode in ("cm", "diff")]
EARLY = (0.1e-9, 0.5e-9)
LATE = (1.5e-9, 1.9e-9)
SLOW = 40e-12  # moving average that takes out the DC block's slow settling


def ringing(time, volts):
    """Peak-to-peak of what rings faster than SLOW, in the early and the late window."""
    step = np.median(np.diff(time))
    grid = np.arange(time[0], time[-1], step)
    wave = np.interp(grid, time, volts)
    width = max(1, int(round(SLOW / step)))
    fast = wave - np.convolve(wave, np.ones(width) / width, mode="same")
    spans = []
    for start, stop in (EARLY, LATE):
        window = fast[(grid >= start) & (grid <= stop)]
        spans.append(float(np.ptp(window)))
    return spans


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = 0.0
    for mode, picohenry in CASES:
        path = folder / f"kick_{mode}_{picohenry}ph.txt"
        if not path.exists():
            sys.exit(f"{path.name} is missing")
        table = np.loadtxt(path)
        time, pos, neg = table[:, 0], table[:, 1], table[:, 3]
        volts = (pos + neg) / 2 if mode == "cm" else pos - neg
        early, late = ringing(time, volts)
        ratio = late / early
        worst = max(worst, ratio)
        print(f"{mode}_{picohenry}ph_early_mv = {1e3 * early:.3f}")
        print(f"{mode}_{picohenry}ph_late_mv = {1e3 * late:.4f}")
        print(f"{mode}_{picohenry}ph_ratio = {ratio:.4f}")
    print(f"ratio_max = {worst:.4f}")


if __name__ == "__main__":
    main()
