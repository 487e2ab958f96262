import os
import sys
from pathlib import Path

import numpy as np

IDLE = (1.9e-6, 2.1e-6)  # end of the low time
RISE = 2.1e-6
NAMES = ["vbb", "vbn", "vbd", "emit_p", "emit_n"]


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "enable.txt"
    if not path.exists():
        sys.exit("enable.txt is missing")
    table = np.loadtxt(path)
    time = table[:, 0]
    icc, idd = -table[:, 1], -table[:, 3]
    idle = (time >= IDLE[0]) & (time < IDLE[1])
    print(f"idle_vcc_na = {1e9 * icc[idle].mean():.4g}")
    print(f"idle_vdd_na = {1e9 * idd[idle].mean():.4g}")
    print(f"idle_vbd_mv = {1e3 * table[idle, 9].max():.4g}")

    # wake: the last time each node or the vcc current is more than 1% from its final value
    latest = 0.0
    for column, name in [(1, "icc")] + [(5 + 2 * index, name) for index, name in enumerate(NAMES)]:
        wave = -table[:, column] if name == "icc" else table[:, column]
        final = wave[-1]
        outside = np.nonzero((time > RISE) & (np.abs(wave - final) > 0.01 * abs(final)))[0]
        settled = time[outside[-1]] - RISE if len(outside) else 0.0
        latest = max(latest, settled)
        print(f"wake_{name}_ns = {1e9 * settled:.1f}")
    print(f"wake_ns = {1e9 * latest:.1f}")


if __name__ == "__main__":
    main()
