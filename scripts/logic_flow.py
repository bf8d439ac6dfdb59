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

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "logic_flow"
STAGE = Path("ihp-sg13g2") / "refdrive_cal" / "base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"

CORNER_LIBS = {
    "slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FINISH_COUNTS = ["max slew", "max fanout", "max cap", "setup", "hold"]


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


def klayout_markers(path):
    # The global density rules concern the whole chip and its fill, so their
    # markers are counted apart from the others.
    try:
        database = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from error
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


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    if not shutil.which("openroad") or not (FLOW_HOME / "Makefile").is_file():
        raise FlowError("openroad or the flow in FLOW_HOME is missing")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    start = time.monotonic()
    flow()
    flow_seconds = time.monotonic() - start
    flow("drc")

    timing = {corner: corner_timing(corner) for corner in CORNER_LIBS}
    metrics = json.loads(read(LOGS / "6_report.json"))
    route = route_markers(REPORTS / "5_route_drc.rpt")
    finish = finish_markers(REPORTS / "6_finish.rpt")
    density, deck = klayout_markers(REPORTS / "6_drc.lyrdb")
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
    print(f"cells = {metrics['finish__design__instance__count__stdcell']}")
    print(f"core_area_um2 = {metrics['finish__design__core__area']:.1f}")
    print(f"flow_minutes = {flow_seconds / 60:.2f}")

    print(f"setup_slack_ns = {worst(timing, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(timing, 'hold_slack_ns'):.4f}")
    print(f"violations = {route + antennas + sum(finish.values()) + deck}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
