import os
import re
import sys
from pathlib import Path

import numpy as np

from henqg import facts, ngspice

STEP = 10e-3  # as in benches/follower.sp
EDGE_TIME = 20e-12
STEP_FILE = re.compile(r"follower_step_(\d+)ph\.txt")


def step_response(table):
    """Settled gain and overshoot of one step run."""
    time, out = table[:, 0], table[:, 1]
    before = float(np.mean(out[time < 15e-12]))

    # The coupling capacitor droops the step slowly, so the settled level is the
    # straight line through 120 to 300 ps taken back to the edge.
    tail = time > 120e-12
    slope, intercept = np.polyfit(time[tail], out[tail], 1)
    final = float(intercept + slope * EDGE_TIME)
    if abs(final - before) < 0.2 * STEP:
        raise ngspice.MeasureError("the output did not follow the step")
    overshoot = max(0.0, float(np.max((out - before) / (final - before))) - 1.0)
    return (final - before) / STEP, overshoot


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("SIGNOFF_DIR is not set; run the bench through signoff")
    steps = sorted((int(match[1]), path) for path in folder.iterdir() if (match := STEP_FILE.fullmatch(path.name)))
    if not steps or steps[0][0] != 0:
        sys.exit(f"follower failed: {folder} holds no step without base inductance")
    try:
        frequency, (impedance,) = ngspice.read_complex(folder / "follower_z.txt", 1)
        responses = {picohenries: step_response(ngspice.read_table(path, 2)) for picohenries, path in steps}
    except (OSError, ngspice.MeasureError) as error:
        sys.exit(f"follower failed: {error}")

    band = (frequency >= facts.BAND[0]) & (frequency <= facts.BAND[1])
    print(f"* least real part of the input impedance {np.min(impedance.real):.1f} ohm at {frequency[np.argmin(impedance.real)] / 1e9:.0f} GHz")
    for picohenries, (gain, overshoot) in responses.items():
        print(f"* base inductance {picohenries} pH: overshoot {100 * overshoot:.3f} %, gain {gain:.4f}")
    worst = max(responses, key=lambda picohenries: responses[picohenries][1])

    print(f"input_resistance_band_ohm = {np.min(impedance.real[band]):.2f}")
    print(f"input_capacitance_ff = {float(np.mean(-1 / (2 * np.pi * frequency[band] * impedance.imag[band]))) * 1e15:.2f}")
    print(f"step_gain = {responses[0][0]:.4f}")
    print(f"overshoot_pct = {100 * responses[worst][1]:.3f}")
    print(f"overshoot_base_ph = {worst}")


if __name__ == "__main__":
    main()
