# ============================================================================
# model.py -- buffer model from block runs, against the transistors
# ============================================================================
import argparse
import os
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from refdrive import bench, corners, measure

OSDI = corners.ROOT / "build" / "model" / "refbuf.osdi"
TRIM_LINES = corners.ROOT / "benches" / "trim_lines.sp"
CYCLES = 16
WARMUP = 4
SEED = 2027
SAVED = ["v(vrefp)", "v(vrefn)", "v(p2)"]

# Forced codes, a few steps either side of mid code with the half cell in
# use, so that the trim law is exercised in both directions.
CODES = {"p": (120, 1), "n": (136, 0)}
MID = 128

# The follower holds 544 fingers at code 0 and one more per code, and the half
# cell is half a finger. The replica is one eighth of the follower at mid code.
BASE_FINGERS = 544
REPLICA = 1 / 8
WEIGHT_CODES = (112, 144)

INPUTS = {"p": ("vtop", 1.5, 100.0), "n": ("vrn", 0.5, 1.5e3)}     # node, level, source impedance
SINKS = {"p": [f"xmso{k}" for k in range(8)], "n": ["xmso"]}
SUBCIRCUITS = {"p": "refbuf_p", "n": "refbuf_n"}
BIAS_PINS = {"p": "ib_refp", "n": "ib_refn"}
SINK_PINS = {"p": "isp", "n": "isn"}
SINK_DIODES = {"p": "sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u",
               "n": "sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u"}

# Block run stimuli
PROBE = 50e-6                     # DC load step at the output, for gm + gmb
NUDGE = 1e-3                      # input step, for the gate-to-replica slope
GATE_BAND = (30e6, 1e9)           # AC band of the kick and its recovery
PULSE = (100e-6, 5e-9, 0.3e-9)    # small current pulse drawn from the output: height, start, flat top
PULSE_WINDOW = (1e-9, 8e-9)       # after the pulse start, where the gate's recovery shows
PULSE_STOP = 20e-9
DRIVE_RANGE = (0.5, 1.5)          # search range of the gate driver conductance against its AC fit
DRIVE_STEPS = 18


def width(code, half):
    """Follower width against code 128."""
    return (BASE_FINGERS + code + 0.5 * half) / (BASE_FINGERS + MID)


def temperature(setting):
    return float(os.environ["SIGNOFF_TEMP"]) if setting.inside else float(corners.corners()[setting.corner]["temp"])


# ----------------------------------------------------------------------------
# Shared deck parts
# ----------------------------------------------------------------------------

def supplies(setting, impedance=0.2):
    return f"""
* supply and bias current
Vvdda  vdda_src 0 {setting.vdd}
Rvdda  vdda_src vdda {impedance:g}
Ibias  vdda ibias 10u
Rbias  vdda ibias 10meg
"""


def inputs(sides="pn"):
    lines = ["* buffer inputs through their source impedances"]
    for side in sides:
        node, level, impedance = INPUTS[side]
        lines += [f"V{node} {node}_src 0 {level}", f"R{node} {node}_src {node} {impedance:g}"]
    return "\n".join(lines) + "\n"


