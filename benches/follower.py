import sys

import numpy as np

from henqg import fixture, quadrature, spice

SOURCE_OHMS = 150.0  # stage-2 output, R2 with its node capacitance
SOURCE_FARADS = 40e-15
STEP = 10e-3
EDGE = 1e-12


def follower_deck(setting):
    body = f"""
vvcc vcc 0 {{vcc}}
xdrv lo_p lo_n drive_p drive_n vbb vbn vcc 0 lo_driver
rlo_p lo_p 0 1meg
rlo_n lo_n 0 1meg
rdrive_p drive_p 0 1meg
rdrive_n drive_n 0 1meg
* step through the filter's source impedance
vstep step 0 dc 0.25 pwl(0 0.25 20p 0.25 {20e-12 + EDGE:g} {0.25 + STEP:g}) ac 1
rsource step in {SOURCE_OHMS:g}
csource in 0 {SOURCE_FARADS:g}
xbuf in out vbb vbn vcc 0 lo_buffer
cload out 0 {fixture.LOAD}
* input impedance of a second follower, driven by a current
iprobe 0 probe dc 0 ac 1
rprobe probe 0 1g
xprobe probe probe_out vbb vbn vcc 0 lo_buffer
cprobe probe_out 0 {fixture.LOAD}
.options method=gear reltol=1e-4
.control
op
ac dec 40 1e9 200e9
wrdata follower_z.txt v(probe)
tran 0.05p 300p
wrdata follower_step.txt v(out)
.endc
"""
    return setting.deck("henqg output follower into 20 fF", body, parents=[])


def main():
    setting = spice.Setting()
    try:
        spice.run(follower_deck(setting), setting.folder, "follower")
        frequency, (impedance,) = quadrature.read_complex(setting.folder / "follower_z.txt", 1)
        step = quadrature.read_table(setting.folder / "follower_step.txt", 2)
    except (quadrature.MeasureError, spice.SimulationError) as error:
        sys.exit(f"follower failed: {error}")

    time, out = step[:, 0], step[:, 1]
    before = float(np.mean(out[time < 15e-12]))
    # the coupling capacitor droops the step slowly, so the settled level is the
    # straight line through 100 to 300 ps taken back to the edge
    tail = time > 120e-12
    slope, intercept = np.polyfit(time[tail], out[tail], 1)
    final = float(intercept + slope * 20e-12)
    if abs(final - before) < 0.2 * STEP:
        sys.exit("follower failed: the output did not follow the step")
    overshoot = max(0.0, float(np.max((out - before) / (final - before))) - 1.0)
    band = (frequency >= 57e9) & (frequency <= 64e9)
    print(f"* least real part of the input impedance {np.min(impedance.real):.1f} ohm at {frequency[np.argmin(impedance.real)] / 1e9:.0f} GHz")
    print(f"input_resistance_band_ohm = {np.min(impedance.real[band]):.2f}")
    print(f"input_capacitance_ff = {float(np.mean(-1 / (2 * np.pi * frequency[band] * impedance.imag[band]))) * 1e15:.2f}")
    print(f"step_gain = {(final - before) / STEP:.4f}")
    print(f"overshoot_pct = {100 * overshoot:.3f}")


if __name__ == "__main__":
    main()
