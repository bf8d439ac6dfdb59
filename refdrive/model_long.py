# ============================================================================
# model_long.py -- buffer models on the reference chain, 10,000 cycles
# ============================================================================
import argparse
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from refdrive import bench, corners, measure, model

# Two parts of 5,000 cycles run side by side on their own seeds. The kit's
# rppd strings take about half of each part's time.
CYCLES = 5000
SEEDS = (1, 2)
LOAD = corners.ROOT / "benches" / "mdac_model_load.sp"
OPAMP_MODEL = corners.ROOT / "model" / "opamp_a_model.sp"
SAVED = ["v(vrefp)", "v(vrefn)", "v(p2)", "v(vtop)", "v(vrn)"]

# The tap loads run from time zero and the reference switches from the end of
# the warm-up. 100 cycles are five time constants of the VTOP loop, so the
# first sampling instant sees the chain settled under its tap loads, as in a
# running ADC after calibration.
WARMUP = 100
SETTLED = 600e-9

# Sampling caps per side and switch conductances of the nine stages, after
# the transistor load: 0.4, 0.2, then 0.1 pF, with switches sized to match.
STAGES = [(0.4e-12, 10e-3), (0.2e-12, 5e-3)] + [(0.1e-12, 3e-3)] * 7

# The 2u/4u gates of the comparator, CMFB and flash caps conduct 0.8 to 1.4 mS
# over the tap levels at every corner.
TAP_SWITCH = 1e-3

LEVELS = ["vl3_0", "vl3_1", "vl3_2", "vl3_3", "vl3_4", "vl3_5"]


# ----------------------------------------------------------------------------
# Reference chain
# ----------------------------------------------------------------------------

# Level buffer in the long run: 1/gm of its follower at the strings' 0.41 mA,
# its output resistance above the 2.2 MHz crossing of its loop. The transistors
# took a third more time over the 10,000 cycles.
LEVEL_OUTPUT = 150


def strings(bias_block=False):
    """R1, R2 and R3 with the other loads that VTOP and VRN carry in the chip. R2 and the R3
    level string hang on the level buffer: on transistors where the deck holds the bias block,
    else as a copy of VTOP behind the output resistance of its follower."""
    if bias_block:
        level = "Xlevel   vdda 0 ib_lvl vtop vtopl vtopl level_buffer\n"
    else:
        level = f"Elevel   vtopl_copy 0 vtop 0 1\nRlevel   vtopl_copy vtopl {LEVEL_OUTPUT:g}\n"
    return f"""* reference strings, the loaded ones on the level buffer
Xr1      vtop fb 0 divider_r1
{level}Xr2      vtopl 0 {' '.join(LEVELS)} divider_r2
Xr3      vtop vtopl 0 vc1p vcm vc1n vrn divider_r3

* Error amplifier gate and comparator input on each target, estimated as in
* the op-amp A loop bench, and the wires of the analog top.
XCea_p   vtop 0 cap_cmim w=36.5u l=36.5u
XCcmp_p  vtop 0 cap_cmim w=25.8u l=25.8u
XCw_vtop vtop 0 cparasitic c=150f
XCea_n   vrn  0 cap_cmim w=36.5u l=36.5u
XCcmp_n  vrn  0 cap_cmim w=25.8u l=25.8u
XCw_vrn  vrn  0 cparasitic c=80f
"""


def lock_string():
    """The lock's reference string, its only DC load on VTOP, as one unit of the same length,
    because the models need no lock and each rppd instance costs time in the long run."""
    return "* k-locked bias reference string, 14 uA from VTOP\nXRlock vtop 0 0 rppd w=2u l=800u\n"


def bandgap():
    return "* bandgap input\nVref vref_src 0 1.2\nRref vref_src vref_in 1k\n"


# ----------------------------------------------------------------------------
# Op-amp A from its block run
# ----------------------------------------------------------------------------

# Voltage injection at the feedback, current injection there, and a current
# into VTOP with the loop closed. The first and third fit the model; the first
# two give the loop gain.
INJECTIONS = {"voltage": "vinj", "current": "iinj", "output": "iout"}
OPAMP_VECTORS = ["v(vref_in)", "v(inn)", "v(fb)", "v(vtop)", "v(xopa.x)", "v(xopa.cz)", "i(vsense)", "i(vinj)"]
MODEL_VECTORS = ["v(inn)", "v(fb)", "v(vtop)", "i(vinj)"]
SWEEP = "ac dec 20 0.01 1g"
SOURCE = 1e3                       # VREF_IN source resistance
PROBE = 1.5                        # level of the Rz copy
BAND = (1e3, 10e6)                 # fits of the inputs, the Miller branch and the output; X takes all below
MIRROR_RANGE = (0.1e6, 10e6)       # search ranges of the first stage's poles
CASCODE_RANGE = (1e6, 100e6)
Z_FREQUENCIES = (1e5, 1e6, 1e7)    # closed-loop VTOP impedance, transistors against model


