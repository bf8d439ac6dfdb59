# ============================================================================
# cal.py -- start-up calibration without the MDAC load
# ============================================================================
import argparse
import csv
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from refdrive import bench, measure

# Past the 2.5 us that READY is allowed, so that a late READY is still measured. The run stops
# where READY rises.
STOP = bench.RESET_RELEASE + 2.6e-6
CHUNKS = 6                                  # decks of settled points run side by side
SAVED = (["v(vrefp)", "v(vrefn)", "v(xdut.vtop)", "v(xdut.vrn)", "v(stb)", "v(sel)", "v(ready)", "i(vvdda)"]
         + [f"v({line})" for line in bench.TRIMS])


def transient(setting, seed=None):
    vectors = " ".join(SAVED)
    return f"""* cal bench at {setting.corner}
{setting.netlist(seed)}{bench.SOLVER}{bench.supplies(setting)}
{bench.dut()}
.control
save {vectors}
stop when v(ready) gt {setting.vddd / 2}
tran 50p {STOP:.4e} 0 500p
write cal.raw {vectors}
.endc
.end
"""


def alters(setting, side, code, half):
    """nutmeg lines that move the held trim lines of one buffer to a code and half bit."""
    return [f"alter V{node} dc={level * setting.vddd}" for node, level in bench.line_levels(side, code, half).items()]


