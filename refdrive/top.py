# ============================================================================
# top.py -- whole circuit: calibration, then 64 cycles of MDAC load
# ============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from refdrive import bench, measure

CYCLES = 64
PARTS = 4
WARMUP = 4                                  # idle cycles ahead of each part's loaded cycles
SEED = 2026
READY_BY = bench.RESET_RELEASE + 2.3e-6     # the planned first reference phase, 16 cycles after READY
CALIBRATED = ["v(ready)"] + [f"v({line})" for line in bench.TRIMS]
SAVED = ["v(vrefp)", "v(vrefn)", "v(p2)", "i(vvdda)"]

# The references are read where phase 2 starts to fall (1 % of its swing). The
# switches' own charge, which the falling gates push back into VREFP and VREFN
# during the edge, belongs to the MDAC and not to the reference. The error at
# the middle of the edge is printed beside it.
ONSET = 0.99


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def calibration(setting):
    """The whole circuit from reset until READY rises, at the latest the planned first reference
    phase. The MDAC networks are left out: their reference switches stay open until READY, so they
    touch VREFP and VREFN only through the junctions of the open switches, and they took a quarter
    of the run time."""
    vectors = " ".join(CALIBRATED)
    return f"""* top bench calibration at {setting.corner}
{setting.netlist()}{bench.SOLVER}{bench.supplies(setting)}
{bench.dut()}
.control
save {vectors}
stop when v(ready) gt {setting.vddd / 2}
tran 50p {READY_BY:.4e} 0 500p
write top_cal.raw {vectors}
.endc
.end
"""


def loaded(setting, codes, part):
    """The analog top at the calibrated codes under WARMUP idle cycles, then its share of the
    random-code cycles."""
    load, _ = bench.mdac_load(setting, WARMUP * bench.PERIOD, CYCLES // PARTS, SEED + part)
    stop = (WARMUP + CYCLES // PARTS + 0.5) * bench.PERIOD
    return f"""* top bench load, part {part} at {setting.corner}
{setting.netlist()}{bench.SOLVER}{bench.supplies(setting)}
{bench.held(setting, codes)}
{load}
.control
save v(vrefp) v(vrefn) v(p2) vvdda#branch
tran 20p {stop:.4e} 0 100p
write top_{part}.raw v(vrefp) v(vrefn) v(p2) i(vvdda)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def calibrated_codes(setting, raw):
    time, waves = measure.read(raw, CALIBRATED)
    half = setting.vddd / 2
    ready = measure.edges(time, waves["v(ready)"], half, falling=False)
    if not len(ready):
        raise measure.MeasureError("READY never rose")
    if ready[0] > READY_BY - 5 * bench.PERIOD:
        raise measure.MeasureError(f"READY rose at {ready[0] * 1e6:.3f} us, too late for the first reference phase")
    end = time[-1:]
    final = {line: int(measure.sample(time, waves[f"v({line})"], end)[0] > half) for line in bench.TRIMS}
    return ready[0], {side: bench.code_of(side, final) for side in "pn"}


def part_figures(setting, raw):
    """Errors, idle and loaded outputs, kicks and supply current of one part."""
    time, waves = measure.read(raw, SAVED)
    start = WARMUP * bench.PERIOD
    level = setting.vdd / 2
    onset = ONSET * setting.vdd
    instants = measure.sampling_instants(time, waves["v(p2)"], onset, start)
    if len(instants) != CYCLES // PARTS:
        raise measure.MeasureError(f"{len(instants)} sampling instants, not {CYCLES // PARTS}")
    middle = measure.sampling_instants(time, waves["v(p2)"], level, start)

    # The same phase in the idle cycles, after the first
    falling = measure.edges(time, waves["v(p2)"], onset, falling=True)
    idle = falling[(falling > bench.PERIOD) & (falling < start)]
    if len(idle) != WARMUP - 1:
        raise measure.MeasureError(f"{len(idle)} idle instants, not {WARMUP - 1}")
    rising = measure.edges(time, waves["v(p2)"], level, falling=False)
    rising = rising[rising > start]

    active = (time >= start) & (time <= start + CYCLES // PARTS * bench.PERIOD)
    figures = {
        "errors": measure.reference_error(time, waves["v(vrefp)"], waves["v(vrefn)"], instants),
        "middle_errors": measure.reference_error(time, waves["v(vrefp)"], waves["v(vrefn)"], middle),
        "idle_errors": measure.reference_error(time, waves["v(vrefp)"], waves["v(vrefn)"], idle),
        "idd": -np.trapezoid(waves["i(vvdda)"][active], time[active]) / (time[active][-1] - time[active][0]),
    }
    for name in ("p", "n"):
        wave = waves[f"v(vref{name})"]
        quiet = measure.sample(time, wave, idle).mean()
        sampled = measure.sample(time, wave, instants)
        figures[f"kick_{name}"] = measure.worst(measure.kicks(time, wave, rising, falling))[0]
        figures[f"residue_{name}"] = measure.worst(sampled - quiet)[0]
        figures[f"shift_{name}"] = sampled.mean() - quiet
    return figures, (time, waves, instants)


def report(ready, codes, parts):
    errors = np.concatenate([part["errors"] for part in parts])
    error, _ = measure.worst(errors)
    print(f"error_mv = {abs(error) * 1e3:.5f}")
    print(f"error_signed_mv = {error * 1e3:.5f}")
    print(f"instants = {len(errors)}")
    middle, _ = measure.worst(np.concatenate([part["middle_errors"] for part in parts]))
    print(f"error_mid_edge_mv = {abs(middle) * 1e3:.5f}")
    print(f"idle_error_mv = {abs(measure.worst(np.concatenate([part['idle_errors'] for part in parts]))[0]) * 1e3:.5f}")
    print(f"idd_ma = {np.mean([part['idd'] for part in parts]) * 1e3:.4f}")
    print(f"ready_us = {(ready - bench.RESET_RELEASE) * 1e6:.4f}")
    for side in "pn":
        code, half = codes[side]
        print(f"code_{side} = {code + 0.5 * half}")
    for name in ("p", "n"):
        for figure in ("kick", "residue", "shift"):
            value, _ = measure.worst([part[f"{figure}_{name}"] for part in parts])
            unit = 3 if figure == "kick" else 5
            print(f"{figure}_{name}_mv = {value * 1e3:.{unit}f}")

    # The shift of the difference, part by part, beside the worst shift of each output
    difference, _ = measure.worst([part["shift_p"] - part["shift_n"] for part in parts])
    print(f"shift_difference_mv = {difference * 1e3:.5f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--plot", help="PNG of Vrefp - Vrefn around the sampling instants")
    args = parser.parse_args()
    setting = bench.Setting("top", args.corner)

    # Calibration from reset, then the load parts side by side from the calibrated codes. After
    # READY the logic only holds its codes, so each part holds them with sources.
    setting.run("top_cal", calibration(setting))
    ready, codes = calibrated_codes(setting, setting.folder / "top_cal.raw")
    with ThreadPoolExecutor(max_workers=PARTS) as pool:
        runs = [pool.submit(setting.run, f"top_{part}", loaded(setting, codes, part)) for part in range(PARTS)]
        for run in runs:
            run.result()
    results = [part_figures(setting, setting.folder / f"top_{part}.raw") for part in range(PARTS)]
    report(ready, codes, [figures for figures, _ in results])
    if args.plot:
        from refdrive import plot
        plot.sampling(*results[0][1], args.plot, setting.corner)
    setting.wall()


if __name__ == "__main__":
    main()
