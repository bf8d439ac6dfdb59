#!/usr/bin/env python3
# ============================================================================
# logic_flow.py -- refdrive_cal through the stock OpenROAD flow
# ============================================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "logic_flow"
STAGE = Path("ihp-sg13g2") / "refdrive_cal" / "base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
PLATFORM_DECK = FLOW_HOME / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
FILLED = RESULTS / "6_filled.gds"
FILLED_DRC = REPORTS / "6_filled_drc.lyrdb"

CORNER_LIBS = {
    "slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FINISH_COUNTS = ["max slew", "max fanout", "max cap", "setup", "hold"]

# Fill
SEAL = (39, 0)
FILL_LAYERS = {
    "Activ":     (1, 22),
    "GatPoly":   (5, 22),
    "Metal1":    (8, 22),
    "Metal2":    (10, 22),
    "Metal3":    (30, 22),
    "Metal4":    (50, 22),
    "Metal5":    (67, 22),
    "TopMetal1": (126, 22),
    "TopMetal2": (134, 22),
}
# Metal1 to Metal5 fill distances in um. Metal1 to Metal3 take the filler's
# floor of 0.42 (MnFil.b). Metal4 and Metal5 are nearly empty under the grid,
# and at 0.42 they would pass the 60 % global maximum.
FILL_DISTANCES = [0.42, 0.42, 0.42, 1.0, 1.0]
FILL_TABLES = ["activfiller", "gatpolyfiller", "metalnfiller", "topmetal1filler", "topmetal2filler", "offgrid"]
FILL_RULES = ["AFil.c", "GFil.d", "M1Fil.c", "M2Fil.c", "M3Fil.c", "M4Fil.c", "M5Fil.c", "TM1Fil.c", "TM2Fil.c"]


class FlowError(Exception):
    pass


def run(command, log, environment=None):
    with open(WORK / log, "w") as output:
        result = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = (WORK / log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode}, see {WORK / log}")


def flow(*targets):
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", "NUM_CORES=2", *targets]
    run(command, f"make_{'_'.join(targets) or 'finish'}.log", environment)


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source}: {name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{source}: {name} = {found[0]}, so no path was timed")
    return value


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def corner_timing(corner):
    environment = dict(os.environ, CORNER_LIB=str(CORNER_LIBS[corner]), RESULTS=str(RESULTS))
    log = f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "final_timing.tcl")],
        log, environment)
    text = read(WORK / log)
    return {name: figure(text, name, log) for name in ("setup_slack_ns", "hold_slack_ns", "antenna_nets")}


