# ============================================================================
# bench.py -- whole-circuit decks for the top and cal benches
# ============================================================================
import os
import time as clock
from pathlib import Path

import numpy as np

from refdrive import corners

ROOT = corners.ROOT
PERIOD = 10e-9
EDGE = 100e-12
RESET_RELEASE = 200e-9
PHASE2_START = 5.2e-9                       # MDAC phase 2 closes this far into each cycle
STDCELLS = corners.PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
COSIM = ROOT / "build" / "cosim" / "refdrive_cal.so"
EXTRACTED = ROOT / "build" / "extracted" / "refbuf_core_merged.spice"
FINGERS = ROOT / "build" / "extracted" / "refbuf_core.spice"
PARENTS = [ROOT / "circuits" / f"{name}.sp" for name in ("refbuf_p", "refbuf_n", "refdrive_analog")]
SIDES = [16.3e-6, 11.5e-6] + [8.1e-6] * 7          # 0.4, 0.2, then 0.1 pF per side
SWITCHES = [(20e-6, 40e-6), (10e-6, 20e-6)] + [(6e-6, 12e-6)] * 7

# Flip-around amplifier of the amplifier load variant, one per stage side: Cf
# equal to Cs, a top-plate parasitic of a quarter of Cs (input pair and
# wiring), and a one-pole transconductance sized so that the closed loop
# settles with a 0.45 ns time constant on its output load, about 10 time
# constants in the 4.4 ns phase for 12 bits. The output load is the next
# stage's Cs and Cf with its comparator and CMFB caps, and the 3-bit stage's
# six comparator caps after stage 9.
SAMPLING   = [0.4e-12, 0.2e-12] + [0.1e-12] * 7
PARASITIC  = 0.25
SETTLING   = 0.45e-9
OPEN_GAIN  = 1e4
NEXT_CAPS  = 0.03e-12
FLASH_CAPS = 0.12e-12

# KLU in the whole-circuit decks: 11 % less time than the default sparse solver on
# top's calibration and load runs, with the same codes and errors to 1e-8 mV. It
# stays out of the shared options, because it breaks .noise.
SOLVER = ".option klu\n"


class Setting:
    """Corner, run folder and the netlist files of one bench run, inside signoff or by hand."""

    def __init__(self, bench, corner=None):
        self.inside = "SIGNOFF_HEADER" in os.environ
        self.corner = os.environ.get("SIGNOFF_CORNER") if self.inside else (corner or "typ")
        if self.inside:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ["SIGNOFF_VDDD"])
        else:
            values = corners.corners()[self.corner]
            self.vdd, self.vddd = float(values["vdd"]), float(values["params"]["vddd"])
        self.folder = Path(os.environ["SIGNOFF_DIR"]) if self.inside else ROOT / "build" / "run" / bench / self.corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.started = clock.monotonic()

    def netlist(self, seed=None, own=(), fingers=False):
        """Models and cells. With a seed, the models carry mismatch drawn from that seed: signoff
        gives mismatch only to rows with samples, and one sample of a whole calibration is all
        that a chosen-seed run needs. Inside signoff, the blocks named in own come from their
        schematics instead of signoff's netlist, which must then leave them out. With fingers,
        the drawn core is Magic's netlist of one device per finger, which signoff's netlist must
        leave out too."""
        core = [FINGERS] if fingers else []
        if fingers and not FINGERS.is_file():
            raise FileNotFoundError(f"{FINGERS} is missing: run make extracted")
        if self.inside:
            header = corners.header(self.corner, seed) if seed else f".include {os.environ['SIGNOFF_HEADER']}\n"
            files = [ROOT / "circuits" / f"{name}.sp" for name in own] + core + PARENTS
            return header + f".include {os.environ['SIGNOFF_NETLIST']}\n" + "".join(f".include {path}\n" for path in files)
        # By hand, the drawn core as make extracted leaves it, except for the blocks named in own
        cells = [path for path in sorted((ROOT / "circuits").glob("*.sp")) if path.stem != "refbuf_core"]
        if "refbuf_core" in own:
            cells.append(ROOT / "circuits" / "refbuf_core.sp")
        elif fingers:
            cells += core
        elif EXTRACTED.is_file():
            cells.append(EXTRACTED)
        else:
            raise FileNotFoundError(f"{EXTRACTED} is missing: run make extracted")
        return corners.header(self.corner, seed) + f".include {STDCELLS}\n" + "".join(f".include {path}\n" for path in cells)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        return corners.ngspice(deck, self.folder)

    def wall(self):
        print(f"wall time at {self.corner}: {clock.monotonic() - self.started:.0f} s")


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{t:.5e} {v:.6g}" for t, v in points)