def operating_points(setting, codes, seed=None):
    """The analog top alone at the final codes, then one step up on each buffer."""
    lines = [f"* cal operating points at {setting.corner}", setting.netlist(seed) + bench.SOLVER, bench.supplies(setting), bench.held(setting, codes)]
    control = ["op", "print v(vrefp)-v(xdut.vtop) v(vrefn)-v(xdut.vrn)"]

    # one step up on each buffer in turn, the half bit kept
    for side in "pn":
        code, half = codes[side]
        neighbour = code + 1 if code < 255 else code - 1
        control += alters(setting, side, neighbour, half)
        control += ["op", f"print v(vref{side})-v(xdut.{'vtop' if side == 'p' else 'vrn'})"]
        control += alters(setting, side, code, half)
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled(setting, trials, seed):
    """Each output against its target, settled, at the codes that each strobe saw. The first
    point is the untrimmed part at code 128. The points are shared over CHUNKS decks run side by
    side."""
    points = [{"p": (128, 0), "n": (128, 0)}] + trials
    chunks = [list(range(len(points)))[start::CHUNKS] for start in range(CHUNKS)]

    def deck(indices):
        lines = [f"* cal settled points at {setting.corner}", setting.netlist(seed) + bench.SOLVER, bench.supplies(setting),
                 bench.held(setting, {"p": (128, 0), "n": (128, 0)})]
        control = []
        for index in indices:
            for side in "pn":
                control += alters(setting, side, *points[index][side])
            control += ["op", f"let settled = (v(vrefp) - v(xdut.vtop)) * 1000", f'echo "settled_p_{index} = $&settled"',
                        f"let settled = (v(vrefn) - v(xdut.vrn)) * 1000", f'echo "settled_n_{index} = $&settled"']
        lines += [".control", *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    with ThreadPoolExecutor(max_workers=CHUNKS) as pool:
        logs = list(pool.map(lambda number: setting.run(f"cal_settled_{number}", deck(chunks[number])), range(CHUNKS)))
    log = "\n".join(logs)
    return [(printed(log, f"settled_p_{index} ")[0], printed(log, f"settled_n_{index} ")[0]) for index in range(len(points))]


def printed(log, name):
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith(name) and "=" in line]
    if not values:
        raise measure.MeasureError(f"{name} was not printed")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--seed", type=int, help="mismatch seed of a chosen-seed run")
    args = parser.parse_args()
    setting = bench.Setting("cal_seed" if args.seed else "cal", args.corner)
    setting.run("cal", transient(setting, args.seed))
    time, waves = measure.read(setting.folder / "cal.raw", SAVED)
    half = setting.vddd / 2

    ready = measure.edges(time, waves["v(ready)"], half, falling=False)
    if not len(ready):
        raise measure.MeasureError("READY never rose")
    end = time[-1:]

    # supply with the comparator on, from reset release to READY
    searching = (time >= bench.RESET_RELEASE) & (time <= ready[0])
    idd = -np.trapezoid(waves["i(vvdda)"][searching], time[searching]) / (time[searching][-1] - time[searching][0])
    final = {name: int(measure.sample(time, waves[f"v({name})"], end)[0] > half) for name in bench.TRIMS}
    codes = {side: bench.code_of(side, final) for side in "pn"}

    # Each output against its target at every strobe, for the review of the search.
    strobes = measure.edges(time, waves["v(stb)"], half, falling=False)
    rows = []
    for at in strobes:
        row = [measure.sample(time, waves[name], np.array([at]))[0] for name in ("v(sel)", "v(vrefp)", "v(xdut.vtop)", "v(vrefn)", "v(xdut.vrn)")]
        lines = {name: int(measure.sample(time, waves[f"v({name})"], np.array([at]))[0] > half) for name in bench.TRIMS}
        rows.append((at, int(row[0] > half), (row[1] - row[2]) * 1e3, (row[3] - row[4]) * 1e3, {side: bench.code_of(side, lines) for side in "pn"}))

    log = setting.run("cal_op", operating_points(setting, codes, args.seed))
    differences = printed(log, "v(vrefp)-v(xdut.vtop)")[:1] + printed(log, "v(vrefn)-v(xdut.vrn)")[:1]
    steps = [printed(log, "v(vrefp)-v(xdut.vtop)")[-1], printed(log, "v(vrefn)-v(xdut.vrn)")[-1]]
    steps = [abs(step - difference) for step, difference in zip(steps, differences)]

    # In a chosen-seed run, each strobe against the settled output at the codes it saw
    settled_points = settled(setting, [row[4] for row in rows], args.seed) if args.seed else None
    with open(setting.folder / "strobes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "select", "code_p", "code_n", "vrefp_minus_vtop_mv", "vrefn_minus_vrn_mv"]
                        + (["settled_p_mv", "settled_n_mv"] if settled_points else []))
        for index, (at, select, error_p, error_n, trial) in enumerate(rows):
            extra = [f"{value:.4f}" for value in settled_points[index + 1]] if settled_points else []
            writer.writerow([f"{at * 1e9:.2f}", select, trial["p"][0] + 0.5 * trial["p"][1], trial["n"][0] + 0.5 * trial["n"][1],
                             f"{error_p:.4f}", f"{error_n:.4f}", *extra])

    print(f"ready_us = {(ready[0] - bench.RESET_RELEASE) * 1e6:.4f}")
    print(f"strobes = {len(strobes)}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    for index, side in enumerate("pn"):
        code, half_bit = codes[side]
        print(f"code_{side} before = 128 after = {code} half = {half_bit}")
        print(f"error_{side}_mv = {differences[index] * 1e3:.5f}")
        print(f"step_{side}_mv = {steps[index] * 1e3:.5f}")
        print(f"error_{side}_steps = {abs(differences[index]) / steps[index]:.4f}")

    if settled_points:
        print(f"untrimmed_p_mv = {settled_points[0][0]:.5f}")
        print(f"untrimmed_n_mv = {settled_points[0][1]:.5f}")
        for index, side in enumerate("pn"):
            # strobes of this buffer's searches: select low for Vrefp, high for Vrefn
            gaps = [row[2 + index] - settled_points[number + 1][index] for number, row in enumerate(rows) if row[1] == index]
            print(f"{side}: VREF{side.upper()} at each strobe against its settled value (mV): " + " ".join(f"{gap:.4f}" for gap in gaps))
            print(f"strobe_settle_{side}_steps = {max(abs(gap) for gap in gaps) / (steps[index] * 1e3):.4f}")
    setting.wall()


if __name__ == "__main__":
    main()