def bias_block(used):
    """The bias block and the k-locked sink bias on VTOP, with each branch that no buffer here
    takes ending in a diode of its own kind."""
    lines = ["* bias block", "Xbias vdda 0 ibias ib_opa ib_refp ib_refn ib_cmp ib_lock ib_lvl bias"]
    for pin in ("ib_opa", "ib_refp", "ib_refn", "ib_cmp"):
        if pin not in used:
            lines.append(f"XPd_{pin} {pin} {pin} vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    # The lock's string would draw 14 uA through the 100 Ohm of the VTOP source, 1.4 mV that the
    # model's input does not see, so the lock takes a VTOP of its own.
    lines += ["* k-locked sink bias", "Vtop_lock vtop_lock_src 0 1.5", "Rtop_lock vtop_lock_src vtop_lock 100",
              "Xlock vdda 0 ib_lock vtop_lock lockg lockg lockn lockn isp isn k_lock"]
    for side, pin in SINK_PINS.items():
        if BIAS_PINS[side] not in used:
            lines.append(f"XNd_{pin} {pin} {pin} 0 0 {SINK_DIODES[side]}")
    return "\n".join(lines) + "\n"


def lines_of(side):
    return [f"t{side}{k}" for k in range(15)] + [f"b{side}{k}" for k in range(4)] + [f"h{side}"]


def trim_lines(side, code, half):
    """Trim lines of one buffer at VDDA levels from a code and a half bit."""
    return (f"Vcode{side} code{side} 0 {code}\nVhalf{side} half{side} 0 {half}\n"
            f"XL{side} code{side} half{side} {' '.join(lines_of(side))} trim_lines\n")


def taps():
    """The R3 and R2 levels that the comparator and last-stage caps of the load sample."""
    levels = {"vc1p": 1.125, "vcm": 1.0, "vc1n": 0.875}
    levels |= {f"vl3_{k}": level for k, level in enumerate((0.625, 0.75, 0.875, 1.125, 1.25, 1.375))}
    lines = ["* tap levels of the load"]
    for node, level in levels.items():
        lines += [f"V{node} {node}_src 0 {level}", f"R{node} {node}_src {node} 1k"]
    return "\n".join(lines) + "\n"


def pulse_source(node):
    height, start, top = PULSE
    return f"Ipulse {node} 0 pulse(0 {height:g} {start:g} 0.2n 0.2n {top:g} 1)\n"


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def shown(name, expression):
    """nutmeg lines that print one figure as 'name_fig = value' to twelve digits."""
    return [f"let {name}_fig = {expression}", f"print {name}_fig"]


def block_deck(setting, side):
    """One buffer at code 128 with no load: operating points, the loop gain, the output's
    AC response and its response to a small current pulse. The supply is stiff here, so
    that the 1 A of the AC run does not move VDDA."""
    node, level, _ = INPUTS[side]
    sinks = " + ".join(f"@n.xbuf.{sink}.nsg13_hv_nmos[ids]" for sink in SINKS[side])
    control = ["set numdgt=12", "op"]
    control += shown("out", "v(out)") + shown("gate", "v(xbuf.vg)") + shown("replica", "v(rep)")
    control += shown("input", f"v({node})") + shown("sink", sinks)

    # gm + gmb from a load step, the body slope from an input step
    for name, current in (("lighter", -PROBE), ("heavier", PROBE)):
        control += [f"alter iout dc={current}", "op"] + shown(f"out_{name}", "v(out)")
    control += ["alter iout dc=0", f"alter v{node} dc={level + NUDGE}", "op"]
    control += shown("gate_nudged", "v(xbuf.vg)") + shown("replica_nudged", "v(rep)") + [f"alter v{node} dc={level}"]

    # trim weight across one thermometer unit either side of mid code
    for code in WEIGHT_CODES:
        control += [f"alter vcode{side} dc={code}", "op"] + shown(f"out_code_{code}", "v(out)")
    control += [f"alter vcode{side} dc={MID}"]

    # loop gain by voltage and current injection at the replica feedback, then the output
    control += ["alter vinj ac=1", "ac dec 20 10 1g", "wrdata loop_voltage.txt v(rep) v(fb)",
                "alter vinj ac=0", "alter iinj ac=1", "ac dec 20 10 1g", "wrdata loop_current.txt i(vinj)",
                "alter iinj ac=0", "alter iout ac=1", "ac dec 20 10 10g",
                "wrdata output.txt v(out) v(xbuf.vg) v(xbuf.eaout) v(rep)",
                f"tran 5p {PULSE_STOP:g}", "wrdata pulse.txt v(out)"]
    return f"""* model block run, {SUBCIRCUITS[side]} at {setting.corner}
{setting.netlist()}
.include {TRIM_LINES}
{supplies(setting, 1e-3)}
{bias_block([BIAS_PINS[side]])}
{inputs(side)}
* buffer at mid code, its feedback wire opened by the injection sources
Xbuf vdda 0 {BIAS_PINS[side]} {SINK_PINS[side]} {node} fb rep out {' '.join(lines_of(side))} {SUBCIRCUITS[side]}
XCw_out out 0 cparasitic c=200f
Vinj fb rep dc 0 ac 0
Iinj 0 rep dc 0 ac 0
Iout out 0 dc 0 ac 0
{pulse_source("out")}
{trim_lines(side, MID, 0)}
.control
{chr(10).join(control)}
.endc
.end
"""


def printed(log, names):
    """Figures that a deck printed as 'name_fig = value'; each must appear exactly once."""
    values = {}
    for line in log.splitlines():
        label, equals, value = line.partition(" = ")
        name = label.strip().removesuffix("_fig")
        if equals and label.strip().endswith("_fig") and name in names:
            if name in values:
                raise measure.MeasureError(f"{name} printed twice")
            try:
                values[name] = float(value)
            except ValueError as error:
                raise measure.MeasureError(f"unreadable figure {line!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"not printed: {', '.join(missing)}")
    return values


def columns(path, count):
    """The columns of a wrdata file: each vector as its axis, then its real and, for an AC
    run, imaginary part. Returns the axis and the rows of numbers."""
    if not path.is_file():
        raise measure.MeasureError(f"no data file {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise measure.MeasureError(f"{path.name}: unreadable line {line!r}") from error
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != count or len(data) < 10:
        raise measure.MeasureError(f"{path.name} holds no table of {count} columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"{path.name}: axis out of order")
    return data


def table(path, vectors):
    """Frequency and one complex array per vector of an AC run's wrdata file."""
    data = columns(path, 3 * vectors)
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def waveform(path):
    """Time and one voltage of a transient run's wrdata file."""
    data = columns(path, 2)
    return data[:, 0], data[:, 1]


def loop_figures(frequency, voltage_ratio, current_ratio):
    """DC gain and unity-gain frequency of a loop from Middlebrook's two injections."""
    loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below) or magnitude[0] < 10:
        raise measure.MeasureError("the loop gain never crosses unity")
    k = below[0]
    share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    crossing = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
    return float(magnitude[0]), float(crossing)


def fitted(rows, target):
    """Real least-squares solution of complex equations, each scaled to its own target."""
    scale = np.abs(target)
    if np.any(scale == 0):
        raise measure.MeasureError("an AC equation has no drive")
    rows, target = rows / scale[:, None], target / scale
    system = np.vstack([rows.real, rows.imag])
    solution, *_ = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]), rcond=None)
    return solution


