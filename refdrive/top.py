# ============================================================================
# top.py -- whole circuit: calibration, then 64 cycles of MDAC load
# ============================================================================
import argparse

import numpy as np

from refdrive import bench, measure

CYCLES = 64
SEED = 2026
START = bench.RESET_RELEASE + 2.0e-6      # first MDAC clock, 20 cycles after the planned READY
STOP = START + (CYCLES + 1) * bench.PERIOD
SAVED = ["v(vrefp)", "v(vrefn)", "v(p2)", "v(ready)", "i(vvdda)"]


def deck(setting, load):
    return f"""* top bench at {setting.corner}
{setting.netlist()}
{bench.supplies(setting)}
{bench.dut()}
{load}
.control
save v(vrefp) v(vrefn) v(p2) v(ready) vvdda#branch
tran 20p {STOP:.4e} 0 50p
write top.raw v(vrefp) v(vrefn) v(p2) v(ready) i(vvdda)
.endc
.end
"""


def figures(setting, raw):
    time, waves = measure.read(raw, SAVED)
    half = setting.vddd / 2
    ready = measure.edges(time, waves["v(ready)"], half, falling=False)
    if not len(ready):
        raise measure.MeasureError("READY never rose")
    if ready[0] > START - 5 * bench.PERIOD:
        raise measure.MeasureError(f"READY rose at {ready[0] * 1e6:.3f} us, too late for the MDAC clocks at {START * 1e6:.3f} us")

    # Sampling instants with the load running, and the same phase in the idle cycles after READY.
    instants = measure.sampling_instants(time, waves["v(p2)"], setting.vdd / 2, START)
    if len(instants) != CYCLES:
        raise measure.MeasureError(f"{len(instants)} sampling instants, not {CYCLES}")
    phase = instants[0] - START
    idle = START + phase - bench.PERIOD * np.arange(1, 40)
    idle = np.sort(idle[idle > ready[0] + 5 * bench.PERIOD])

    vrefp, vrefn = waves["v(vrefp)"], waves["v(vrefn)"]
    errors = measure.reference_error(time, vrefp, vrefn, instants)
    error, where = measure.worst(errors)
    active = (time >= START) & (time <= START + CYCLES * bench.PERIOD)
    idd = -np.trapezoid(waves["i(vvdda)"][active], time[active]) / (time[active][-1] - time[active][0])
    rising = measure.edges(time, waves["v(p2)"], setting.vdd / 2, falling=False)
    falling = measure.edges(time, waves["v(p2)"], setting.vdd / 2, falling=True)

    print(f"error_mv = {abs(error) * 1e3:.5f}")
    print(f"error_signed_mv = {error * 1e3:.5f}")
    print(f"worst_instant_ns = {instants[where] * 1e9:.3f}")
    print(f"idle_error_mv = {abs(measure.worst(measure.reference_error(time, vrefp, vrefn, idle))[0]) * 1e3:.5f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"ready_us = {(ready[0] - bench.RESET_RELEASE) * 1e6:.4f}")
    for name, wave in (("p", vrefp), ("n", vrefn)):
        quiet = measure.sample(time, wave, idle)
        loaded = measure.sample(time, wave, instants)
        kick, _ = measure.worst(measure.kicks(time, wave, rising, falling))
        print(f"kick_{name}_mv = {kick * 1e3:.3f}")
        print(f"residue_{name}_mv = {abs(measure.worst(loaded - quiet.mean())[0]) * 1e3:.5f}")
        print(f"shift_{name}_mv = {(loaded.mean() - quiet.mean()) * 1e3:.5f}")
    return time, waves, instants


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--plot", help="PNG of Vrefp - Vrefn around the sampling instants")
    args = parser.parse_args()
    setting = bench.Setting("top", args.corner)
    load, _ = bench.mdac_load(setting, START, CYCLES, SEED)
    setting.run("top", deck(setting, load))
    time, waves, instants = figures(setting, setting.folder / "top.raw")
    if args.plot:
        from refdrive import plot
        plot.sampling(time, waves, instants, args.plot, setting.corner)
    setting.wall()


if __name__ == "__main__":
    main()