def route_markers(path):
    text = read(path)
    count = len(re.findall(r"^violation type: ", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError(f"{path}: no marker could be read")
    return count


def finish_markers(path):
    text = read(path)
    counts = {}
    for name in FINISH_COUNTS:
        found = re.findall(rf"^{name} violation count (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{path}: '{name} violation count' found {len(found)} times")
        counts[name] = int(found[0])
    return counts


def report_database(path):
    try:
        return ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from error


def rule_names(path):
    return {category.findtext("name", "").strip("'") for category in report_database(path).iter("category")}


def klayout_markers(path):
    # Density and coverage markers are printed apart, since they follow the fill
    database = report_database(path)
    descriptions = {}
    for category in database.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip("'")] = category.findtext("description", "")
    density = other = 0
    for item in database.iter("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in descriptions:
            raise FlowError(f"{path}: marker of unknown rule {rule!r}")
        text = descriptions[rule]
        if "density" in text or "coverage ratio" in text:
            density += 1
        else:
            other += 1
    return density, other


def worst(timing, name):
    return min(values[name] for values in timing.values())


def kit_densities(text, source):
    densities = {}
    for layer in FILL_LAYERS:
        found = re.findall(rf": {layer}\s+Density % =\s*([0-9.]+)%", text)
        if len(found) != 1:
            raise FlowError(f"{source}: the density of {layer} printed {len(found)} times")
        densities[layer] = float(found[0])
    return densities


def kit_verdict(name, code, markers):
    # run_drc.py exits 1 on markers and on failures alike
    if code not in (0, 1) or (code == 1) != (markers > 0):
        raise FlowError(f"{name}: run_drc.py exited with {code} on {markers} markers, see {WORK / (name + '.log')}")


# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

def metal_distances(text, distances):
    for layer, distance in enumerate(distances, 1):
        text, count = re.subn(rf"('distance_m{layer}' => )[0-9.]+", rf"\g<1>{distance}", text)
        if count != 1:
            raise FlowError(f"the Metal filler sets distance_m{layer} {count} times")
    return text


def filler_kit(folder):
    # filler.py takes its macros from $PDK_ROOT/$PDK. Batch mode skips the
    # dialog that sets the metal distances, so a run-time copy carries ours.
    source = KIT_KLAYOUT / "tech" / "macros"
    macros = folder / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "macros"
    macros.mkdir(parents=True)
    for area in ("ActGatP", "TopMetal"):
        shutil.copy(source / f"sg13g2_filler_{area}.lym", macros)
    text = read(source / "sg13g2_filler_Metal.lym")
    (macros / "sg13g2_filler_Metal.lym").write_text(metal_distances(text, FILL_DISTANCES))
    return folder


def frame(source, target):
    # The filler fills the holes of EdgeSeal, so a ring just outside the die
    # stands in for the chip's seal ring and is taken out again after the fill.
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    seal = layout.layer(*SEAL)
    if not top.begin_shapes_rec(seal).at_end():
        raise FlowError(f"{source} has EdgeSeal shapes of its own")
    die = top.bbox()
    micron = round(1 / layout.dbu)
    top.shapes(seal).insert(db.Region(die.enlarged(micron, micron)) - db.Region(die))
    layout.write(str(target))


def unframe(source, target):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    seal = layout.find_layer(*SEAL)
    if seal is None:
        raise FlowError(f"{source} has lost its EdgeSeal ring")
    layout.clear_layer(seal)
    empty = []
    for name, (layer, datatype) in FILL_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None or top.begin_shapes_rec(index).at_end():
            empty.append(name)
    if empty:
        raise FlowError(f"{source}: the filler placed nothing on {', '.join(empty)}")
    layout.write(str(target))


def fill():
    folder = WORK / "fill"
    kit = filler_kit(folder / "kit")
    framed = folder / "6_framed.gds"
    filled = folder / "6_framed_filled.gds"
    frame(RESULTS / "6_final.gds", framed)
    environment = dict(os.environ, PDK_ROOT=str(kit), PDK="ihp-sg13g2", KLAYOUT_PATH=str(KIT_KLAYOUT))
    run(["klayout", "-n", "sg13g2", "-zz", "-r", str(KIT_KLAYOUT / "tech" / "scripts" / "filler.py"),
         "-rd", f"output_file={filled}", str(framed)], "fill.log", environment)
    unframe(filled, FILLED)


def kit_drc(name, *options):
    folder = WORK / name
    command = [PYTHON, str(KIT_KLAYOUT / "tech" / "drc" / "run_drc.py"), f"--path={FILLED}",
               f"--run_dir={folder}", "--mp=1", "--density_thr=1", *options]
    with open(WORK / f"{name}.log", "w") as output:
        code = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT).returncode
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"{name}: {len(reports)} result databases in {folder}, see {WORK / (name + '.log')}")
    markers = sum(klayout_markers(reports[0]))
    kit_verdict(name, code, markers)
    return reports[0], markers


def kit_checks():
    _, density = kit_drc("kit_density", "--density_only")
    densities = kit_densities(read(WORK / "kit_density.log"), WORK / "kit_density.log")
    report, markers = kit_drc("kit_fill", *(f"--table={table}" for table in FILL_TABLES))
    missing = [rule for rule in FILL_RULES if rule not in rule_names(report)]
    if missing:
        raise FlowError(f"{report}: no rule {', '.join(missing)}")
    return density, densities, markers


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    if not shutil.which("openroad") or not shutil.which("klayout") or not (FLOW_HOME / "Makefile").is_file():
        raise FlowError("openroad, klayout or the flow in FLOW_HOME is missing")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    start = time.monotonic()
    flow()
    flow_seconds = time.monotonic() - start

    fill()
    kit_density, densities, fill_markers = kit_checks()
    run(["klayout", "-zz", "-rd", f"in_gds={FILLED}", "-rd", f"report_file={FILLED_DRC}",
         "-r", str(PLATFORM_DECK)], "drc_filled.log")

    timing = {corner: corner_timing(corner) for corner in CORNER_LIBS}
    metrics = json.loads(read(LOGS / "6_report.json"))
    route = route_markers(REPORTS / "5_route_drc.rpt")
    finish = finish_markers(REPORTS / "6_finish.rpt")
    density, deck = klayout_markers(FILLED_DRC)
    antennas = int(max(values["antenna_nets"] for values in timing.values()))

    for corner, values in timing.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_drc_markers = {route}")
    print(f"antenna_nets = {antennas}")
    for name, count in finish.items():
        print(f"{name.replace(' ', '_')}_violations = {count}")
    print(f"klayout_markers = {deck}")
    print(f"density_markers = {density}")
    print(f"kit_density_markers = {kit_density}")
    print(f"fill_rule_markers = {fill_markers}")
    for layer, value in densities.items():
        print(f"density_{layer.lower()}_pct = {value:.2f}")
    print(f"cells = {metrics['finish__design__instance__count__stdcell']}")
    print(f"core_area_um2 = {metrics['finish__design__core__area']:.1f}")
    print(f"flow_minutes = {flow_seconds / 60:.2f}")

    print(f"setup_slack_ns = {worst(timing, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(timing, 'hold_slack_ns'):.4f}")
    print(f"violations = {route + antennas + sum(finish.values()) + deck + density + kit_density + fill_markers}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, KeyError, ValueError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