def pulses(windows, high, low=0.0):
    """PWL points of a signal that is high in each (start, stop) window, with EDGE ramps.
    A window that starts at zero is high from the first instant."""
    points = [(0.0, low)]
    for start, stop in windows:
        if start <= 0.0:
            points = [(0.0, high)]
        else:
            points += [(start, low), (start + EDGE, high)]
        points += [(stop, high), (stop + EDGE, low)]
    return points


def supplies(setting, vdda=None):
    """Sources of the whole-circuit decks. vdda may replace the DC value of the VDDA source, for
    example by a PWL waveform."""
    return f"""
* supplies, bandgap, bias and clock through their source impedances
Vvdda  vdda_src 0 {vdda or setting.vdd}
Rvdda  vdda_src vdda 0.2
Vvddd  vddd_src 0 {setting.vddd}
Rvddd  vddd_src vddd 1
Vref   vref_src 0 1.2
Rref   vref_src vref_in 1k
Ibias  vdda ibias 10u
Rbias  vdda ibias 10meg
Vclk   clk_src 0 pulse(0 {setting.vddd} {PERIOD / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rclk   clk_src clk 50
Vrst   rst_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE} {setting.vddd})
Rrst   rst_src rst_n 50
"""


def trim_lines(side):
    """The 20 trim lines of one buffer: 15 thermometer units, 4 low bits, the half cell."""
    return [f"unit{side}{k}" for k in range(15)] + [f"low{side}{k}" for k in range(4)] + [f"half{side}"]


def line_levels(side, code, half):
    """Logic level of each trim line of one buffer for a code and half bit."""
    levels = {f"unit{side}{k}": int(k < code >> 4) for k in range(15)}
    levels |= {f"low{side}{k}": (code >> k) & 1 for k in range(4)}
    levels[f"half{side}"] = half
    return levels


def code_of(side, levels):
    """Code and half bit of one buffer from the logic levels of its trim lines."""
    units = [levels[f"unit{side}{k}"] for k in range(15)]
    if units != sorted(units, reverse=True):
        raise ValueError(f"the units of buffer {side} are not a thermometer code: {units}")
    code = 16 * sum(units) + sum(levels[f"low{side}{k}"] << k for k in range(4))
    return code, levels[f"half{side}"]


TRIMS = trim_lines("p") + trim_lines("n")


def held(setting, codes, controls=None):
    """The analog top with its trim lines held at the codes from VDDD sources through 1 kOhm, as the
    logic holds them after READY, and the comparator powered down. controls may give the comparator's
    lines other sources, by node."""
    nodes = {"pre": 0, "sel": 0, "swap": 0, "stb": 0, "pd": 1}
    for side in "pn":
        nodes |= line_levels(side, *codes[side])
    sources = {node: f"{level * setting.vddd}" for node, level in nodes.items()} | (controls or {})
    lines = ["* trim lines held at the calibrated codes, comparator " + ("lines driven" if controls else "powered down")]
    for node, value in sources.items():
        lines += [f"V{node} {node}_src 0 {value}", f"R{node} {node}_src {node} 1k"]
    lines.append("Xdut vdda vddd 0 vref_in ibias vrefp vrefn vc1p vcm vc1n vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5")
    lines.append(f"+ {' '.join(TRIMS)} pre sel swap stb pd cmp refdrive_analog")
    return "\n".join(lines) + "\n"


def dut():
    trims = " ".join(TRIMS)
    return f"""
* reference driver and its calibration logic
Xdut vdda vddd 0 vref_in ibias vrefp vrefn vc1p vcm vc1n vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5
+ {trims} pre sel swap stb pd cmp refdrive_analog
Xcal vddd 0 clk rst_n cmp {trims} pre sel swap stb pd ready refdrive_cal
.model refdrive_cal_logic d_cosim simulation="{COSIM}"
"""


# ----------------------------------------------------------------------------
# MDAC load
# ----------------------------------------------------------------------------

def draw_load(start, cycles, seed):
    """Seeded stage codes for the loaded cycles and stage inputs for every cycle from time zero."""
    rng = np.random.default_rng(seed)
    before = int(round(start / PERIOD))
    codes = rng.integers(-1, 2, size=(9, cycles))
    inputs = rng.uniform(0.5, 1.5, size=(10, 2, before + cycles))
    return before, codes, inputs