def gate_figures(frequency, out, gate, loop, replica, gm, gms, gain, ugb):
    """Capacitors, gate driver conductance and kickback share from the response of the
    output (v), gate (g), amplifier output (e) and replica (r) to 1 A drawn from the output,
    fitted to the model's equations in the band of the kick and its recovery:
      replica  jw ccouple (v - r) - jw crep r + jw cgsrep (g - r) = (gms r - gm g)/8
      output   jw cgs (v - g) + jw cout v = gm g - gms v - 1 - jw ccouple (v - r)
      gate     gdrive (e - g) - jw cgate g = -jw cgs (v - g) - jw cgsrep (r - g)
      loop     jw share g = jw e + a r + a e/(slope gain), a = 2 pi ugb slope"""
    band = (frequency >= GATE_BAND[0]) & (frequency <= GATE_BAND[1])
    if band.sum() < 5:
        raise measure.MeasureError("too few AC points in the gate band")
    omega = 2j * np.pi * frequency[band]
    v, g, e, r = out[band], gate[band], loop[band], replica[band]
    slope = gms / gm
    ccouple, crep, cgsrep = fitted(np.array([omega * (v - r), -omega * r, omega * (g - r)]).T, REPLICA * (gms * r - gm * g))
    cgs, cout = fitted(np.array([omega * (v - g), omega * v]).T, gm * g - gms * v - 1 - omega * ccouple * (v - r))
    gdrive, cgate = fitted(np.array([e - g, -omega * g]).T, -omega * cgs * (v - g) - omega * cgsrep * (r - g))
    rate = 2 * np.pi * ugb * slope
    (share,) = fitted(np.array([omega * g]).T, omega * e + rate * r + rate * e / (slope * gain))
    found = {"share": share, "gdrive": gdrive, "cgate": cgate, "cgs": cgs, "cout": cout, "crep": crep, "ccouple": ccouple, "cgsrep": cgsrep}
    found = {name: float(value) for name, value in found.items()}
    if not (0 <= share < 1) or min(gdrive, cgs, cout, crep) <= 0 or min(cgate, ccouple, cgsrep) < 0:
        raise measure.MeasureError(f"gate fit out of range: {found}")
    return found


def parameters(folder, log):
    """Model instance parameters of one buffer from its block run, before the gate driver's
    refinement."""
    names = ["out", "gate", "replica", "input", "sink", "out_lighter", "out_heavier", "gate_nudged", "replica_nudged"]
    names += [f"out_code_{code}" for code in WEIGHT_CODES]
    values = printed(log, names)
    gms = 2 * PROBE / (values["out_lighter"] - values["out_heavier"])
    slope = (values["gate_nudged"] - values["gate"]) / (values["replica_nudged"] - values["replica"])
    if gms <= 0 or slope < 1:
        raise measure.MeasureError(f"follower figures out of range: gm + gmb {gms:.4g} S, gate-to-replica slope {slope:.4g}")
    gm = gms / slope
    low, high = WEIGHT_CODES
    weight = (values[f"out_code_{high}"] - values[f"out_code_{low}"]) / np.log(width(high, 0) / width(low, 0))

    frequency, (rep, fb) = table(folder / "loop_voltage.txt", 2)
    same, (current,) = table(folder / "loop_current.txt", 1)
    if len(same) != len(frequency) or not np.allclose(same, frequency):
        raise measure.MeasureError("the two loop runs differ in their frequencies")
    iforward = -current
    gain, ugb = loop_figures(frequency, -rep / fb, (1 - iforward) / iforward)

    frequency, responses = table(folder / "output.txt", 4)
    found = {"sink": values["sink"], "gm": gm, "gmb": gms - gm, "weight": float(weight), "gain": gain, "ugb": ugb,
             "offset": values["out"] - values["input"]}
    return found | gate_figures(frequency, *responses, gm, gms, gain, ugb)


