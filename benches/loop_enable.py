import sys

from henqg import loop, ngspice, trim


def main():
    setting = ngspice.Setting()
    try:
        runs, selected, _ = trim.search(setting)
        counted = [run.code for run in runs.values() if run.counts]
        slowest, idle_most = 0.0, 0.0
        for code in sorted({selected, min(counted), max(counted)}):
            settle, final, idle, vc_idle = loop.enable(setting, code)
            slowest = max(slowest, settle)
            idle_most = max(idle_most, -idle)
            print(f"* code {code}: settles in {settle * 1e6:.3f} us to {final:.1f} ohm, vc {vc_idle * 1e3:.1f} mV and vdd current {-idle * 1e6:.1f} uA while en is low")

        # the loop bias has a state with no current, so it must start by itself
        startup, final = loop.power_up(setting, selected)
        print(f"* power-up at code {selected}: R within 1% of {final:.1f} ohm {startup * 1e6:.3f} us after the supplies are up")
    except (ngspice.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"loop_enable failed: {error}")
    print(f"settle_us = {slowest * 1e6:.4f}")
    print(f"startup_us = {startup * 1e6:.4f}")
    print(f"idle_vdd_ua = {idle_most * 1e6:.2f}")


if __name__ == "__main__":
    main()