def injections():
    return """* loop opened at the feedback wire, and a current into VTOP
Vinj inn fb dc 0 ac 0
Iinj 0 fb dc 0 ac 0
Iout 0 vtop dc 0 ac 0
"""


def sweeps(vectors):
    control = []
    for name, source in INJECTIONS.items():
        control += [f"alter {source} ac=1", SWEEP, f"wrdata opamp_{name}.txt {' '.join(vectors)}", f"alter {source} ac=0"]
    return control


def opamp_deck(setting):
    """Op-amp A on transistors with R1, R2, R3 and the k-locked bias on VTOP, as in the chip. Its
    output current passes a sense source."""
    control = ["set numdgt=12", "op"]
    control += model.shown("vq", "v(vtop)") + model.shown("iq", "i(vsense)") + model.shown("offset", "v(inn) - v(vref_in)")
    control += model.shown("rz", f"-{PROBE:g}/i(vrz)")
    control += sweeps(OPAMP_VECTORS)
    diodes = "\n".join(f"XPd_{pin} {pin} {pin} vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"
                       for pin in ("ib_refp", "ib_refn", "ib_cmp"))
    sinks = "\n".join(f"XNd_{pin} {pin} {pin} 0 0 {model.SINK_DIODES[side]}" for side, pin in model.SINK_PINS.items())
    return f"""* op-amp A block run at {setting.corner}
{setting.netlist()}
{model.supplies(setting, 1e-3)}
{bandgap()}
* bias and k-locked sink bias
Xbias vdda 0 ibias ib_opa ib_refp ib_refn ib_cmp ib_lock ib_lvl bias
{diodes}
Xlock vdda 0 ib_lock vtop lockg lockg lockn lockn isp isn k_lock
{sinks}

* op-amp A
Xopa vdda 0 ib_opa vref_in inn out opamp_a
Vsense out vtop 0
{strings(bias_block=True)}
{injections()}
* A copy of Rz at the output's level gives its value at the corner.
Vrz rz_probe 0 {PROBE:g}
XRz_probe rz_probe 0 0 rppd w=4u l=45u

.control
{chr(10).join(control)}
.endc
.end
"""


def model_line(found, feedback="fb"):
    return f"Xopa vref_in {feedback} vtop 0 opamp_a_model {model.cards(found)}\n"


def check_deck(setting, found):
    """The model in place of op-amp A, on the chain of the long run."""
    return f"""* op-amp A model check at {setting.corner}
{setting.netlist()}
.include {OPAMP_MODEL}
{model.supplies(setting)}
{bandgap()}
{model_line(found, "inn")}
{strings()}
{lock_string()}
{injections()}
.control
op
{chr(10).join(sweeps(MODEL_VECTORS))}
.endc
.end
"""


def opamp_data(folder, vectors):
    """Frequency and the named complex vectors of each injection run."""
    runs = {}
    for name in INJECTIONS:
        frequency, values = model.table(folder / f"opamp_{name}.txt", len(vectors))
        runs[name] = dict(zip(vectors, values))
    if any(len(run["v(vtop)"]) != len(frequency) for run in runs.values()):
        raise measure.MeasureError("the op-amp runs differ in their frequencies")
    return frequency, runs


def first_stage(frequency, mirror, cascode):
    """Share of the pair's current that reaches X: half direct and half through the mirror pole,
    then the cascode pole."""
    s = 2j * np.pi * frequency
    return (0.5 + 0.5 / (1 + s / (2 * np.pi * mirror))) / (1 + s / (2 * np.pi * cascode))


