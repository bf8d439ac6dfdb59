#!/usr/bin/env python3
# ============================================================================
# datasheet.py -- datasheet and its curves from a sign-off run
# ============================================================================
import argparse
import csv
import fnmatch
import io
import json
import math
import os
import re
import shutil
import string
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path
from types import SimpleNamespace

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from refdrive import measure, top  # noqa: E402

TEMPLATE = Path(__file__).with_name("datasheet_template.rst")
CONFIG = "refdrive"
CORNERS = ("typ", "slow", "fast")
DPI = 100
COLOURS = {"typ": "C0", "slow": "C2", "fast": "C3"}

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|not measured)(?: on the (?:schematic|extracted layout|layout|model))?( \(stretch\))?")
LIMIT = re.compile(r"(?:at least ([^\s,]+))?(?:, )?(?:at most ([^\s,]+))?")
WHERE = re.compile(r"(?P<corner>\w+)(?P<changes>(?: [A-Za-z_]\w*=\S+)*)(?: sample (?P<sample>\d+))?(?:, (?P<statistic>.+))?")

# Netlist of each bench. Every bench that holds refbuf_core simulates its
# extraction in both buffers, except offset, which keeps the schematic core.
VIEWS = {
    "extracted core": ["top", "cal", "cal_seed", "trim", "trim_settle", "trim_carry", "trim_drift", "supply", "vrefp_loop", "vrefn_loop",
                       "psrr", "environment", "steady", "finish"],
    "extracted core, one device per finger": ["drift_mismatch"],
    "model and extracted core": ["model"],
    "model": ["model_long"],
    "schematic": ["offset", "chain", "r2_taps", "opamp_a_loop", "level_loop", "comparator_noise", "k_lock", "k_lock_loop"],
    "RTL": ["logic_sim"],
    "routed logic": ["logic_flow"],
}
VIEW = {bench: view for view, benches in VIEWS.items() for bench in benches}

DRIFT_NAMES = [
    "offset_p_forced_mv", "offset_n_forced_mv",
    "drift_cold_to_hot_forced_mv", "drift_cold_to_hot_mirrored_mv",
    "drift_hot_to_cold_forced_mv", "drift_hot_to_cold_mirrored_mv",
    "drift_error_mv",
]
MISMATCH_NAMES = ["move_p_cold_to_hot_mv", "move_n_cold_to_hot_mv", "move_cold_to_hot_mv", "move_hot_to_cold_mv", "move_mv"]
SHIFT_NAMES = ["shift_p_mv", "shift_n_mv", "shift_difference_mv"]
SHIFT_ROWS = ["idle_shift_p", "idle_shift_n"]
SUPPLY_KINDS = {"load": "over the load cycles", "cal": "during calibration", "held": "at code 128 with the comparator off"}
LOOPS = [("opamp_a_loop", "Op-amp A around R1"), ("vrefp_loop", "Vrefp buffer"), ("vrefn_loop", "Vrefn buffer")]
PSRR_TRANSFERS = [("p", "VREFP"), ("n", "VREFN"), ("diff", "VREFP - VREFN")]
PSRR_MHZ = [1, 10, 100]
PRODUCT_ROWS = ["ref_error", "amp_load_error", "aggressor_error"]
PSRR_NAMES = ([f"psrr_{side}_{mhz}meg_db" for side, _ in PSRR_TRANSFERS for mhz in PSRR_MHZ]
              + ["psrr_diff_worst_db", "psrr_diff_worst_mhz"])


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} is missing: {path}")
    return path


