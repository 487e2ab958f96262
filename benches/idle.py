import sys

from henqg import idle, ngspice


def main():
    setting = ngspice.Setting()
    try:
        found = ngspice.values(ngspice.run(idle.idle_deck(setting), setting.folder, "idle"))
        early, late, vcc_late, vdd_volts, vcc_volts = ngspice.need(found, "idd_early", "idd_late", "icc_late", "vdd_volts", "vcc_volts")
        faults = idle.node_faults(found, setting.vdd)
        if abs(late - early) > 0.01 * abs(late):
            faults.append(f"the vdd current still moves, {early * 1e6:.3f} then {late * 1e6:.3f} uA")
    except ngspice.SimulationError as error:
        sys.exit(f"idle failed: {error}")

    vdd_power, vcc_power = -late * vdd_volts, -vcc_late * vcc_volts
    for name in idle.NODES:
        print(f"* {name}: {found[f'end_{name}'] * 1e3:.1f} mV with en low")
    print(f"vdd_uw = {vdd_power * 1e6:.3f}")
    print(f"vcc_mw = {vcc_power * 1e3:.4f}")
    print(f"vdd_drift_ua = {abs(late - early) * 1e6:.4f}")
    print(f"iref_pin_mv = {found['end_iref'] * 1e3:.1f}")
    print(f"power_uw = {(vdd_power + vcc_power) * 1e6:.2f}")
    print(f"output_rest_mv = {ngspice.need(found, 'end_i_p')[0] * 1e3:.1f}")
    if faults:
        sys.exit("idle failed: " + "; ".join(faults))


if __name__ == "__main__":
    main()