def opamp_fit(frequency, runs, rz):
    """Model elements from the voltage-injection and output runs, each node's equation fitted on
    its own with the transistors' X, CZ and VTOP voltages, output current and Miller current
    im = (o - z)/rz:
      inputs   -i(vinj) = jw cin (vn - vp) + jw cg vn,   vp/R = jw cin (vn - vp) - jw cg vp
      Miller   im = jw cc (z - x)
      output   -io - im = gm2 x + g2 o + jw c2 o
      X        im = gm1 D(f) (vp - vn) + g1 x + jw c1 x
    D(f) holds the mirror and cascode poles, found by a search on the fit of X."""
    span = np.tile(frequency, 2)
    omega = 2j * np.pi * span
    pick = {name: np.concatenate([runs[run][name] for run in ("voltage", "output")]) for name in OPAMP_VECTORS}
    vp, vn, o, x, z = (pick[name] for name in ("v(vref_in)", "v(inn)", "v(vtop)", "v(xopa.x)", "v(xopa.cz)"))
    io, into, im = pick["i(vsense)"], -pick["i(vinj)"], (o - z) / rz
    band = (span >= BAND[0]) & (span <= BAND[1])
    both = np.concatenate([band, band])

    rows = np.vstack([np.array([omega * (vn - vp), omega * vn]).T, np.array([omega * (vp - vn), omega * vp]).T])
    cin, cg = model.fitted(rows[both], np.concatenate([into, -vp / SOURCE])[both])
    (cc,) = model.fitted(np.array([omega * (z - x)]).T[band], im[band])
    gm2, g2, c2 = model.fitted(np.array([x, o, omega * o]).T[band], (-io - im)[band])

    # mirror and cascode poles on a grid, then on a finer one around the best
    wide = span <= BAND[1]

    def misfit(poles):
        rows = np.array([first_stage(span, *poles) * (vp - vn), x, omega * x]).T[wide]
        solution = model.fitted(rows, im[wide])
        scale = np.abs(im[wide])
        return float(np.sum(np.abs(rows @ solution - im[wide]) ** 2 / scale ** 2)), solution

    ranges = (MIRROR_RANGE, CASCODE_RANGE)
    for _ in range(2):
        grid = [(m, c) for m in np.geomspace(*ranges[0], 25) for c in np.geomspace(*ranges[1], 25)]
        best = min(grid, key=lambda poles: misfit(poles)[0])
        ranges = [(pole / 1.5, pole * 1.5) for pole in best]
    mirror, cascode = best
    inside = all(low * 1.05 < pole < high / 1.05 for pole, (low, high) in zip(best, (MIRROR_RANGE, CASCODE_RANGE)))
    if not inside:
        raise measure.MeasureError(f"the first-stage poles ended at the edge of their range ({mirror:.3g}, {cascode:.3g} Hz)")
    gm1, g1, c1 = misfit(best)[1]

    found = {"gm1": gm1, "g1": g1, "c1": c1, "mirror": mirror, "cascode": cascode, "gm2": gm2, "g2": g2, "c2": c2,
             "cc": cc, "rz": rz, "cin": cin, "cg": cg}
    found = {name: float(value) for name, value in found.items()}
    if min(found.values()) <= 0:
        raise measure.MeasureError(f"op-amp A fit out of range: {found}")
    return found


def loop_margin(frequency, run_voltage, run_current):
    """DC gain, crossing and phase margin of the VTOP loop from Middlebrook's two injections."""
    voltage_ratio = -run_voltage["v(fb)"] / run_voltage["v(inn)"]
    forward = -run_current["i(vinj)"]
    current_ratio = (1 - forward) / forward
    gain, crossing = model.loop_figures(frequency, voltage_ratio, current_ratio)
    loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    phase = np.unwrap(np.angle(loop))
    margin = 180 + np.degrees(np.interp(np.log(crossing), np.log(frequency), phase - phase[0]))
    return gain, crossing, float(margin)


def impedance(frequency, run_output):
    return np.interp(np.log(Z_FREQUENCIES), np.log(frequency), np.abs(run_output["v(vtop)"]))


def opamp_block_run(setting):
    """Model elements of op-amp A at the corner, the figures that they give against the
    transistors', and the model checked on the long run's chain."""
    folder = setting.folder / "opamp_block"
    folder.mkdir(exist_ok=True)
    deck = folder / "opamp.sp"
    deck.write_text(opamp_deck(setting))
    values = model.printed(corners.ngspice(deck, folder), ["vq", "iq", "offset", "rz"])
    frequency, runs = opamp_data(folder, OPAMP_VECTORS)
    found = opamp_fit(frequency, runs, values["rz"]) | {"iq": values["iq"], "vq": values["vq"]}

    check = setting.folder / "opamp_check"
    check.mkdir(exist_ok=True)
    deck = check / "check.sp"
    deck.write_text(check_deck(setting, found))
    corners.ngspice(deck, check)
    same, model_runs = opamp_data(check, MODEL_VECTORS)
    if len(same) != len(frequency) or not np.allclose(same, frequency):
        raise measure.MeasureError("the op-amp runs differ in their frequencies")
    figures = {view: loop_margin(frequency, data["voltage"], data["current"]) + (impedance(frequency, data["output"]),)
               for view, data in (("transistors", runs), ("model", model_runs))}
    return found, values["offset"], figures


