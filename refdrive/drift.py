# ============================================================================
# drift.py -- drift of the calibrated trim over temperature
# ============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from spicelib import RawRead

from refdrive import bench, measure

# Untrimmed offset sigma of the present circuits, from the offset rows (30
# samples at typ, signoff sim of the offset bench). 2.1 sigma on each buffer, of
# opposite sign, gives three sigma on the difference, since the two offsets are
# independent. Both constants must follow every change of the buffers.
# A forced offset has no temperature coefficient, so these decks judge the
# flatness of the trim weight alone. The mismatch decks judge the parts.
SIGMA_P  = 1.10e-3
SIGMA_N  = 1.21e-3
FORCED   = 2.1
OFFSETS  = {"forced": (FORCED * SIGMA_P, -FORCED * SIGMA_N), "mirrored": (-FORCED * SIGMA_P, FORCED * SIGMA_N)}

MID      = 256               # half steps: code 128, half cell off
WINDOW   = 64                # half steps either side, about 5 mV of offset
SWEPT    = ("v(vrefp)", "v(vrefn)", "v(vtop)", "v(vrn)")
RAW      = "drift_mismatch.raw"

COLD     = -40
HOT      = 85
ORDERS   = ("cold_to_hot", "hot_to_cold")
STEPS    = 512                 # half steps: code and half cell
TARGETS  = {"p": "vtop", "n": "vrn"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def trim_sources(setting, side, follow=None):
    """The 20 trim lines of one buffer at VDDA levels, decoded from a code source that counts
    half steps. A low line turns its cell on. With follow, the code copies that buffer's."""
    vdd = setting.vdd
    lines = [f"Ecode{side} code{side} 0 code{follow} 0 1" if follow else f"Vcode{side} code{side} 0 {2 * 128}"]
    count = f"(V(code{side}) + 0.25)"
    for k in range(15):
        lines.append(f"Bunit{side}{k} unit{side}{k}_src 0 V = {vdd}*({count} < {32 * (k + 1)})")
    for k in range(4):
        bit = f"(floor({count}/{2 ** (k + 1)}) - 2*floor({count}/{2 ** (k + 2)}))"
        lines.append(f"Blow{side}{k} low{side}{k}_src 0 V = {vdd}*(1 - {bit})")
    lines.append(f"Bhalf{side} half{side}_src 0 V = {vdd}*(1 - floor({count}) + 2*floor({count}/2))")
    lines += [f"R{line} {line}_src {line} 1k" for line in bench.trim_lines(side)]
    return "\n".join(lines) + "\n"


def search(temp=None, targets=TARGETS):
    """nutmeg lines that find the half step nearest the target of each buffer. The logic's
    swapped double search cancels the comparator offset, so a noiseless calibration lands on
    the nearest half step: a binary search, then the neighbours of its result. The two
    buffers search side by side in the same operating points."""
    lines = ([] if temp is None else [f"option temp={temp}"]) + [f"set found{side} = 0" for side in "pn"]
    for bit in (256, 128, 64, 32, 16, 8, 4, 2, 1):
        for side in "pn":
            lines += [f"let trial{side} = $found{side} + {bit}", f"set trial{side} = $&trial{side}",
                      f"alter vcode{side} dc = $trial{side}"]
        lines.append("op")
        for side in "pn":
            lines += [f"if v(vref{side}) lt v({targets[side]})", f"set found{side} = $trial{side}", "end"]
    lines += [line for side in "pn" for line in (f"set best{side} = $found{side}", f"set least{side} = 1")]
    for shift in (-1, 0, 1):
        for side in "pn":
            lines += [f"let trial{side} = $found{side} {'-' if shift < 0 else '+'} {abs(shift)}",
                      f"if trial{side} lt 0", f"let trial{side} = 0", "end",
                      f"if trial{side} gt {STEPS - 1}", f"let trial{side} = {STEPS - 1}", "end",
                      f"set trial{side} = $&trial{side}", f"alter vcode{side} dc = $trial{side}"]
        lines.append("op")
        for side in "pn":
            lines += [f"let miss = abs(v(vref{side}) - v({targets[side]}))", f"if miss lt $least{side}",
                      f"set least{side} = $&miss", f"set best{side} = $trial{side}", "end"]
    return lines + [f"alter vcode{side} dc = $best{side}" for side in "pn"]


def report(name):
    return ["op", "let error = 1000*((v(vrefp) - v(vrefn)) - (v(vtop) - v(vrn)))", f'echo "{name} = $&error"']


def circuit(setting, offset_p=0.0, offset_n=0.0, fingers=False, seed=None, shared=False):
    """The chain and both buffers behind forced input offsets, trim lines from code sources.
    With shared, the Vrefn code follows the Vrefp code source, so that one sweep moves both."""
    trims = {side: " ".join(bench.trim_lines(side)) for side in "pn"}
    return f"""{setting.netlist(seed=seed, fingers=fingers)}
{bench.supplies(setting)}
* reference chain
Xbias     vdda 0 ibias ib_opa ib_refp ib_refn ib_cmp ib_lock ib_lvl bias
Xopamp_a  vdda 0 ib_opa vref_in fb vtop opamp_a
Xr1       vtop fb 0 divider_r1
Xr2       vtopl 0 vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5 divider_r2
Xr3       vtop vtopl 0 vc1p vcm vc1n vrn divider_r3
Xlevel    vdda 0 ib_lvl vtop vtopl vtopl level_buffer

* buffers behind their forced input offsets, on the k-locked sink bias
Xlock     vdda 0 ib_lock vtop lockg lockg lockn lockn isp isn k_lock
Voffset_p vinp vtop {offset_p:.6g}
Voffset_n vinn vrn {offset_n:.6g}
Xrefbuf_p vdda 0 ib_refp isp vinp repp repp vrefp {trims['p']} refbuf_p
Xrefbuf_n vdda 0 ib_refn isn vinn repn repn vrefn {trims['n']} refbuf_n

* trim lines
{trim_sources(setting, "p")}
{trim_sources(setting, "n", "p" if shared else None)}"""


def deck(setting, polarity):
    offset_p, offset_n = OFFSETS[polarity]
    control = []
    for (start, end), order in zip(((COLD, HOT), (HOT, COLD)), ORDERS):
        control += search(start)
        control += [f'echo "code_p_{order} = $bestp"', f'echo "code_n_{order} = $bestn"']
        control += report(f"residue_{order}") + [f"option temp={end}"] + report(f"drift_{order}")
    return f"""* trim drift bench, {polarity} offsets at {setting.corner}
{circuit(setting, offset_p, offset_n)}
.control
{chr(10).join(control)}
.endc
.end
"""


def mismatch_deck(setting, seed=None):
    """One mismatch sample on the drawn core's fingers, with no forced offset: both codes
    swept together over a window around mid code at both temperature ends. A DC sweep starts
    each point from the one before, which costs a fraction of an operating point from zero.
    Inside signoff the sample's seed comes with its header."""
    sweep = f"dc vcodep {MID - WINDOW} {MID + WINDOW} 1 temp {COLD} {HOT} {HOT - COLD}"
    return f"""* trim drift bench, mismatch sample at {setting.corner}
{circuit(setting, fingers=True, seed=seed, shared=True)}
.control
save {' '.join(SWEPT)}
{sweep}
write {RAW}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

KINDS = ("code_p", "code_n", "residue", "drift")


def figures(log):
    """Codes, residues and drifts that one deck echoed, in both orders."""
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() and value:
            values[name.strip()] = value.strip()
    names = [f"{kind}_{order}" for kind in KINDS for order in ORDERS]
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"not printed: {', '.join(missing)}")
    try:
        return {name: float(values[name]) for name in names}
    except ValueError as error:
        raise measure.MeasureError(f"unreadable figure: {error}") from error


def worst_drift(results):
    """Largest drift magnitude over every polarity and order."""
    return max(abs(values[f"drift_{order}"]) for values in results.values() for order in ORDERS)


def swept(path, points):
    """The swept vectors of the mismatch deck, each as (cold, hot) rows of the code window."""
    try:
        raw = RawRead(str(path), traces_to_read=list(SWEPT), dialect="ngspice", verbose=False)
        waves = {name: np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in SWEPT}
    except Exception as error:
        raise measure.MeasureError(f"{path} can't be read: {error}") from error
    for name, wave in waves.items():
        if wave.shape != (2 * points,) or not np.all(np.isfinite(wave)):
            raise measure.MeasureError(f"{path} holds {wave.size} points of {name}, not {2 * points}")
    return {name: wave.reshape(2, points) for name, wave in waves.items()}


def nearest(output, target):
    """Index of the half step nearest the target, which must lie inside the window."""
    index = int(np.argmin(np.abs(output - target)))
    if index in (0, len(output) - 1):
        raise measure.MeasureError("the nearest half step lies at the edge of the swept window")
    return index


def mismatch_figures(waves, first=MID - WINDOW):
    """Codes, residues, far-end errors and moves of Vrefp - Vrefn in both orders, in mV. Row 0
    of each wave is the cold end and row 1 the hot end."""
    values = {}
    for (start, end), order in zip(((0, 1), (1, 0)), ORDERS):
        index = {side: nearest(waves[f"v(vref{side})"][start], waves[f"v({TARGETS[side]})"][start]) for side in "pn"}

        def at(row, kind):
            p, n = waves["v(vrefp)"][row][index["p"]], waves["v(vrefn)"][row][index["n"]]
            if kind == "difference":
                return 1e3 * (p - n - measure.TARGET)
            return 1e3 * ((p - waves["v(vtop)"][row][index["p"]]) - (n - waves["v(vrn)"][row][index["n"]]))

        for side in "pn":
            values[f"code_{side}_{order}"] = (first + index[side]) / 2
            output = waves[f"v(vref{side})"]
            values[f"move_{side}_{order}"] = 1e3 * (output[end][index[side]] - output[start][index[side]])
        values[f"residue_{order}"] = at(start, "error")
        values[f"error_{order}"] = at(end, "error")
        values[f"move_{order}"] = at(end, "difference") - at(start, "difference")
    return values


def run(setting, polarity):
    return figures(setting.run(f"drift_{polarity}", deck(setting, polarity)))


def sample(seed, corner):
    """The calibration of one mismatch sample at one end and its reading at the other."""
    setting = bench.Setting("trim_drift_mismatch", corner)
    if seed is not None and not setting.inside:
        setting.folder = setting.folder / f"seed_{seed}"
        setting.folder.mkdir(parents=True, exist_ok=True)
    setting.run("drift_mismatch", mismatch_deck(setting, None if setting.inside else seed))
    values = mismatch_figures(swept(setting.folder / RAW, 2 * WINDOW + 1))
    for order in ORDERS:
        for side in "pn":
            print(f"code_{side}_{order} = {values[f'code_{side}_{order}']:g}")
        for kind in ("residue", "error", "move_p", "move_n", "move"):
            print(f"{kind}_{order}_mv = {values[f'{kind}_{order}']:.5f}")
    worst, _ = measure.worst([values[f"move_{order}"] for order in ORDERS])
    print(f"move_mv = {abs(worst):.5f}")
    setting.wall()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--mismatch", action="store_true", help="one mismatch sample instead of the forced offsets")
    parser.add_argument("--seed", type=int, help="mismatch seed of a run by hand")
    args = parser.parse_args()
    if args.mismatch:
        sample(args.seed, args.corner)
        return
    setting = bench.Setting("trim_drift", args.corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(OFFSETS, pool.map(lambda polarity: run(setting, polarity), OFFSETS)))

    # codes as code plus half cell, residues at the calibration temperature
    for polarity, (offset_p, offset_n) in OFFSETS.items():
        print(f"offset_p_{polarity}_mv = {offset_p * 1e3:.3f}")
        print(f"offset_n_{polarity}_mv = {offset_n * 1e3:.3f}")
        for order in ORDERS:
            values = results[polarity]
            for side in "pn":
                print(f"code_{side}_{polarity}_{order} = {values[f'code_{side}_{order}'] / 2:g}")
            print(f"residue_{polarity}_{order}_mv = {values[f'residue_{order}']:.5f}")

    # drift at the far end
    for order in ORDERS:
        worst, _ = measure.worst([results[polarity][f"drift_{order}"] for polarity in OFFSETS])
        for polarity in OFFSETS:
            print(f"drift_{order}_{polarity}_mv = {results[polarity][f'drift_{order}']:.5f}")
        print(f"drift_{order}_mv = {worst:.5f}")
    print(f"drift_error_mv = {worst_drift(results):.5f}")
    setting.wall()


if __name__ == "__main__":
    main()
