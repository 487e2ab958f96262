import sys

from henqg import ngspice, transient, trim

LOW, HIGH = 0.1, 0.6
FIXED_CODE = 8


def main():
    setting = ngspice.Setting()
    try:
        _, selected, _ = trim.search(setting)
        shifts, free_shifts, least_ratio, offsets, drifts = {}, {}, 1.0, [], []
        for code in sorted({FIXED_CODE, selected}):
            phases, free_phases = {}, {}
            for drive in (LOW, HIGH):
                name = f"tran_{code}_{round(drive * 1e3)}"
                tone = transient.run(setting, code, drive, name)
                phases[drive] = float(tone.balance.phase_deg[0])
                free_phases[drive] = float(tone.free.phase_deg[0])
                offsets.append(abs(tone.bias.common_mode))
                drifts.append(abs(tone.bias.vc_drift))
                if drive == HIGH:
                    least = transient.driver_current_ratio(tone.found)
                    least_ratio = min(least_ratio, least)
            shifts[code] = abs(phases[HIGH] - phases[LOW])
            free_shifts[code] = abs(free_phases[HIGH] - free_phases[LOW])
            print(f"* code {code}: I-Q phase {phases[LOW]:.3f} deg at 100 mVpp, {phases[HIGH]:.3f} deg at 600 mVpp "
                  f"({free_phases[LOW]:.3f} and {free_phases[HIGH]:.3f} deg from the operating point), "
                  f"least driver emitter current {100 * least:.1f}% of its mean")
    except (ngspice.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"linearity failed: {error}")

    print(f"selected_code = {selected}")
    print(f"driver_min_ratio = {least_ratio:.4f}")
    print(f"cm_offset_mv = {1e3 * max(offsets):.4f}")
    print(f"vc_drift_mv = {1e3 * max(drifts):.4f}")
    print(f"phase_shift_code8_deg = {shifts[FIXED_CODE]:.4f}")
    print(f"phase_shift_selected_deg = {shifts[selected]:.4f}")
    print(f"phase_shift_from_op_deg = {max(free_shifts.values()):.4f}")
    print(f"phase_shift_deg = {max(shifts.values()):.4f}")


if __name__ == "__main__":
    main()