OPAMP_UNITS = {"gm1": ("us", 1e6), "g1": ("ns", 1e9), "c1": ("pf", 1e12), "mirror": ("mhz", 1e-6),
               "cascode": ("mhz", 1e-6), "gm2": ("ms", 1e3), "g2": ("us", 1e6), "c2": ("pf", 1e12),
               "cc": ("pf", 1e12), "rz": ("kohm", 1e-3), "cin": ("pf", 1e12), "cg": ("pf", 1e12),
               "iq": ("ma", 1e3), "vq": ("v", 1.0)}


def opamp_report(found, offset, figures):
    for name, value in found.items():
        unit, scale = OPAMP_UNITS[name]
        print(f"opamp_{name}_{unit} = {value * scale:.5g}")
    load = found["iq"] / found["vq"]
    gain = found["gm1"] / found["g1"] * found["gm2"] / (found["g2"] + load)
    print(f"opamp_gain_db = {20 * np.log10(gain):.4g}")
    print(f"opamp_rout_kohm = {1e-3 / found['g2']:.5g}")
    print(f"opamp_pole1_hz = {found['g1'] * (found['g2'] + load) / (2 * np.pi * found['gm2'] * found['cc']):.4g}")
    print(f"opamp_offset_transistors_mv = {offset * 1e3:.5f}")
    for view, (loop_gain, crossing, margin, zout) in figures.items():
        print(f"loop_gain_{view}_db = {20 * np.log10(loop_gain):.4g}")
        print(f"loop_ugf_{view}_mhz = {crossing * 1e-6:.4g}")
        print(f"loop_pm_{view}_deg = {margin:.4g}")
        for frequency, value in zip(Z_FREQUENCIES, zout):
            print(f"zout_{view}_{frequency * 1e-6:g}mhz_ohm = {value:.4g}")


# ----------------------------------------------------------------------------
# Long run
# ----------------------------------------------------------------------------

def landed(found):
    """Code and half bit nearest the buffer's target by the model's own trim law, as a
    calibration lands: the output moves by offset + weight ln(width) from its input."""
    steps = [(code, half) for code in range(256) for half in (0, 1)]
    misses = [abs(found["offset"] + found["weight"] * np.log(model.width(code, half))) for code, half in steps]
    return steps[int(np.argmin(misses))]