# ----------------------------------------------------------------------------
# Gate driver from the pulse response
# ----------------------------------------------------------------------------

def cards(found):
    return " ".join(f"{name}={value:.8g}" for name, value in found.items())


def pulse_deck(setting, side, found):
    node, level, _ = INPUTS[side]
    return f"""* model pulse run, {SUBCIRCUITS[side]} at {setting.corner}
.option {corners.options()}
.temp {temperature(setting):g}
.model refbuf_model refbuf
Vvdda vdda 0 {setting.vdd}
V{node} {node} 0 {level}
N{side} vdda 0 {node} out refbuf_model {cards(found)}
{pulse_source("out")}
.control
tran 5p {PULSE_STOP:g}
wrdata model_pulse.txt v(out)
.endc
.end
"""


def pulse_error(reference, trial):
    """rms difference of two pulse responses in the window, each taken from its level just
    before the pulse."""
    start = PULSE[1]
    grid = start + np.linspace(*PULSE_WINDOW, 200)
    shapes = []
    for time, wave in (reference, trial):
        if time[0] > start - 0.1e-9 or time[-1] < grid[-1]:
            raise measure.MeasureError("a pulse run does not cover the window")
        shapes.append(np.interp(grid, time, wave) - np.interp(start - 0.1e-9, time, wave))
    return float(np.sqrt(np.mean((shapes[1] - shapes[0]) ** 2)))


def golden(cost, low, high, steps):
    """Minimum of a one-dimensional cost by golden-section search."""
    ratio = (np.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(d)
    return (a + b) / 2


def refine_drive(setting, side, found, folder):
    """The gate driver conductance that makes the model's response to the small pulse match the
    transistors' in the window. The AC fit sets the gate's capacitors, but its conductance comes
    out about a tenth high, and the output at the sampling instant follows the gate's recovery."""
    reference = waveform(folder / "pulse.txt")

    def cost(scale):
        trial = dict(found, gdrive=found["gdrive"] * scale)
        deck = folder / "model_pulse.sp"
        deck.write_text(pulse_deck(setting, side, trial))
        corners.ngspice(deck, folder)
        return pulse_error(reference, waveform(folder / "model_pulse.txt"))

    scale = golden(cost, *DRIVE_RANGE, DRIVE_STEPS)
    if not DRIVE_RANGE[0] * 1.01 < scale < DRIVE_RANGE[1] * 0.99:
        raise measure.MeasureError(f"the gate driver search ended at the edge of its range ({scale:.3f})")
    return dict(found, gdrive=found["gdrive"] * scale), found["gdrive"]


def block_run(setting, side):
    folder = setting.folder / f"model_block_{side}"
    folder.mkdir(exist_ok=True)
    deck = folder / "block.sp"
    deck.write_text(block_deck(setting, side))
    found = parameters(folder, corners.ngspice(deck, folder))
    return refine_drive(setting, side, found, folder)


# ----------------------------------------------------------------------------
# Transistors and model under the load
# ----------------------------------------------------------------------------

def loaded(setting, title, buffers):
    load, _ = bench.mdac_load(setting, WARMUP * bench.PERIOD, CYCLES, SEED)
    stop = (WARMUP + CYCLES + 0.5) * bench.PERIOD
    vectors = " ".join(SAVED)
    return f"""* model bench, {title} at {setting.corner}
{buffers}
{inputs()}
{taps()}
{load}
.control
save {vectors}
tran 20p {stop:.4e} 0 100p
write {title}.raw {vectors}
.endc
.end
"""


def transistors(setting):
    buffers = [setting.netlist(), f".include {TRIM_LINES}", supplies(setting), bias_block(["ib_refp", "ib_refn"])]
    for side in "pn":
        node = INPUTS[side][0]
        buffers.append(f"X{SUBCIRCUITS[side]} vdda 0 {BIAS_PINS[side]} {SINK_PINS[side]} {node} rep{side} rep{side} vref{side} "
                       f"{' '.join(lines_of(side))} {SUBCIRCUITS[side]}")
        buffers.append(f"XCw_vref{side} vref{side} 0 cparasitic c=200f")
        buffers.append(trim_lines(side, *CODES[side]))
    return loaded(setting, "transistors", "\n".join(buffers))


def model(setting, found):
    """Both buffers as model instances at the forced codes. The output wire load is part of the
    block runs' output capacitor, so it is not added again."""
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI} is missing: run make model")
    header = f".include {os.environ['SIGNOFF_HEADER']}" if setting.inside else corners.header(setting.corner)
    buffers = [header, supplies(setting), ".model refbuf_model refbuf"]
    for side in "pn":
        instance = dict(found[side], width=width(*CODES[side]))
        buffers.append(f"N{side} vdda 0 {INPUTS[side][0]} vref{side} refbuf_model {cards(instance)}")
    return loaded(setting, "model", "\n".join(buffers))


