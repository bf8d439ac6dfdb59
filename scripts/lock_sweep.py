# ============================================================================
# lock_sweep.py -- kit DC sweep of the lock pair and the follower
# ============================================================================
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refdrive import corners  # noqa: E402

FINGER = "sg13_hv_nmos w=1.5u l=0.9u as=0.51p ad=0.285p ps=3.68u pd=1.88u"
WIDTHS = (544, 545, 671, 672, 673, 799)       # code 0, 1, 127 to 129, 255
PAIR = (18, 36)
PAIR_SHARE = 3 / 80                           # pair sink fingers against the follower's 80
TEMPS = (-40, 27, 85)
SOURCES = (1.5, 0.5)                          # Vrefp and Vrefn source levels
CURRENTS = np.arange(2.0e-3, 8.01e-3, 0.25e-3)
OUT = corners.ROOT / "build" / "lock_sweep"


def deck(corner, temp, level):
    """Follower copies at the trim's widths on one gate that a replica at one eighth holds at the
    source level, and the lock pair on a gate of its own, all at one follower current."""
    header = corners.header(corner).replace(".temp", "*.temp")
    lines = [f"* lock sweep {corner} {temp} C, source at {level} V", header, f".temp {temp}",
             "Vdd vdda 0 {vdd}", "Vdrain drain 0 {vdd - 0.06}", ".param current=4m", f"Vtarget target 0 {level}"]

    # Gates held by bounded sources, since a plain high-gain loop finds a false root
    lines += ["Bgate vg 0 V = 0.2 + 3.0*(0.5 + 0.5*tanh(2e3*(v(target) - v(rep))))",
              f"XMrep drain vg rep 0 {FINGER} m=84", "Irep rep 0 {current/8}"]
    for width in WIDTHS:
        lines += [f"XM{width} drain vg out{width} 0 {FINGER} m={width}", f"I{width} out{width} 0 {{current}}"]
    lines += ["Bpair gate 0 V = 0.2 + 3.0*(0.5 + 0.5*tanh(2e3*(v(target) - v(sb))))",
              f"XMa vdda gate sa 0 {FINGER} m={PAIR[0]}", f"XMb vdda gate sb 0 {FINGER} m={PAIR[1]}",
              f"Ia sa 0 {{current*{PAIR_SHARE}}}", f"Ib sb 0 {{current*{PAIR_SHARE}}}"]
    nodes = ["vg", "gate", "rep", "sa", "sb"] + [f"out{width}" for width in WIDTHS]
    lines.append(".nodeset " + " ".join(f"v({node})={level + 1.1 if node in ('vg', 'gate') else level}" for node in nodes))

    # One operating point per current
    probes = " ".join(f"v(out{width})" for width in WIDTHS)
    control = []
    for current in CURRENTS:
        control += [f"alterparam current = {current:.6g}", "reset", "op", f"print {probes} v(sa) v(sb) v(vg)"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def run(job):
    corner, temp, level = job
    folder = OUT / f"{corner}_{temp}_{level}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sweep.sp"
    path.write_text(deck(corner, temp, level))
    log = corners.ngspice(path, folder)
    values = {}
    for name, value in re.findall(r"^\S*?\.?(v\(\w+\)) = (\S+)$", log, re.MULTILINE):
        values.setdefault(name, []).append(float(value))
    if any(len(series) != len(CURRENTS) for series in values.values()) or len(values) != len(WIDTHS) + 3:
        raise RuntimeError(f"{path}: not every operating point was printed")
    return job, {name: np.array(series) for name, series in values.items()}


def figures(values):
    """k at mid code, both spans, the code-0 step and the pair difference, against current."""
    out = lambda width: values[f"v(out{width})"]
    return {
        "k": (out(673) - out(671)) / np.log(673 / 671),
        "span": np.minimum(out(672) - out(544), out(799) - out(672)),
        "step": out(545) - out(544),
        "difference": values["v(sb)"] - values["v(sa)"],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tap-mv", type=float, default=75.0, help="pair difference that the lock holds")
    args = parser.parse_args()
    jobs = [(corner, temp, level) for corner in ("typ", "slow", "fast") for temp in TEMPS for level in SOURCES]
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = dict(pool.map(run, jobs))

    # The lock sets the current at which the pair difference meets the tap, and both
    # buffers take that current here.
    lines = [f"pair difference locked at {args.tap_mv:g} mV",
             f"{'corner':8}{'temp':>6}{'source':>8}{'I mA':>8}{'k mV':>8}{'span mV':>9}{'step mV':>9}{'k at 4 mA':>11}"]
    for corner, temp, level in jobs:
        own = figures(results[(corner, temp, level)])
        locked = np.interp(args.tap_mv * 1e-3, figures(results[(corner, temp, 1.5)])["difference"], CURRENTS)
        at = lambda series, current: np.interp(current, CURRENTS, series)
        lines.append(f"{corner:8}{temp:>6}{level:>8}{locked * 1e3:>8.2f}{at(own['k'], locked) * 1e3:>8.1f}"
                     f"{at(own['span'], locked) * 1e3:>9.2f}{at(own['step'], locked) * 1e3:>9.4f}{at(own['k'], 4e-3) * 1e3:>11.1f}")
    text = "\n".join(lines) + "\n"
    (OUT / "table.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