def deck(setting, found, codes, opamp, seed):
    start = WARMUP * bench.PERIOD
    stop = start + (CYCLES + 0.5) * bench.PERIOD

    # ngspice keeps the first seed option that it reads, so the part's own
    # seed goes ahead of the corner's.
    lines = [f"* model_long at {setting.corner}, seed {seed}", f".option seed={seed}", setting.netlist(),
             f".include {LOAD}", f".include {OPAMP_MODEL}", model.supplies(setting), bandgap(), "* op-amp A",
             model_line(opamp), strings(), lock_string(), ".model refbuf_model refbuf"]
    for side in "pn":
        instance = dict(found[side], width=model.width(*codes[side]))
        lines.append(f"N{side} vdda 0 {model.INPUTS[side][0]} vref{side} refbuf_model {model.cards(instance)}")

    # Phase 1 and the tap loads' phase 2 from the first cycle, the reference
    # switches' phase 2 from the end of the warm-up
    lines += ["* clocks and the stage amplifiers' virtual ground",
              "Vp1 p1 0 pulse(0 1 0.2n 0.1n 0.1n 4.3n 10n)",
              "Vp2 p2 0 pulse(0 1 5.2n 0.1n 0.1n 4.3n 10n)",
              f"Vp2ref p2ref 0 pulse(0 1 {start + 5.2e-9:.4e} 0.1n 0.1n 4.3n 10n)",
              "Vcmx cmx_src 0 1.0", "Rcmx cmx_src vcmx 10"]

    # Seeded random codes and stage inputs, each held for one cycle. ngspice
    # adds trrandom to the source's DC value, so the inputs take their 1 V
    # centre from DC alone and span 0.5 to 1.5 V as in the transistor load.
    lines.append("* stages")
    for stage, (side_cap, conductance) in enumerate(STAGES):
        lines.append(f"Vcode{stage} code{stage} 0 dc 0 trrandom(1 10n 0 1.5 0)")
        for name in "pn":
            lines += [f"Vin{stage}{name} in{stage}{name}_src 0 dc 1 trrandom(1 10n 0 0.5 0)",
                      f"Rin{stage}{name} in{stage}{name}_src in{stage}{name} 50"]
        lines.append(f"Xstage{stage} vrefp vrefn vcmx in{stage}p in{stage}n p1 p2ref code{stage} mdac_stage_model "
                     f"cs={side_cap:g} gon={conductance:g}")
        lines.append(f"Xtaps{stage} vc1p vcm vc1n in{stage}p in{stage}n p1 p2 0 mdac_taps_model gon={TAP_SWITCH:g}")
    lines += ["* last stage", "Vin9p in9p_src 0 dc 1 trrandom(1 10n 0 0.5 0)", "Rin9p in9p_src in9p 50",
              f"Xflash {' '.join(LEVELS)} in9p p1 p2 0 flash3_model gon={TAP_SWITCH:g}"]
    vectors = " ".join(SAVED)
    lines += [".control", f"save {vectors}", f"tran 50p {stop:.6e} 0 200p", f"write {part_name(seed)}.raw {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def part_name(seed):
    return f"model_long_{seed}"


def errors(path):
    """Vrefp - Vrefn - 1 V at every sampling instant after the warm-up."""
    time, waves = measure.read(path, SAVED[:3])
    instants = measure.sampling_instants(time, waves["v(p2)"], 0.99, WARMUP * bench.PERIOD)
    if len(instants) != CYCLES:
        raise measure.MeasureError(f"{len(instants)} sampling instants, not {CYCLES}")
    return measure.reference_error(time, waves["v(vrefp)"], waves["v(vrefn)"], instants)


def wander(paths):
    """VTOP - VRN and VTOP at the sampling instants of every part against the operating point at
    time zero: the mean over all instants and the peak-to-peak over those after SETTLED."""
    found = {"vtop_vrn": [], "vtop": []}
    for path in paths:
        time, waves = measure.read(path, SAVED)
        instants = measure.sampling_instants(time, waves["v(p2)"], 0.99, WARMUP * bench.PERIOD)
        if not np.any(instants > SETTLED):
            raise measure.MeasureError(f"no sampling instant after {SETTLED * 1e9:g} ns")
        for name, wave in (("vtop_vrn", waves["v(vtop)"] - waves["v(vrn)"]), ("vtop", waves["v(vtop)"])):
            found[name].append((wave[0], measure.sample(time, wave, instants) - wave[0], instants > SETTLED))
    figures = {}
    for name, parts in found.items():
        levels = {level for level, _, _ in parts}
        if max(levels) - min(levels) > 1e-9:
            raise measure.MeasureError(f"the parts start from different operating points of {name}")
        values = np.concatenate([values for _, values, _ in parts])
        later = np.concatenate([values[later] for _, values, later in parts])
        figures[name] = (float(parts[0][0]), float(np.mean(values)), float(np.ptp(later)))
    return figures


def long_part(setting, found, codes, opamp, seed):
    setting.run(part_name(seed), deck(setting, found, codes, opamp, seed))
    return setting.folder / f"{part_name(seed)}.raw"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
    setting = bench.Setting("model_long", args.corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        opamp_job = pool.submit(opamp_block_run, setting)
        runs = dict(zip("pn", pool.map(lambda side: model.block_run(setting, side), "pn")))
        opamp, offset, figures = opamp_job.result()
        found = {side: runs[side][0] for side in "pn"}
        codes = {side: landed(found[side]) for side in "pn"}
        paths = list(pool.map(lambda seed: long_part(setting, found, codes, opamp, seed), SEEDS))
    values = np.concatenate([errors(path) for path in paths])
    drift = wander(paths)

    opamp_report(opamp, offset, figures)
    for side in "pn":
        code, half = codes[side]
        print(f"code_{side} = {code + 0.5 * half}")
    for name, (level, mean, spread) in drift.items():
        print(f"{name}_op_v = {level:.6f}")
        print(f"{name}_mean_mv = {mean * 1e3:.5f}")
        print(f"{name}_pp_mv = {spread * 1e3:.5f}")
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
