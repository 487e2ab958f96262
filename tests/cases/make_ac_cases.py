"""Writes ac_ideal.txt, ac_truncated.txt and ac_garbled.txt beside this file."""

from pathlib import Path

import numpy as np

here = Path(__file__).parent
rows = []
for frequency in np.linspace(57e9, 64e9, 4):
    # I+ = 1, I- = -1, Q+ = -j, Q- = +j, so Q lags I by exactly 90 degrees
    nodes = [(1.0, 0.0), (-1.0, 0.0), (0.0, -1.0), (0.0, 1.0)]
    rows.append(" ".join(f"{value:.6e}" for real, imag in nodes for value in (frequency, real, imag)))

(here / "ac_ideal.txt").write_text("\n".join(rows) + "\n")
(here / "ac_truncated.txt").write_text("\n".join(rows[:2] + [rows[2][:40]]) + "\n")
garbled = rows[:]
garbled[1] = garbled[1].replace("0.000000e+00", "nan(ind)", 1)
(here / "ac_garbled.txt").write_text("\n".join(garbled) + "\n")
