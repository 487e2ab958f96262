import sys

import numpy as np

from henqg import fixture, quadrature, spice

SOURCE_OHMS = 150.0  # stage-2 output, R2 with its node capacitance
SOURCE_FARADS = 40e-15
STEP = 10e-3
EDGE = 1e-12
BASE_HENRIES = [0.0, 25e-12, 50e-12, 100e-12]  # base wiring, which extraction does not give


def follower_deck(setting):
    steps = []
    for index, henries in enumerate(BASE_HENRIES):
        steps += [f"alterparam lbase={henries:g}", "reset", "tran 0.05p 300p", f"wrdata follower_step_{index}.txt v(out)"]
    body = f"""
.param lbase=0
vvcc vcc 0 {{vcc}}
xdrv lo_p lo_n drive_p drive_n vbb vbn vcc 0 lo_driver
rlo_p lo_p 0 1meg
rlo_n lo_n 0 1meg
rdrive_p drive_p 0 1meg
rdrive_n drive_n 0 1meg

* step through the filter's source impedance and the base wiring
vstep step 0 dc 0.25 pwl(0 0.25 20p 0.25 {20e-12 + EDGE:g} {0.25 + STEP:g}) ac 1
rsource step in {SOURCE_OHMS:g}
csource in 0 {SOURCE_FARADS:g}
lbase in base {{lbase}}
xbuf base out vbb vbn vcc 0 lo_buffer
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
{chr(10).join(steps)}
.endc
"""
    return setting.deck("henqg output follower into 20 fF", body, parents=[])


def step_response(table):
    """Settled gain and overshoot of one step run."""
    time, out = table[:, 0], table[:, 1]
    before = float(np.mean(out[time < 15e-12]))

    # The coupling capacitor droops the step slowly, so the settled level is the
    # straight line through 120 to 300 ps taken back to the edge.
    tail = time > 120e-12
    slope, intercept = np.polyfit(time[tail], out[tail], 1)
    final = float(intercept + slope * 20e-12)
    if abs(final - before) < 0.2 * STEP:
        raise quadrature.MeasureError("the output did not follow the step")
    overshoot = max(0.0, float(np.max((out - before) / (final - before))) - 1.0)
    return (final - before) / STEP, overshoot


def main():
    setting = spice.Setting()
    try:
        spice.run(follower_deck(setting), setting.folder, "follower")
        frequency, (impedance,) = quadrature.read_complex(setting.folder / "follower_z.txt", 1)
        responses = [step_response(quadrature.read_table(setting.folder / f"follower_step_{index}.txt", 2))
                     for index in range(len(BASE_HENRIES))]
    except (quadrature.MeasureError, spice.SimulationError) as error:
        sys.exit(f"follower failed: {error}")

    band = (frequency >= 57e9) & (frequency <= 64e9)
    print(f"* least real part of the input impedance {np.min(impedance.real):.1f} ohm at {frequency[np.argmin(impedance.real)] / 1e9:.0f} GHz")
    for henries, (gain, overshoot) in zip(BASE_HENRIES, responses):
        print(f"* base inductance {henries * 1e12:.0f} pH: overshoot {100 * overshoot:.3f} %, gain {gain:.4f}")
    worst = max(range(len(BASE_HENRIES)), key=lambda index: responses[index][1])

    print(f"input_resistance_band_ohm = {np.min(impedance.real[band]):.2f}")
    print(f"input_capacitance_ff = {float(np.mean(-1 / (2 * np.pi * frequency[band] * impedance.imag[band]))) * 1e15:.2f}")
    print(f"step_gain = {responses[0][0]:.4f}")
    print(f"overshoot_pct = {100 * responses[worst][1]:.3f}")
    print(f"overshoot_base_ph = {BASE_HENRIES[worst] * 1e12:.0f}")


if __name__ == "__main__":
    main()
