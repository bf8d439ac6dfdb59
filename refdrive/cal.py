# ============================================================================
# cal.py -- start-up calibration without the MDAC load
# ============================================================================
import argparse
import csv

import numpy as np

from refdrive import bench, measure

STOP = bench.RESET_RELEASE + 2.4e-6
SAVED = ["v(vrefp)", "v(vrefn)", "v(xdut.vtop)", "v(xdut.vrn)", "v(stb)", "v(sel)", "v(ready)"] + [f"v({line})" for line in bench.TRIMS]


def transient(setting):
    vectors = " ".join(SAVED)
    return f"""* cal bench at {setting.corner}
{setting.netlist()}
{bench.supplies(setting)}
{bench.dut()}
.control
save {vectors}
tran 50p {STOP:.4e} 0 500p
write cal.raw {vectors}
.endc
.end
"""


def operating_points(setting, codes):
    """The analog top alone at the final codes, then one step up on each buffer."""
    lines = [f"* cal operating points at {setting.corner}", setting.netlist(), bench.supplies(setting), bench.held(setting, codes)]
    control = ["op", "print v(vrefp)-v(xdut.vtop) v(vrefn)-v(xdut.vrn)"]

    # one step up on each buffer in turn, the half bit kept
    for side in "pn":
        code, half = codes[side]
        neighbour = code + 1 if code < 255 else code - 1
        moved = bench.line_levels(side, neighbour, half)
        control += [f"alter V{node} dc={level * setting.vddd}" for node, level in moved.items()]
        control += ["op", f"print v(vref{side})-v(xdut.{'vtop' if side == 'p' else 'vrn'})"]
        control += [f"alter V{node} dc={level * setting.vddd}" for node, level in bench.line_levels(side, code, half).items()]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name):
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith(name) and "=" in line]
    if not values:
        raise measure.MeasureError(f"{name} was not printed")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
    setting = bench.Setting("cal", args.corner)
    setting.run("cal", transient(setting))
    time, waves = measure.read(setting.folder / "cal.raw", SAVED)
    half = setting.vddd / 2

    ready = measure.edges(time, waves["v(ready)"], half, falling=False)
    if not len(ready):
        raise measure.MeasureError("READY never rose")
    end = time[-1:]
    final = {name: int(measure.sample(time, waves[f"v({name})"], end)[0] > half) for name in bench.TRIMS}
    codes = {side: bench.code_of(side, final) for side in "pn"}

    # Each output against its target at every strobe, for the review of the search.
    strobes = measure.edges(time, waves["v(stb)"], half, falling=False)
    with open(setting.folder / "strobes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "select", "vrefp_minus_vtop_mv", "vrefn_minus_vrn_mv"])
        for at in strobes:
            row = [measure.sample(time, waves[name], np.array([at]))[0] for name in ("v(sel)", "v(vrefp)", "v(xdut.vtop)", "v(vrefn)", "v(xdut.vrn)")]
            writer.writerow([f"{at * 1e9:.2f}", int(row[0] > half), f"{(row[1] - row[2]) * 1e3:.4f}", f"{(row[3] - row[4]) * 1e3:.4f}"])

    log = setting.run("cal_op", operating_points(setting, codes))
    differences = printed(log, "v(vrefp)-v(xdut.vtop)")[:1] + printed(log, "v(vrefn)-v(xdut.vrn)")[:1]
    steps = [printed(log, "v(vrefp)-v(xdut.vtop)")[-1], printed(log, "v(vrefn)-v(xdut.vrn)")[-1]]

    print(f"ready_us = {(ready[0] - bench.RESET_RELEASE) * 1e6:.4f}")
    print(f"strobes = {len(strobes)}")
    for index, side in enumerate("pn"):
        code, half_bit = codes[side]
        step = abs(steps[index] - differences[index])
        print(f"code_{side} before = 128 after = {code} half = {half_bit}")
        print(f"error_{side}_mv = {differences[index] * 1e3:.5f}")
        print(f"step_{side}_mv = {step * 1e3:.5f}")
        print(f"error_{side}_steps = {abs(differences[index]) / step:.4f}")
    setting.wall()


if __name__ == "__main__":
    main()