def mdac_load(setting, start, cycles, seed, stage="mdac_stage", drawn=None):
    """Nine sampling networks and the last stage. Phase 1, phase 2 and the comparator caps run
    from time zero; the reference switches close only in the cycles from start on. The stage
    subcircuit may be the amplifier variant, and drawn may give the codes and inputs."""
    before, codes, inputs = drawn or draw_load(start, cycles, seed)
    total = before + codes.shape[1]
    cycle_starts = PERIOD * np.arange(total)

    # Phase 1 is closed at time zero, so that every sampling cap has a DC path.
    phase1 = [(0.0, 4.6e-9)] + [(t + 0.2e-9, t + 4.6e-9) for t in cycle_starts[1:]]
    phase2 = [(t + PHASE2_START, t + 9.6e-9) for t in cycle_starts]
    loaded = phase2[before:]
    vdd = setting.vdd
    lines = [f".include {ROOT / 'benches' / 'mdac_load.sp'}"]
    if stage != "mdac_stage":
        lines.append(f".include {ROOT / 'benches' / (stage + '.sp')}")
    lines.append("* MDAC clocks from time zero")
    for name, windows in (("p1", phase1), ("p2", phase2)):
        lines.append(f"V{name} {name}_src 0 pwl({pwl(pulses(windows, vdd))})")
        lines.append(f"R{name} {name}_src {name} 20")
        lines.append(f"V{name}b {name}b_src 0 pwl({pwl(pulses(windows, 0.0, vdd))})")
        lines.append(f"R{name}b {name}b_src {name}b 20")
    lines.append("Vcmx cmx_src 0 1.0\nRcmx cmx_src vcmx 10")
    for index in range(10):
        for side, name in enumerate(("p", "n")):
            # Each residue settles during phase 1, then is held while the stage samples it.
            points = [(0.0, 1.0)] + [(t + 0.1e-9, level) for t, level in zip(cycle_starts[1:], inputs[index, side, 1:])]
            points = [(0.0, inputs[index, side, 0])] + [q for (t, level) in points[1:] for q in ((t - 0.2e-9, None), (t, level))]
            points = _hold(points)
            lines.append(f"Vin{index}{name} in{index}{name}_src 0 pwl({pwl(points)})")
            lines.append(f"Rin{index}{name} in{index}{name}_src in{index}{name} 50")
    for index in range(9):
        controls = []
        for label, value in (("up", 1), ("dn", -1), ("md", 0)):
            windows = [w for w, code in zip(loaded, codes[index]) if code == value]
            lines.append(f"V{label}{index} {label}{index}_src 0 pwl({pwl(pulses(windows, vdd))})")
            lines.append(f"R{label}{index} {label}{index}_src {label}{index} 20")
            lines.append(f"V{label}{index}b {label}{index}b_src 0 pwl({pwl(pulses(windows, 0.0, vdd))})")
            lines.append(f"R{label}{index}b {label}{index}b_src {label}{index}b 20")
            controls += [f"{label}{index}", f"{label}{index}b"]
        wn, wp = SWITCHES[index]
        sizes = f"side={SIDES[index]:.3g} wn={wn:.3g} wp={wp:.3g}"
        if stage != "mdac_stage":
            sizes += " " + amplifier_cards(index, vdd)
        lines.append(f"Xstage{index} vdda 0 vrefp vrefn vcmx vc1p vcm vc1n in{index}p in{index}n p1 p1b p2 p2b "
                     f"{' '.join(controls)} {stage} {sizes}")
    lines.append("Xflash vdda 0 vl3_0 vl3_1 vl3_2 vl3_3 vl3_4 vl3_5 in9p p1 p1b p2 p2b flash3_load")
    return "\n".join(lines) + "\n", loaded


def amplifier_cards(index, vdd):
    """Parameters of one stage's flip-around amplifier: Cp, the output load, gm and the output
    resistance that gives the open-loop gain."""
    sampling = SAMPLING[index]
    parasitic = PARASITIC * sampling
    load = 2 * SAMPLING[index + 1] + NEXT_CAPS if index < 8 else FLASH_CAPS
    feedback = sampling / (2 * sampling + parasitic)
    effective = load + sampling * (sampling + parasitic) / (2 * sampling + parasitic)
    gm = effective / (feedback * SETTLING)
    return f"cp={parasitic:.4g} cl={load:.4g} gm={gm:.4g} ro={OPEN_GAIN / gm:.4g} vdd={vdd:g}"


def _hold(points):
    """Replace the None placeholders by the level held before each step."""
    held, out = points[0][1], []
    for t, level in points:
        if level is None:
            out.append((t, held))
        else:
            out.append((t, level))
            held = level
    return out
