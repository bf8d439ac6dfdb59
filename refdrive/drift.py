# ============================================================================
# drift.py -- drift of the calibrated trim over temperature
# ============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor

from refdrive import bench, measure

# Untrimmed offset sigma of the present circuits, from the offset rows (30
# samples at typ, signoff sim of the offset bench). 2.1 sigma on each buffer, of
# opposite sign, gives three sigma on the difference, since the two offsets are
# independent. Both constants must follow every change of the buffers.
SIGMA_P  = 1.30e-3
SIGMA_N  = 1.14e-3
FORCED   = 2.1
OFFSETS  = {"forced": (FORCED * SIGMA_P, -FORCED * SIGMA_N), "mirrored": (-FORCED * SIGMA_P, FORCED * SIGMA_N)}

COLD     = -40
HOT      = 85
ORDERS   = ("cold_to_hot", "hot_to_cold")
STEPS    = 512                 # half steps: code and half cell
TARGETS  = {"p": "vtop", "n": "vrn"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def trim_sources(setting, side):
    """The 20 trim lines of one buffer at VDDA levels, decoded from a code source that counts
    half steps. A low line turns its cell on."""
    vdd = setting.vdd
    lines = [f"Vcode{side} code{side} 0 {2 * 128}"]
    count = f"(V(code{side}) + 0.25)"
    for k in range(15):
        lines.append(f"Bunit{side}{k} unit{side}{k}_src 0 V = {vdd}*({count} < {32 * (k + 1)})")
    for k in range(4):
        bit = f"(floor({count}/{2 ** (k + 1)}) - 2*floor({count}/{2 ** (k + 2)}))"
        lines.append(f"Blow{side}{k} low{side}{k}_src 0 V = {vdd}*(1 - {bit})")
    lines.append(f"Bhalf{side} half{side}_src 0 V = {vdd}*(1 - floor({count}) + 2*floor({count}/2))")
    lines += [f"R{line} {line}_src {line} 1k" for line in bench.trim_lines(side)]
    return "\n".join(lines) + "\n"


def search(side, temp=None, targets=TARGETS):
    """nutmeg lines that find the half step nearest the target of one buffer. The logic's
    swapped double search cancels the comparator offset, so a noiseless calibration lands on
    the nearest half step: a binary search, then the neighbours of its result."""
    output, target = f"v(vref{side})", f"v({targets[side]})"
    lines = ([] if temp is None else [f"option temp={temp}"]) + [f"set found{side} = 0"]
    for bit in (256, 128, 64, 32, 16, 8, 4, 2, 1):
        lines += [f"let trial = $found{side} + {bit}", "set trial = $&trial", f"alter vcode{side} dc = $trial", "op",
                  f"if {output} lt {target}", f"set found{side} = $trial", "end"]
    lines += [f"set best{side} = $found{side}", "set least = 1"]
    for shift in (-1, 0, 1):
        lines += [f"let trial = $found{side} {'-' if shift < 0 else '+'} {abs(shift)}", "if trial lt 0", "let trial = 0", "end",
                  f"if trial gt {STEPS - 1}", f"let trial = {STEPS - 1}", "end", "set trial = $&trial",
                  f"alter vcode{side} dc = $trial", "op", f"let miss = abs({output} - {target})",
                  "if miss lt $least", "set least = $&miss", f"set best{side} = $trial", "end"]
    return lines + [f"alter vcode{side} dc = $best{side}"]


def report(name):
    return ["op", "let error = 1000*((v(vrefp) - v(vrefn)) - (v(vtop) - v(vrn)))", f'echo "{name} = $&error"']


def circuit(setting, offset_p=0.0, offset_n=0.0):
    """The chain and both buffers behind forced input offsets, trim lines from code sources."""
    trims = {side: " ".join(bench.trim_lines(side)) for side in "pn"}
    return f"""{setting.netlist()}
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
{trim_sources(setting, "n")}"""


def deck(setting, polarity):
    offset_p, offset_n = OFFSETS[polarity]
    control = []
    for (start, end), order in zip(((COLD, HOT), (HOT, COLD)), ORDERS):
        control += search("p", start) + search("n", start)
        control += [f'echo "code_p_{order} = $bestp"', f'echo "code_n_{order} = $bestn"']
        control += report(f"residue_{order}") + [f"option temp={end}"] + report(f"drift_{order}")
    return f"""* trim drift bench, {polarity} offsets at {setting.corner}
{circuit(setting, offset_p, offset_n)}
.control
{chr(10).join(control)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(log):
    """Codes, residues and drifts that one deck echoed, in both orders."""
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() and value:
            values[name.strip()] = value.strip()
    names = [f"{kind}_{order}" for kind in ("code_p", "code_n", "residue", "drift") for order in ORDERS]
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


def run(setting, polarity):
    return figures(setting.run(f"drift_{polarity}", deck(setting, polarity)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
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
