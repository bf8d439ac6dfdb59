# ============================================================================
# model_long.py -- buffer model alone over 10,000 cycles of random codes
# ============================================================================
import argparse
import os
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from refdrive import bench, corners, measure, model

CYCLES = 10000
WARMUP = 4
LOAD = corners.ROOT / "benches" / "mdac_model_load.sp"
SAVED = ["v(vrefp)", "v(vrefn)", "v(p2)"]

# Sampling caps per side and switch conductances of the nine stages, after
# the transistor load: 0.4, 0.2, then 0.1 pF, with switches sized to match.
STAGES = [(0.4e-12, 10e-3), (0.2e-12, 5e-3)] + [(0.1e-12, 3e-3)] * 7


def landed(found):
    """Code and half bit nearest the buffer's target by the model's own trim law, as a
    calibration lands: the output moves by offset + weight ln(width) from its input."""
    steps = [(code, half) for code in range(256) for half in (0, 1)]
    misses = [abs(found["offset"] + found["weight"] * np.log(model.width(code, half))) for code, half in steps]
    return steps[int(np.argmin(misses))]


def deck(setting, found, codes):
    start = WARMUP * bench.PERIOD
    stop = start + (CYCLES + 0.5) * bench.PERIOD
    header = f".include {os.environ['SIGNOFF_HEADER']}" if setting.inside else corners.header(setting.corner)
    lines = [f"* model_long at {setting.corner}", header, f".include {LOAD}", model.supplies(setting), model.inputs(),
             ".model refbuf_model refbuf"]
    for side in "pn":
        instance = dict(found[side], width=model.width(*codes[side]))
        lines.append(f"N{side} vdda 0 {model.INPUTS[side][0]} vref{side} refbuf_model {model.cards(instance)}")

    # Clocks as in the transistor load: phase 1 from the first cycle, phase 2 and
    # with it the reference switches from the end of the warm-up.
    lines += ["* clocks and the stage amplifiers' virtual ground",
              "Vp1 p1 0 pulse(0 1 0.2n 0.1n 0.1n 4.3n 10n)",
              f"Vp2 p2 0 pulse(0 1 {start + 5.2e-9:.4e} 0.1n 0.1n 4.3n 10n)",
              "Vcmx cmx_src 0 1.0", "Rcmx cmx_src vcmx 10"]

    # Seeded random codes and stage inputs, each held for one cycle
    lines.append("* stages")
    for stage, (side_cap, conductance) in enumerate(STAGES):
        lines.append(f"Vcode{stage} code{stage} 0 dc 0 trrandom(1 10n 0 1.5 0)")
        for name in "pn":
            lines += [f"Vin{stage}{name} in{stage}{name}_src 0 dc 1 trrandom(1 10n 0 0.5 1)",
                      f"Rin{stage}{name} in{stage}{name}_src in{stage}{name} 50"]
        lines.append(f"Xstage{stage} vrefp vrefn vcmx in{stage}p in{stage}n p1 p2 code{stage} mdac_stage_model "
                     f"cs={side_cap:g} gon={conductance:g}")
    vectors = " ".join(SAVED)
    lines += [".control", f"save {vectors}", f"tran 50p {stop:.6e} 0 200p", f"write model_long.raw {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def errors(path):
    """Vrefp - Vrefn - 1 V at every sampling instant after the warm-up."""
    time, waves = measure.read(path, SAVED)
    instants = measure.sampling_instants(time, waves["v(p2)"], 0.99, WARMUP * bench.PERIOD)
    if len(instants) != CYCLES:
        raise measure.MeasureError(f"{len(instants)} sampling instants, not {CYCLES}")
    return measure.reference_error(time, waves["v(vrefp)"], waves["v(vrefn)"], instants)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
    setting = bench.Setting("model_long", args.corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip("pn", pool.map(lambda side: model.block_run(setting, side), "pn")))
    found = {side: runs[side][0] for side in "pn"}
    codes = {side: landed(found[side]) for side in "pn"}
    setting.run("model_long", deck(setting, found, codes))
    values = errors(setting.folder / "model_long.raw")

    for side in "pn":
        code, half = codes[side]
        print(f"code_{side} = {code + 0.5 * half}")
    worst, _ = measure.worst(values)
    print(f"instants = {len(values)}")
    print(f"error_mean_mv = {np.mean(values) * 1e3:.5f}")
    print(f"error_signed_mv = {worst * 1e3:.5f}")
    print(f"error_mv = {abs(worst) * 1e3:.5f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time at {setting.corner}: {used.ru_utime + used.ru_stime:.0f} s")
    setting.wall()


if __name__ == "__main__":
    main()