def errors(path, setting):
    """Sampling instants, Vrefp - Vrefn - 1 V there, and each output there."""
    time, waves = measure.read(path, SAVED)
    instants = measure.sampling_instants(time, waves["v(p2)"], 0.99 * setting.vdd, WARMUP * bench.PERIOD)
    if len(instants) != CYCLES:
        raise measure.MeasureError(f"{path.name}: {len(instants)} sampling instants, not {CYCLES}")
    sides = {name: measure.sample(time, waves[f"v(vref{name})"], instants) for name in "pn"}
    return instants, measure.reference_error(time, waves["v(vrefp)"], waves["v(vrefn)"], instants), sides


def agreement(model_values, transistor_values):
    """Worst difference between the two runs over the sampling instants, with its sign."""
    model_values, transistor_values = np.asarray(model_values), np.asarray(transistor_values)
    if len(model_values) != len(transistor_values):
        raise measure.MeasureError("the runs hold different numbers of instants")
    return measure.worst(model_values - transistor_values)[0]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

UNITS = {"sink": ("ma", 1e3), "gm": ("ms", 1e3), "gmb": ("ms", 1e3), "weight": ("mv", 1e3), "gain": ("db", None),
         "ugb": ("mhz", 1e-6), "offset": ("mv", 1e3), "share": ("pct", 1e2), "gdrive": ("ms", 1e3),
         "cgate": ("pf", 1e12), "cgs": ("pf", 1e12), "cout": ("pf", 1e12), "crep": ("pf", 1e12),
         "ccouple": ("ff", 1e15), "cgsrep": ("pf", 1e12)}


def report(found, fitted_drive, transistor_run, model_run):
    for side in "pn":
        for name, value in found[side].items():
            unit, scale = UNITS[name]
            shown_value = 20 * np.log10(value) if scale is None else value * scale
            print(f"{name}_{side}_{unit} = {shown_value:.5g}")
        print(f"gdrive_ac_{side}_ms = {fitted_drive[side] * 1e3:.5g}")
    (t_instants, t_errors, t_sides), (m_instants, m_errors, m_sides) = transistor_run, model_run
    if np.max(np.abs(t_instants - m_instants)) > 20e-12:
        raise measure.MeasureError("the sampling instants of the two runs differ")
    print("instant (ns)  transistors (mV)  model (mV)")
    for at, t_value, m_value in zip(t_instants, t_errors, m_errors):
        print(f"  {at * 1e9:7.2f} {t_value * 1e3:12.5f} {m_value * 1e3:12.5f}")
    print(f"error_transistor_mv = {abs(measure.worst(t_errors)[0]) * 1e3:.5f}")
    print(f"error_model_mv = {abs(measure.worst(m_errors)[0]) * 1e3:.5f}")
    for side in "pn":
        print(f"agree_{side}_mv = {abs(agreement(m_sides[side], t_sides[side])) * 1e3:.5f}")
    print(f"agree_mv = {abs(agreement(m_errors, t_errors)) * 1e3:.5f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
    setting = bench.Setting("model", args.corner)

    # The transistor run takes longest, so the block runs and the model share the other thread.
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor_job = pool.submit(setting.run, "transistors", transistors(setting))
        found, fitted_drive = {}, {}
        for side in "pn":
            found[side], fitted_drive[side] = block_run(setting, side)
        setting.run("model", model(setting, found))
        transistor_job.result()
    report(found, fitted_drive, errors(setting.folder / "transistors.raw", setting), errors(setting.folder / "model.raw", setting))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time at {setting.corner}: {used.ru_utime + used.ru_stime:.0f} s")
    setting.wall()


if __name__ == "__main__":
    main()