def split_row(line):
    """Cells of one Markdown table line, where a pipe inside a cell is escaped."""
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")) or text.endswith("\\|"):
        raise ValueError("a table line must start and end with |")
    cells = re.split(r"(?<!\\)\|", text[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not a finite number")
    return value


def place(where, source="values.csv"):
    """Corner, temperature and the rest of a Where such as 'typ', 'typ temp=-40' or 'typ, sigma of 30 samples'."""
    match = WHERE.fullmatch(where)
    if not match or match["corner"] not in CORNERS:
        raise DatasheetError(f"{source}: {where!r} is no corner of {', '.join(CORNERS)} with its conditions")
    changes = {}
    for change in match["changes"].split():
        name, _, value = change.partition("=")
        changes[name] = number(value, f"{source}, {where!r}")
    return SimpleNamespace(corner=match["corner"], temp=changes.pop("temp", None), changes=changes,
                           sample=match["sample"], statistic=match["statistic"])


def conditions(spot):
    """The conditions of a place beyond its corner, as the text gives them."""
    parts = [f"{spot.temp:g} C"] if spot.temp is not None else []
    parts += [f"{name}={value:g}" for name, value in spot.changes.items()]
    return ", ".join(parts)


def where_text(where):
    if not where:
        return ""
    spot = place(where)
    extra = conditions(spot)
    return (spot.corner + (f" at {extra}" if extra else "") + (f", sample {spot.sample}" if spot.sample else "")
            + (f", {spot.statistic}" if spot.statistic else ""))


def parse_table(text, source="table.md"):
    """Rows of signoff's spec/table.md as dicts of its columns, with Worst, Least and Greatest as floats or None."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{source} holds no rows")
    try:
        header = split_row(lines[0])
        rule = split_row(lines[1])
    except ValueError as error:
        raise DatasheetError(f"{source}, line 1 or 2: {error}") from None
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{source}: columns {header}, not {TABLE_COLUMNS}")
    if len(rule) != len(TABLE_COLUMNS) or not all(re.fullmatch(r":?-{3,}:?", cell) for cell in rule):
        raise DatasheetError(f"{source}, line 2: not the rule under the header")

    rows = []
    for number_of_line, line in enumerate(lines[2:], start=3):
        where = f"{source}, line {number_of_line}"
        try:
            cells = split_row(line)
        except ValueError as error:
            raise DatasheetError(f"{where}: {error}") from None
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{where}: {len(cells)} cells, not {len(TABLE_COLUMNS)}")
        row = dict(zip(TABLE_COLUMNS, cells))
        if not row["Row"] or not row["Unit"]:
            raise DatasheetError(f"{where}: a row needs its text and unit")
        match = LIMIT.fullmatch(row["Limit"])
        if not row["Limit"] or not match or not any(match.groups()):
            raise DatasheetError(f"{where}: limit {row['Limit']!r} is not 'at least' or 'at most'")
        row["min"], row["max"] = (number(bound, where) if bound is not None else None for bound in match.groups())
        status = STATUS.fullmatch(row["Status"])
        if not status:
            raise DatasheetError(f"{where}: status {row['Status']!r} is not one that signoff writes")
        row["result"], row["stretch"] = status.group(1), bool(status.group(2))
        for column in ("Worst", "Least", "Greatest"):
            row[column] = number(row[column], f"{where}, {column}") if row[column] else None
        measured = row["result"] != "not measured"
        if measured != (row["Worst"] is not None) or measured != bool(row["Where"]):
            raise DatasheetError(f"{where}: status {row['Status']!r} does not fit its figure and corner")
        if measured:
            place(row["Where"], where)
        rows.append(row)
    return rows


def parse_values(text, source="values.csv"):
    """Figures of signoff's spec/values.csv: (row, where, value, unit) for every line."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_COLUMNS:
        raise DatasheetError(f"{source}: columns {header}, not {VALUES_COLUMNS}")
    values = []
    for index, cells in enumerate(reader, start=2):
        if len(cells) != len(VALUES_COLUMNS) or not all(cells[:4]):
            raise DatasheetError(f"{source}, line {index}: {cells} is not a whole line")
        place(cells[1], f"{source}, line {index}")
        values.append((cells[0], cells[1], number(cells[2], f"{source}, line {index}"), cells[3]))
    if not values:
        raise DatasheetError(f"{source} holds no figures")
    return values


def parse_pending(text, config=CONFIG):
    """Signoff items of the pending list as (check, item, reason); the project's own rows are left out."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if ":" not in key:
            continue
        name, _, rest = key.partition(":")
        if not fnmatch.fnmatch(config, name):
            continue
        check, _, item = rest.partition(":")
        if not check or not reason.strip():
            raise DatasheetError(f"pending row {key!r} has no check or no reason")
        found.append((check, item, reason.strip()))
    return found


def printed_figures(text, source):
    """The 'name = number' lines of a bench log."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = number(match.group(2), f"{source}, {match.group(1)}")
    return figures


def parse_curve(text, columns, source):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = text.splitlines()
    if not lines or lines[0].split() != columns:
        raise DatasheetError(f"{source}: columns {lines[0].split() if lines else []}, not {columns}")
    try:
        data = np.array([[float(cell) for cell in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise DatasheetError(f"{source}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{source} holds no whole curve")
    return {name: data[:, index] for index, name in enumerate(columns)}


# ----------------------------------------------------------------------------
# The run
# ----------------------------------------------------------------------------

def commit_of(folder, clone):
    """Commit of a run: its own record if it holds one, else the clone that made it."""
    record = Path(folder) / "commit"
    if record.is_file():
        commit = record.read_text().split()
        if not commit:
            raise DatasheetError(f"{record} is empty")
        return commit[0]
    done = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"no commit for the run in {folder}: {clone} is no git clone ({done.stderr.strip()})")
    changed = subprocess.run(["git", "-C", str(clone), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with local changes" if changed else "")


def configuration(clone):
    """Rows, benches and corners of the run's own configuration and the locked file that it includes."""
    path = need(Path(clone) / "signoff" / f"{CONFIG}.toml", "the sign-off configuration")
    own = tomllib.loads(path.read_text())
    locked = tomllib.loads(need(Path(clone) / own["include"], "the locked limits file").read_text())
    specs = locked.get("spec", []) + own.get("spec", [])
    return SimpleNamespace(specs=specs, corners={corner["name"]: corner for corner in locked["corner"]})


def match_rows(rows, specs):
    """Give each table row its name and bench by its text, which is the row's about."""
    by_about = {}
    for spec in specs:
        by_about.setdefault(spec["about"], []).append(spec)
    for row in rows:
        found = by_about.get(row["Row"], [])
        if len(found) != 1:
            raise DatasheetError(f"table row {row['Row'][:60]!r} matches {len(found)} rows of the configuration")
        row["name"] = found[0]["name"]
        row["bench"] = found[0]["figure"].split(".")[0]
        if row["bench"] not in VIEW:
            raise DatasheetError(f"bench {row['bench']} of row {row['name']} has no view in scripts/datasheet.py")
        row["view"] = VIEW[row["bench"]]
    missing = {spec["name"] for spec in specs} - {row["name"] for row in rows}
    if missing:
        raise DatasheetError(f"rows of the configuration missing from the table: {', '.join(sorted(missing))}")
    return rows


class Run:
    """A finished sign-off run: its folder, the clone that made it and what it wrote."""

    def __init__(self, folder, curves=None, clone=None):
        self.folder = Path(folder).resolve()
        if not self.folder.is_dir():
            raise DatasheetError(f"no run folder {self.folder}")
        self.clone = Path(clone).resolve() if clone else self.folder.parents[2]
        self.commit = commit_of(self.folder, self.clone)
        self.curves = Path(curves).resolve() if curves else self.folder
        self.curves_commit = self.commit if self.curves == self.folder else commit_of(self.curves, self.curves.parents[2])
        self.config = configuration(self.clone)

        report = json.loads(need(self.folder / "report.json", "the run's report").read_text())
        self.verdict = report.get("verdict")
        if not self.verdict:
            raise DatasheetError(f"{self.folder / 'report.json'} holds no verdict")
        spec = self.folder / "spec"
        self.rows = match_rows(parse_table(need(spec / "table.md", "the run's table").read_text()), self.config.specs)
        self.values = parse_values(need(spec / "values.csv", "the run's figures").read_text())
        self.pending = parse_pending(need(self.clone / "signoff" / "pending", "the pending list").read_text())

    def bench(self, name, corner, curves=False):
        folder = (self.curves if curves else self.folder) / "spec" / name / corner
        if not folder.is_dir():
            raise DatasheetError(f"no run of {name} at {corner} in {folder.parent.parent.parent}")
        return folder

    def named(self, curves=False):
        """The run as the text names it. Folders of signoff sim runs hold no report."""
        if not curves or self.curves == self.folder:
            return f"signoff run of {self.commit}"
        kind = "signoff run" if (self.curves / "report.json").is_file() else "signoff sim runs"
        return f"{kind} of {self.curves_commit}"


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def save(figure, path, source):
    figure.text(0.995, 0.004, f"scripts/datasheet.py, {source}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/datasheet.py", "Description": f"Generated by scripts/datasheet.py: {source}"})
    plt.close(figure)


def sampling_curves(run, path):
    """Vrefp - Vrefn around the first sampling instants at each corner, and the error at all 64."""
    limit = limit_of(run, "ref_error", "max")
    figure, axes = plt.subplots(len(CORNERS) + 1, 1, figsize=(7, 8.4))
    errors = {}
    for axis, corner in zip(axes, CORNERS):
        folder = run.bench("top", corner)
        setting = SimpleNamespace(vdd=float(run.config.corners[corner]["vdd"]))
        parts = []
        for part in range(top.PARTS):
            raw = need(folder / f"top_{part}.raw", "a raw file of the top bench")
            try:
                figures, (time, waves, instants) = top.part_figures(setting, raw)
            except measure.MeasureError as error:
                raise DatasheetError(f"top at {corner}: {error}") from None
            parts.append(figures["errors"])
            if part == 0:
                difference = (waves["v(vrefp)"] - waves["v(vrefn)"] - measure.TARGET) * 1e3
                window = (time >= instants[0] - 12e-9) & (time <= instants[4] + 2e-9)
                axis.plot(time[window] * 1e9, difference[window], lw=0.8, color=COLOURS[corner])
                axis.plot(instants[:5] * 1e9, figures["errors"][:5] * 1e3, "o", ms=4, color="k", label="sampling instants")
        errors[corner] = np.concatenate(parts) * 1e3
        if len(errors[corner]) != top.CYCLES:
            raise DatasheetError(f"top at {corner}: {len(errors[corner])} sampling instants, not {top.CYCLES}")
        axis.axhspan(-limit, limit, color="C2", alpha=0.15, label=f"within {limit:g} mV")
        axis.set_ylim(-3, 3)
        axis.set_ylabel("mV")
        axis.set_title(f"Vrefp - Vrefn - 1 V, first load cycles, {corner}", fontsize=9)
    axes[0].legend(loc="lower right", fontsize=7)
    axes[-2].set_xlabel("time (ns)")

    for corner in CORNERS:
        axes[-1].plot(np.arange(top.CYCLES), errors[corner], "o-", ms=2.5, lw=0.6, color=COLOURS[corner], label=corner)
    axes[-1].axhline(limit, color="k", lw=0.7)
    axes[-1].axhline(-limit, color="k", lw=0.7)
    axes[-1].set_xlabel("MDAC cycle")
    axes[-1].set_ylabel("error at instant (mV)")
    axes[-1].legend(fontsize=7, ncols=3)
    figure.tight_layout(rect=(0, 0.015, 1, 1))
    save(figure, path, f"{run.named()}, top bench at {', '.join(CORNERS)}")


def trim_curves(run, path):
    """Output against its target over the 256 codes of both buffers, and the step at each code."""
    figure, (transfer, steps) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for corner in CORNERS:
        source = run.bench("trim", corner, curves=True) / "trim_transfer.txt"
        curve = parse_curve(need(source, "the trim transfer").read_text(), ["code", "transfer_p", "transfer_n"], source)
        if not np.array_equal(curve["code"], np.arange(256)):
            raise DatasheetError(f"{source} does not hold codes 0 to 255")
        for side, style in (("p", "-"), ("n", "--")):
            label = f"Vref{side}, {corner}"
            transfer.plot(curve["code"], curve[f"transfer_{side}"], style, lw=0.9, color=COLOURS[corner], label=label)
            steps.plot(curve["code"][1:], np.diff(curve[f"transfer_{side}"]), style, lw=0.6, color=COLOURS[corner], label=label)
    transfer.set_ylabel("output - target (mV)")
    transfer.set_title("Trim transfer at DC, half cell off", fontsize=9)
    transfer.legend(fontsize=7, ncols=3)
    steps.axhline(0.25, color="k", lw=0.7)
    steps.set_ylabel("step (mV)")
    steps.set_xlabel("code")
    figure.tight_layout(rect=(0, 0.015, 1, 1))
    save(figure, path, f"{run.named(curves=True)}, trim bench at {', '.join(CORNERS)}")


def loop_curves(run, path):
    """Loop gain and phase of the three loops at each corner."""
    figure, axes = plt.subplots(2, len(LOOPS), figsize=(9, 5.2), sharex="col")
    for column, (bench, title) in enumerate(LOOPS):
        gain, phase = axes[0][column], axes[1][column]
        for corner in CORNERS:
            source = run.bench(bench, corner, curves=True) / f"{bench}_gain.txt"
            curve = parse_curve(need(source, "a loop gain").read_text(), ["frequency", "tdb", "tph"], source)
            gain.semilogx(curve["frequency"], curve["tdb"], lw=0.9, color=COLOURS[corner], label=corner)
            phase.semilogx(curve["frequency"], curve["tph"], lw=0.9, color=COLOURS[corner], label=corner)
        gain.axhline(0, color="k", lw=0.6)
        phase.axhline(-120, color="k", lw=0.6, ls=":")
        phase.set_ylim(-300, 10)
        gain.set_title(title, fontsize=9)
        phase.set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("phase (deg)")
    axes[0][0].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, path, f"{run.named(curves=True)}, loop benches at {', '.join(CORNERS)}")


def psrr_runs(run):
    """Folders of the psrr bench at every corner, and whether they are the curve runs'."""
    # The bench is newer than some sign-off runs, which then take it from the
    # runs named with --curves.
    for curves in (False, True):
        try:
            return curves, {corner: run.bench("psrr", corner, curves=curves) for corner in CORNERS}
        except DatasheetError:
            continue
    places = {str(run.folder)} | {str(run.curves)}
    raise DatasheetError(f"no run of psrr at every corner of {', '.join(CORNERS)} in {' or '.join(sorted(places))}")


def psrr_curves(run, path):
    """Transfer from VDDA to each reference and to their difference at every corner."""
    curves, folders = psrr_runs(run)
    figure, axes = plt.subplots(len(PSRR_TRANSFERS), 1, figsize=(7, 7.2), sharex=True)
    for corner in CORNERS:
        source = folders[corner] / "psrr_curves.txt"
        curve = parse_curve(need(source, "the psrr curves").read_text(),
                            ["frequency"] + [f"psrr_{side}" for side, _ in PSRR_TRANSFERS], source)
        frequency = curve["frequency"]
        if frequency[0] > 1e3 * 1.001 or frequency[-1] < 1e9 * 0.999 or np.any(np.diff(frequency) <= 0):
            raise DatasheetError(f"{source} does not sweep 1 kHz to 1 GHz")
        for axis, (side, _) in zip(axes, PSRR_TRANSFERS):
            axis.semilogx(frequency, curve[f"psrr_{side}"], lw=0.9, color=COLOURS[corner], label=corner)
    for axis, (_, title) in zip(axes, PSRR_TRANSFERS):
        axis.set_ylabel("transfer (dB)")
        axis.set_title(f"VDDA to {title}", fontsize=9)
        axis.grid(True, which="major", lw=0.4, color="0.85")
    axes[0].legend(fontsize=7)
    axes[-1].set_xlabel("frequency (Hz)")
    figure.tight_layout(rect=(0, 0.015, 1, 1))
    save(figure, path, f"{run.named(curves=curves)}, psrr bench at {', '.join(CORNERS)}")


def layout_picture(run, path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import plot_layout

    gds = need(run.clone / "build" / "layout" / "refbuf_core.gds", "the drawn core")
    figure = plot_layout.draw(gds)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, path, f"build/layout/refbuf_core.gds of the clone of {run.commit}")


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def rst(text):
    """Table text with the characters that reStructuredText would take as markup escaped."""
    text = str(text).replace("\\", "\\\\")
    for mark in "|*`":
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row} has {len(row)} cells, not {len(header)}")
        lines.append(f"   * - {rst(row[0]) or ' '}")
        lines += [f"     - {rst(cell) or ' '}" for cell in row[1:]]
    return "\n".join(lines)


def figure_text(value):
    return f"{value:.5g}"


def fixed(value, places):
    """A figure to a fixed number of places, with no minus sign on a rounded zero."""
    return f"{round(value, places) + 0.0:.{places}f}"


def listed(run):
    items = [item for check, item, _ in run.pending if check == "spec"]
    return {row["name"] for row in run.rows if any(fnmatch.fnmatch(row["name"], item) for item in items)}


def margin(row, value):
    """Distance of a figure from the nearer limit of its row, negative beyond it."""
    below = value - row["min"] if row["min"] is not None else np.inf
    above = row["max"] - value if row["max"] is not None else np.inf
    return min(below, above)


def worst_of(row, found):
    """The (value, place) of found that lies nearest a limit of the row or furthest beyond it."""
    return min(found, key=lambda item: margin(row, item[0]))


def rows_table(run):
    pending = listed(run)
    body = []
    for row in run.rows:
        status = row["result"] + (" (stretch)" if row["stretch"] else "") + (", listed" if row["name"] in pending else "")
        figure = figure_text(row["Worst"]) if row["Worst"] is not None else "none"
        body.append([row["name"], row["Row"], row["Limit"], figure, row["Unit"], where_text(row["Where"]) or "none",
                     row["view"], status])
    return list_table(["Name", "Row", "Limit", "Figure", "Unit", "Corner", "View", "Status"], body,
                      [14, 34, 10, 8, 6, 10, 9, 9])


def corner_figures(run):
    """{row: {corner: [(value, place)]}} of every figure that is no sample statistic."""
    names = {row["name"] for row in run.rows}
    found = {}
    for name, where, value, _ in run.values:
        if name not in names:
            raise DatasheetError(f"values.csv names a row {name} that the table does not hold")
        spot = place(where)
        if spot.sample is None and spot.statistic is None:
            found.setdefault(name, {}).setdefault(spot.corner, []).append((value, spot))
    return found


def corner_table(run):
    found = corner_figures(run)
    body = []
    for row in run.rows:
        figures = found.get(row["name"], {})
        if set(figures) != set(CORNERS):
            continue
        cells = []
        for corner in CORNERS:
            value, spot = worst_of(row, figures[corner])
            extra = conditions(spot)
            cells.append(figure_text(value) + (f" at {extra}" if extra else ""))
        body.append([row["name"]] + cells + [row["Unit"]])
    if not body:
        raise DatasheetError("values.csv holds no row at all three corners")
    return list_table(["Name"] + list(CORNERS) + ["Unit"], body, [30, 16, 16, 16, 12])


def product_figures(run):
    """Per corner, the worst error at the sampling instants of each load bench, and the product
    figure: the largest of them plus three sigma of VTOP - VRN."""
    rows = {row["name"]: row for row in run.rows}
    found = corner_figures(run)
    chain = rows.get("chain_sigma")
    if chain is None or chain["Worst"] is None:
        raise DatasheetError("the run holds no figure of row chain_sigma")
    figures = {}
    for corner in CORNERS:
        errors = {}
        for name in PRODUCT_ROWS:
            if corner not in found.get(name, {}):
                raise DatasheetError(f"values.csv holds no figure of row {name} at {corner}")
            errors[name] = max(value for value, _ in found[name][corner])
        figures[corner] = dict(errors, chain=3 * chain["Worst"], product=max(errors.values()) + 3 * chain["Worst"])
    return figures


def product_table(figures, limit):
    body = [[corner] + [fixed(figures[corner][name], 3) for name in PRODUCT_ROWS + ["chain", "product"]]
            + [fixed(limit, 2)] for corner in CORNERS]
    return list_table(["Corner", "top", "Amplifier load", "Aggressor", "Chain, 3 sigma", "Product figure", "Limit"],
                      body, [12, 12, 14, 12, 14, 14, 10])


def product_text(run, figures, limit):
    over = [corner for corner in CORNERS if figures[corner]["product"] > limit]
    if not over:
        return f"The product figure is within {fixed(limit, 2)} mV at every corner."
    return (f"The product figure exceeds {fixed(limit, 2)} mV at {', '.join(over)}, because the chain sigma of the "
            f"{run.named()} takes {fixed(figures[CORNERS[0]]['chain'], 3)} mV at three sigma. It stands on the pending list as product_figure.")


def corners_table(run):
    body = []
    for name in CORNERS:
        corner = run.config.corners[name]
        passives = "typical" if "res" not in corner else f"{corner['res']} resistors, {corner['cap']} capacitors"
        body.append([name, corner["process"], f"{corner['vdd']} V", f"{corner['params']['vddd']} V", f"{corner['temp']} C", passives])
    return list_table(["Corner", "MOS", "VDDA", "VDDD", "Temperature", "Passives"], body, [12, 10, 12, 12, 16, 38])


def bench_log(run, bench, corner, names):
    """The figures that a command bench printed at a corner, every one of names among them."""
    source = need(run.bench(bench, corner) / "command.log", f"the {bench} log at {corner}")
    printed = printed_figures(source.read_text(), source)
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{source} does not print {', '.join(missing)}")
    return printed


def value_at(run, name, corner, temp=None):
    """The worst figure of a row at a corner, or at one temperature of its at-row."""
    row = next((row for row in run.rows if row["name"] == name), None)
    if row is None:
        raise DatasheetError(f"the run's table holds no row {name}")
    found = [(value, spot) for value, spot in corner_figures(run).get(name, {}).get(corner, []) if spot.temp == temp]
    if not found:
        at = f" at {temp:g} C" if temp is not None else ""
        raise DatasheetError(f"values.csv holds no figure of row {name} at {corner}{at}")
    return worst_of(row, found)[0]


def temperatures(run, name):
    spec = next((spec for spec in run.config.specs if spec["name"] == name), None)
    temps = (spec or {}).get("at", {}).get("temp")
    if not temps:
        raise DatasheetError(f"the configuration gives row {name} no temperatures to run at")
    return [float(temp) for temp in temps]


def drift_figures(run):
    return {corner: bench_log(run, "trim_drift", corner, DRIFT_NAMES) for corner in CORNERS}


def drift_table(figures):
    body = [[corner] + [fixed(figures[corner][name], 3) for name in DRIFT_NAMES[2:]] for corner in CORNERS]
    return list_table(["Corner", "Cold to hot, forced (mV)", "Cold to hot, mirrored (mV)", "Hot to cold, forced (mV)",
                       "Hot to cold, mirrored (mV)", "Row figure (mV)"], body, [12, 18, 18, 18, 18, 16])


def drift_text(run, figures):
    corner = max(CORNERS, key=lambda name: abs(figures[name]["drift_error_mv"]))
    worst = abs(figures[corner]["drift_error_mv"])
    limit = limit_of(run, "trim_drift", "max")
    text = (f"On these forced offsets, which have no temperature coefficient, the trim weight alone leaves at most "
            f"{worst:.3f} mV at the far temperature, at {corner}, against the {limit:g} mV of row trim_drift")
    if worst <= limit:
        return text + "."
    return text + ", which it exceeds, so the trim weight itself drifts."


def mismatch_figures(run):
    """Moves that each mismatch sample of the drift_mismatch bench printed, by sample number."""
    spec = next((spec for spec in run.config.specs if spec["name"] == "trim_drift_mismatch"), None)
    if spec is None or not spec.get("samples"):
        raise DatasheetError("the configuration gives row trim_drift_mismatch no samples")
    return {sample: bench_log(run, "drift_mismatch", f"{CORNERS[0]}_sample_{sample}", MISMATCH_NAMES)
            for sample in range(1, spec["samples"] + 1)}


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def mismatch_table(figures):
    body = [[str(sample)] + [fixed(values[name], 3) for name in MISMATCH_NAMES] for sample, values in figures.items()]
    return list_table(["Sample", "Vrefp, cold to hot (mV)", "Vrefn, cold to hot (mV)", "Difference, cold to hot (mV)",
                       "Difference, hot to cold (mV)", "Row figure (mV)"], body, [10, 18, 18, 18, 18, 18])


def mismatch_text(run, figures):
    sample = max(figures, key=lambda number: figures[number]["move_mv"])
    worst = figures[sample]["move_mv"]
    limit = limit_of(run, "trim_drift_mismatch", "max")
    text = f"The largest move is {worst:.3f} mV, on sample {sample}, against the {limit:g} mV of row trim_drift_mismatch"
    if worst <= limit:
        return text + ", so a part calibrated at one temperature end holds its difference within that figure at the other."
    return text + (", which it exceeds. An application that needs the full accuracy over temperature must calibrate "
                   "again after the die temperature has moved.")


# ----------------------------------------------------------------------------
# Supply and idle shift
# ----------------------------------------------------------------------------

def supply_figures(run):
    """(kind, corner, temperature, mA) of the load cycles and the supply bench at every corner, and of the calibration at typ."""
    temps = temperatures(run, "supply_temp")
    found = []
    for corner in CORNERS:
        own = float(run.config.corners[corner]["temp"])
        found.append(("load", corner, own, bench_log(run, "top", corner, ["idd_ma"])["idd_ma"]))
        if corner == "typ":
            found.append(("cal", corner, own, value_at(run, "cal_supply", corner)))
        found += [("held", corner, temp, value_at(run, "supply_temp", corner, temp)) for temp in temps]
    return found


def supply_table(run, figures):
    temps = temperatures(run, "supply_temp")
    header = ["Corner", "Load cycles (mA)", "Calibration (mA)"] + [f"Code 128 at {temp:g} C (mA)" for temp in temps]
    body = []
    for corner in CORNERS:
        own = {kind: value for kind, name, _, value in figures if name == corner and kind != "held"}
        held = {temp: value for kind, name, temp, value in figures if name == corner and kind == "held"}
        body.append([f"{corner} ({run.config.corners[corner]['temp']} C)", f"{own['load']:.2f}",
                     f"{own['cal']:.2f}" if "cal" in own else "not judged"] + [f"{held[temp]:.2f}" for temp in temps])
    return list_table(header, body, [16, 18, 18] + [24] * len(temps))


def supply_text(run, figures):
    kind, corner, temp, value = max(figures, key=lambda figure: figure[3])
    setting = run.config.corners[corner]
    text = (f"The largest current in the table is {value:.2f} mA, drawn {SUPPLY_KINDS[kind]} at the {corner} corner "
            f"({setting['process']} MOS, {setting['vdd']} V) and {temp:g} C.")
    cold, hot = min(temperatures(run, "supply_temp")), max(temperatures(run, "supply_temp"))
    held = {(name, temp): value for kind, name, temp, value in figures if kind == "held"}
    if all(held[corner, cold] > held[corner, hot] for corner in CORNERS):
        text += (f" At every corner the current at {cold:g} C exceeds that at {hot:g} C, because the lock raises the "
                 f"follower currents when cold.")
    return text


def supply_temp_text(run):
    ends = " and ".join(f"{temp:g} C" for temp in temperatures(run, "supply_temp"))
    spec = next(spec for spec in run.config.specs if spec["name"] == "supply_temp")
    if spec.get("stretch"):
        return f"Row supply_temp prints the supply bench at {ends} as a stretch row, which gates nothing."
    return f"Row supply_temp holds the supply bench at {ends} to at most {limit_of(run, 'supply_temp', 'max'):g} mA."


def shift_figures(run):
    return {corner: bench_log(run, "top", corner, SHIFT_NAMES) for corner in CORNERS}


def shift_table(figures):
    body = [[corner] + [fixed(figures[corner][name], 3) for name in SHIFT_NAMES] for corner in CORNERS]
    return list_table(["Corner", "Vrefp (mV)", "Vrefn (mV)", "Vrefp - Vrefn (mV)"], body, [16, 28, 28, 28])


def limit_words(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return f"within {high:g} {row['Unit']}" if low == -high else f"between {low:g} and {high:g} {row['Unit']}"
    return f"at most {high:g} {row['Unit']}" if high is not None else f"at least {low:g} {row['Unit']}"


def shift_text(run, figures):
    outputs = [figures[corner][name] for corner in CORNERS for name in SHIFT_NAMES[:2]]
    difference = max(abs(figures[corner]["shift_difference_mv"]) for corner in CORNERS)
    text = f"Here each output moves by {fixed(min(outputs), 3)} to {fixed(max(outputs), 3)} mV"
    if difference <= 0.25 * min(abs(value) for value in outputs):
        text += f", and the difference by far less, at most {difference:.3f} mV."
    else:
        text += f", and the difference by up to {difference:.3f} mV."

    by_name = {row["name"]: row for row in run.rows}
    specs = {spec["name"]: spec for spec in run.config.specs}
    missing = [name for name in SHIFT_ROWS if name not in by_name or name not in specs]
    if missing:
        raise DatasheetError(f"the run holds no row {', '.join(missing)}")
    rows = [by_name[name] for name in SHIFT_ROWS]
    held = f"Rows {' and '.join(SHIFT_ROWS)} hold each output by itself {limit_words(rows[0])}"
    if all(row["result"] == "met" for row in rows):
        return text + f" {held}, and the run meets both."
    if all(specs[name].get("out_of_reach") for name in SHIFT_ROWS):
        return text + f" {held}, and the configuration records both as out of reach."
    return text + f" {held}, and their status stands in the table of rows above."


def psrr_figures(run):
    """What the psrr bench printed at each corner, from its ngspice log."""
    _, folders = psrr_runs(run)
    found = {}
    for corner, folder in folders.items():
        source = need(folder / "run.log", f"the psrr log at {corner}")
        printed = printed_figures(source.read_text(), source)
        missing = [name for name in PSRR_NAMES if name not in printed]
        if missing:
            raise DatasheetError(f"{source} does not print {', '.join(missing)}")
        found[corner] = printed
    return found


def psrr_table(figures):
    body = [[corner, title] + [f"{figures[corner][f'psrr_{side}_{mhz}meg_db']:.1f}" for mhz in PSRR_MHZ]
            for corner in CORNERS for side, title in PSRR_TRANSFERS]
    return list_table(["Corner", "Output", "1 MHz (dB)", "10 MHz (dB)", "100 MHz (dB)"], body, [16, 24, 20, 20, 20])


def psrr_text(run, figures):
    curves, _ = psrr_runs(run)
    worst = [f"{figures[corner]['psrr_diff_worst_db']:.1f} dB near {figures[corner]['psrr_diff_worst_mhz']:.0f} MHz "
             f"({corner})" for corner in CORNERS]
    return (f"The figures of this section come from the psrr bench of the {run.named(curves=curves)}. Over the whole "
            f"sweep the transfer of the difference is largest at {', '.join(worst[:-1])} and {worst[-1]}.")


# ----------------------------------------------------------------------------
# Misses, layout and notes
# ----------------------------------------------------------------------------

def misses_table(run):
    by_name = {row["name"]: row for row in run.rows}
    body = []
    for check, item, reason in run.pending:
        row = by_name.get(item) if check == "spec" else None
        if row and row["Worst"] is not None:
            figure = f"{figure_text(row['Worst'])} {row['Unit']} at {where_text(row['Where'])} ({row['Limit']})"
        elif row:
            figure = f"not measured ({row['Limit']} {row['Unit']})"
        else:
            figure = "see reason"
        body.append([item if check == "spec" else f"{check}:{item}" if item else check, figure, reason])
    if not body:
        raise DatasheetError("the pending list holds no signoff item, so section 6 would be empty")
    return list_table(["Item", "Figure", "Reason"], body, [18, 20, 62])


def layout_table(run):
    folder = run.folder.parent / "refbuf_core"
    report = json.loads(need(folder / "report.json", "the layout run's report").read_text())
    checks = report.get("checks", {})
    body = [["Verdict of the layout run", f"SIGNOFF {report.get('verdict')}"]]
    for check, label in (("drc", "KLayout DRC"), ("lvs", "netgen LVS"), ("pex", "Magic extraction")):
        if check not in checks or not checks[check]["items"]:
            raise DatasheetError(f"the layout run's report holds no {check} check")
        for item in checks[check]["items"]:
            body.append([f"{label} of {item['name']}", f"{item['status']}: {item['text']}"])
    area = report.get("figures", {}).get("refbuf_core.area_um2")
    if area is None:
        raise DatasheetError("the layout run's report holds no area of refbuf_core")
    body.append(["Area", f"{area:,.0f} um2"])
    for row in parse_table(need(folder / "spec" / "table.md", "the layout run's table").read_text(), "refbuf_core table.md"):
        body.append([row["Row"].split(". ")[0], f"{figure_text(row['Worst'])} {row['Unit']} at {row['Where']} "
                     f"({row['Limit']}), {row['result']}"])
    return list_table(["Figure", "Value"], body, [40, 60])


def limit_of(run, name, key):
    for spec in run.config.specs:
        if spec["name"] == name and key in spec:
            return float(spec[key])
    raise DatasheetError(f"the configuration gives row {name} no {key}")


def curves_note(run):
    """Whether the runs of the curves simulated the cells of the sign-off run."""
    if run.curves == run.folder:
        return ""
    differ = []
    for bench in ["trim"] + [name for name, _ in LOOPS]:
        for corner in CORNERS:
            own = need(run.bench(bench, corner, curves=True) / "cells.spice", "the cells of a curve run")
            signed = need(run.bench(bench, corner) / "cells.spice", "the cells of a run")
            if own.read_bytes() != signed.read_bytes():
                differ.append(f"{bench} at {corner}")
    if differ:
        return (f"The trim and loop curves come from the {run.named(curves=True)}, whose cells differ from those of "
                f"the sign-off run in {', '.join(differ)}.")
    return (f"The trim and loop curves come from the {run.named(curves=True)}, because the benches of the sign-off "
            f"run did not yet write them. Those runs simulated the same cells as the sign-off run at every corner.")


def apart(run):
    """The parts of the datasheet that come from the curve runs."""
    parts = ["the trim and loop curves of section 7"] if run.curves != run.folder else []
    try:
        if psrr_runs(run)[0]:
            parts.append("the supply rejection of section 8")
    except DatasheetError:
        # Section 8 itself fails on the missing runs, after the checks of the run's own figures.
        pass
    return parts


def origin(run):
    text = f"Every figure below comes from the {run.named()}, which ended in SIGNOFF {run.verdict}"
    parts = apart(run)
    if parts:
        return text + f", except {' and '.join(parts)}, which come from the {run.named(curves=True)}."
    return text + "."


def values_for_text(run, drift, mismatch):
    by_name = {row["name"]: row for row in run.rows}

    def worst(name):
        row = by_name.get(name)
        if row is None or row["Worst"] is None:
            raise DatasheetError(f"row {name} has no figure, which the text needs")
        return row["Worst"]

    offsets = drift[CORNERS[0]]
    return {
        "run": run.named(),
        "origin": origin(run),
        "commit": run.commit,
        "curves_run": run.named(curves=True),
        "curves_note": curves_note(run),
        "ready_us": f"{worst('cal_ready'):.2f}",
        "finish_mv": f"{worst('finish_error'):.3f}",
        "finish_where": where_text(by_name["finish_error"]["Where"]),
        "lock_start_us": f"{worst('lock_start'):.2f}",
        "lock_start_where": where_text(by_name["lock_start"]["Where"]),
        "follower_p_ma": f"{worst('follower_current_p'):.2f}",
        "follower_p_where": where_text(by_name["follower_current_p"]["Where"]),
        "supply_limit": f"{limit_of(run, 'supply_current', 'max'):g}",
        "cal_supply_limit": f"{limit_of(run, 'cal_supply', 'max'):g}",
        "supply_temp_text": supply_temp_text(run),
        "forced_p": f"{offsets['offset_p_forced_mv']:+.2f}",
        "forced_n": f"{offsets['offset_n_forced_mv']:+.2f}",
        "drift_text": drift_text(run, drift),
        "mismatch_worst": f"{max(values['move_mv'] for values in mismatch.values()):.3f}",
        "mismatch_samples": str(len(mismatch)),
        "mismatch_rms_p": f"{rms([values['move_p_cold_to_hot_mv'] for values in mismatch.values()]):.3f}",
        "mismatch_rms_n": f"{rms([values['move_n_cold_to_hot_mv'] for values in mismatch.values()]):.3f}",
    }


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def generated(run):
    lines = [f".. Generated by scripts/datasheet.py from the {run.named()}: spec/table.md, values.csv and the bench folders"]
    parts = apart(run)
    if parts:
        lines.append(f".. of that run, and {' and '.join(parts)} of the {run.named(curves=True)}.")
    lines.append(".. Do not edit by hand. Run make datasheet instead.")
    return "\n".join(lines)


def build(run, out):
    """Every file into a scratch folder first, so that a failure leaves the old datasheet whole."""
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".datasheet.", dir=out))
    try:
        written = write(run, scratch)
        for path in written:
            os.replace(path, out / path.name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return out / "datasheet.rst"


def page(run):
    """The template filled from the run."""
    drift = drift_figures(run)
    mismatch = mismatch_figures(run)
    supply = supply_figures(run)
    shift = shift_figures(run)
    fields = values_for_text(run, drift, mismatch)
    psrr = psrr_figures(run)
    product = product_figures(run)
    fields.update(
        generated=generated(run),
        corners_table=corners_table(run),
        rows_table=rows_table(run),
        corner_table=corner_table(run),
        product_table=product_table(product, limit_of(run, "ref_error", "max")),
        product_text=product_text(run, product, limit_of(run, "ref_error", "max")),
        supply_table=supply_table(run, supply),
        supply_text=supply_text(run, supply),
        shift_table=shift_table(shift),
        shift_text=shift_text(run, shift),
        drift_table=drift_table(drift),
        mismatch_table=mismatch_table(mismatch),
        mismatch_text=mismatch_text(run, mismatch),
        psrr_table=psrr_table(psrr),
        psrr_text=psrr_text(run, psrr),
        psrr_run=run.named(curves=psrr_runs(run)[0]),
        misses_table=misses_table(run),
        layout_table=layout_table(run),
    )
    try:
        return string.Template(TEMPLATE.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{TEMPLATE.name}: no value for {error}") from None


def write(run, out):
    pictures = {"sampling": sampling_curves, "trim": trim_curves, "loops": loop_curves, "psrr": psrr_curves,
                "layout": layout_picture}
    for name, draw in pictures.items():
        draw(run, out / f"{name}.png")

    (out / "datasheet.rst").write_text(page(run))
    return [out / f"{name}.png" for name in pictures] + [out / "datasheet.rst"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/refdrive", help="folder of a finished signoff run of refdrive.toml")
    parser.add_argument("--curves", help="folder of the runs that hold the trim and loop curves, and psrr where the "
                                         "run has none (default: the run)")
    parser.add_argument("--clone", help="the clone that made the run (default: three levels above it)")
    parser.add_argument("--out", default="doc/datasheet")
    args = parser.parse_args()
    try:
        run = Run(args.run, args.curves or None, args.clone)
        page = build(run, Path(args.out))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    print(f"wrote {page} from the {run.named()}")


if __name__ == "__main__":
    main()
