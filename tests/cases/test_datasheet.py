# ============================================================================
# test_datasheet.py -- run files that the datasheet reads
# ============================================================================
import json
import tempfile
from pathlib import Path
from types import SimpleNamespace

import pytest

from scripts import datasheet
from scripts.datasheet import DatasheetError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = [
    "| Whole circuit: worst \\|Vrefp - Vrefn - 1.000 V\\| after calibration | at most 0.49 | 0.27011 | mV | typ | 0.27011 | 0.27011 | met on the schematic |",
    "| Vrefp trim range | at least 16 | 14.788 | mV | slow | 14.788 | 19.789 | missed on the schematic |",
    "| Idle shift | at least -0.02, at most 0.02 | -0.22233 | mV | fast | -0.22233 | -0.19078 | missed on the schematic |",
    "| Offset sigma | at most 3 | 1.2281 | mV | typ, sigma of 30 samples | 1.2281 | 1.2281 | met on the schematic |",
    "| Model agreement | at most 0.15 |  | mV |  |  |  | not measured |",
    "| Comparator noise | at most 0.1 | 0.10094 | mV | fast | 0.079887 | 0.10094 | missed on the schematic (stretch) |",
]


def table(rows=ROWS, header=HEADER):
    return header + "\n".join(rows) + "\n"


# ----------------------------------------------------------------------------
# Table rows
# ----------------------------------------------------------------------------

def test_rows_read_with_their_figures_corners_and_status():
    rows = datasheet.parse_table(table())
    assert len(rows) == len(ROWS)
    first, trim, shift, offset, model, noise = rows
    assert first["Row"] == "Whole circuit: worst |Vrefp - Vrefn - 1.000 V| after calibration"
    assert first["Limit"] == "at most 0.49"
    assert (first["Worst"], first["Unit"], first["Where"], first["result"]) == (0.27011, "mV", "typ", "met")
    assert (trim["Worst"], trim["Where"], trim["Least"], trim["Greatest"]) == (14.788, "slow", 14.788, 19.789)
    assert trim["result"] == "missed" and not trim["stretch"]
    assert (shift["Worst"], shift["Limit"]) == (-0.22233, "at least -0.02, at most 0.02")
    assert offset["Where"] == "typ, sigma of 30 samples"
    assert model["Worst"] is None and model["Where"] == "" and model["result"] == "not measured"
    assert noise["result"] == "missed" and noise["stretch"]


def test_rows_keep_their_order():
    rows = datasheet.parse_table(table(list(reversed(ROWS))))
    assert [row["Worst"] for row in rows][:2] == [0.10094, None]


@pytest.mark.parametrize("garbled", [
    "| Vrefp trim range | at least 16 | 14.788 | mV | slow | 14.788 | missed on the schematic |",
    "| Vrefp trim range | at least 16 | 14.7.88 | mV | slow | 14.788 | 19.789 | missed on the schematic |",
    "| Vrefp trim range | at least 16 | 14.788 | mV | slow | 14.788 | 19.789 | passed |",
    "| Vrefp trim range | about 16 | 14.788 | mV | slow | 14.788 | 19.789 | missed on the schematic |",
    "| Vrefp trim range | at least 16 |  | mV |  |  |  | met on the schematic |",
    "| Vrefp trim range | at least 16 | 14.788 | mV | slow | 14.788 | 19.789 | not measured |",
    "| Vrefp trim range | at least 16 | nan | mV | slow | 14.788 | 19.789 | missed on the schematic |",
    "Vrefp trim range | at least 16 | 14.788 | mV | slow | 14.788 | 19.789 | missed on the schematic",
    "| Vrefp trim range | at least 16 | 14.788 | mV | slow | 14.788 | 19.789 | missed on the schematic \\|",
])
def test_a_garbled_row_fails(garbled):
    with pytest.raises(DatasheetError):
        datasheet.parse_table(table(ROWS[:2] + [garbled] + ROWS[2:]))


@pytest.mark.parametrize("header", [
    "| Row | Limit | Worst | Unit | Where | Status |\n|---|---|---|---|---|---|\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n",
    "",
])
def test_a_wrong_header_fails(header):
    with pytest.raises(DatasheetError):
        datasheet.parse_table(table(header=header))


def test_an_empty_or_cut_table_fails():
    with pytest.raises(DatasheetError):
        datasheet.parse_table(HEADER)
    with pytest.raises(DatasheetError):
        datasheet.parse_table(table()[:-40])


# ----------------------------------------------------------------------------
# Figures, pending list, curves
# ----------------------------------------------------------------------------

def test_values_read_and_a_cut_line_fails():
    text = "row,where,value,unit,netlist\nref_error,typ,0.27011,mV,schematic\noffset_sigma_p,\"typ, sigma of 30 samples\",1.23,mV,schematic\n"
    assert datasheet.parse_values(text) == [("ref_error", "typ", 0.27011, "mV"),
                                            ("offset_sigma_p", "typ, sigma of 30 samples", 1.23, "mV")]
    with pytest.raises(DatasheetError):
        datasheet.parse_values(text + "ref_error,slow\n")
    with pytest.raises(DatasheetError):
        datasheet.parse_values(text.replace("0.27011", "0.27.011"))
    with pytest.raises(DatasheetError):
        datasheet.parse_values("row,where,value\n")


def test_pending_keeps_signoff_items_with_their_reasons():
    text = ("# heading\n\nrefdrive:spec:trim_range_p       missed at slow: 14.79 mV against 16\n"
            "model                    make model: not built\nrefdrive:spec:idle_shift_*  same cause\n"
            "refbuf_core:lvs          another configuration\n")
    assert datasheet.parse_pending(text) == [("spec", "trim_range_p", "missed at slow: 14.79 mV against 16"),
                                             ("spec", "idle_shift_*", "same cause")]
    with pytest.raises(DatasheetError):
        datasheet.parse_pending("refdrive:spec:trim_range_p\n")


def test_curve_columns_and_a_cut_curve():
    text = " code  transfer_p  transfer_n \n 0 -23.2 -25.2 \n 1 -23.0 -25.0 \n"
    curve = datasheet.parse_curve(text, ["code", "transfer_p", "transfer_n"], "trim_transfer.txt")
    assert list(curve["transfer_n"]) == [-25.2, -25.0]
    with pytest.raises(DatasheetError):
        datasheet.parse_curve(text, ["frequency", "tdb", "tph"], "loop")
    with pytest.raises(DatasheetError):
        datasheet.parse_curve(text + " 2 -22.8\n", ["code", "transfer_p", "transfer_n"], "trim_transfer.txt")


def test_rows_take_name_and_view_from_their_bench():
    specs = [{"name": "ref_error", "figure": "top.error_mv", "about": ROWS[0].split(" | ")[0][2:].replace("\\|", "|")},
             {"name": "trim_range_p", "figure": "trim.range_p_mv", "about": "Vrefp trim range"}]
    rows = datasheet.match_rows(datasheet.parse_table(table(ROWS[:2])), specs)
    assert [(row["name"], row["view"]) for row in rows] == [("ref_error", "extracted core"), ("trim_range_p", "extracted core")]
    with pytest.raises(DatasheetError):
        datasheet.match_rows(datasheet.parse_table(table(ROWS[:3])), specs)
    with pytest.raises(DatasheetError):
        datasheet.match_rows(datasheet.parse_table(table(ROWS[:1])), specs)


# ----------------------------------------------------------------------------
# At-rows
# ----------------------------------------------------------------------------

AT_ROW = ("| Vrefp trim range at both temperature ends | at least 16 | 16.943 | mV | typ temp=-40 | 16.943 | 17.054 "
          "| met on the schematic |")


def test_at_rows_read_with_their_temperature():
    row, = datasheet.parse_table(table([AT_ROW]))
    assert (row["Worst"], row["Where"], row["min"], row["max"]) == (16.943, "typ temp=-40", 16, None)
    values = datasheet.parse_values("row,where,value,unit,netlist\ntrim_range_p_temp,fast temp=85,17.05,mV,schematic\n")
    assert values == [("trim_range_p_temp", "fast temp=85", 17.05, "mV")]
    spot = datasheet.place("fast temp=85")
    assert (spot.corner, spot.temp, spot.statistic) == ("fast", 85, None)
    assert datasheet.where_text("typ temp=-40") == "typ at -40 C"
    assert datasheet.where_text("typ, sigma of 30 samples") == "typ, sigma of 30 samples"
    assert datasheet.where_text("slow temp=85 sample 3") == "slow at 85 C, sample 3"


@pytest.mark.parametrize("where", ["warm temp=-40", "typ temp=cold", "typ temp-40", "typ temp=nan"])
def test_a_garbled_place_fails(where):
    with pytest.raises(DatasheetError):
        datasheet.parse_table(table([AT_ROW.replace("typ temp=-40", where)]))
    with pytest.raises(DatasheetError):
        datasheet.parse_values(f"row,where,value,unit,netlist\ntrim_range_p_temp,{where},17.05,mV,schematic\n")


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

CORNERS = {"typ": ("tt", 3.3, 27, 1.2), "slow": ("ss", 3.135, -40, 1.08), "fast": ("ff", 3.465, 85, 1.32)}
AT = {"temp": [-40, 85]}
SPECS = [
    dict(name="ref_error", figure="top.error_mv", max=0.49, unit="mV", about="Reference error after calibration"),
    dict(name="supply_current", figure="top.idd_ma", max=15, unit="mA", corners=["typ"], reason="typical alone",
         about="VDDA supply current over the load cycles"),
    dict(name="idle_shift_p", figure="top.shift_p_mv", min=-0.02, max=0.02, unit="mV", corners=["typ", "fast"],
         reason="typical and fast", about="Idle shift of Vrefp"),
    dict(name="idle_shift_n", figure="top.shift_n_mv", min=-0.02, max=0.02, unit="mV", corners=["typ", "fast"],
         reason="typical and fast", about="Idle shift of Vrefn"),
    dict(name="cal_ready", figure="cal.ready_us", max=2.5, unit="us", about="Time from reset release to ready"),
    dict(name="finish_error", figure="finish.error_mv", max=0.49, unit="mV", about="Error from READY on after the finish edge"),
    dict(name="cal_supply", figure="cal.idd_ma", max=14, unit="mA", corners=["typ"], reason="typical alone",
         about="VDDA supply current during calibration"),
    dict(name="supply_temp", figure="supply.idd_ma", max=15, unit="mA", at=AT, stretch=True,
         about="VDDA current at code 128 at both temperature ends"),
    dict(name="trim_range_p_temp", figure="trim.range_p_mv", min=16, unit="mV", at=AT,
         about="Vrefp trim range at both temperature ends"),
    dict(name="trim_drift", figure="trim_drift.drift_error_mv", max=0.49, unit="mV", about="Trim drift"),
    dict(name="trim_drift_mismatch", figure="drift_mismatch.move_mv", samples=3, max=0.49, unit="mV",
         about="Move of Vrefp - Vrefn over temperature, 3 mismatch samples"),
    dict(name="lock_start", figure="k_lock.start_us", max=10, unit="us", about="Start-up of the k-locked sink bias"),
    dict(name="pm_lock_gate", figure="k_lock_loop.gate_pm_deg", min=60, unit="deg", about="Phase margin of the lock's gate loop"),
    dict(name="follower_current_p", figure="model.sink_p_ma", min=3.58, max=3.95, unit="mA", corners=["typ"],
         reason="typical alone", about="Vrefp output follower current"),
    dict(name="amp_load_error", figure="environment.amp_error_mv", max=0.49, unit="mV", about="Error under the amplifier load"),
    dict(name="aggressor_error", figure="environment.aggressor_error_mv", max=0.49, unit="mV", about="Error under the supply aggressor"),
    dict(name="chain_sigma", figure="chain.diff_mv", samples=30, statistic="sigma", max=0.15, unit="mV",
         about="VTOP - VRN, sigma of 30 samples"),
]
VALUES = {
    "ref_error": [("typ", 0.22), ("slow", 0.31), ("fast", 0.45)],
    "supply_current": [("typ", 13.24)],
    "idle_shift_p": [("typ", -0.181), ("fast", -0.218)],
    "idle_shift_n": [("typ", -0.16), ("fast", -0.229)],
    "cal_ready": [("typ", 2.136), ("slow", 2.136), ("fast", 2.136)],
    "finish_error": [("typ", 0.251), ("slow", 0.091), ("fast", 0.307)],
    "cal_supply": [("typ", 13.91)],
    "supply_temp": [("typ temp=-40", 15.1), ("typ temp=85", 11.8), ("slow temp=-40", 14.2), ("slow temp=85", 10.9),
                    ("fast temp=-40", 17.6), ("fast temp=85", 12.3)],
    "trim_range_p_temp": [("typ temp=-40", 16.943), ("typ temp=85", 17.054), ("slow temp=-40", 17.4),
                          ("slow temp=85", 16.8), ("fast temp=-40", 18.1), ("fast temp=85", 18.2)],
    "trim_drift": [("typ", 0.009), ("slow", 0.012), ("fast", 0.081)],
    "trim_drift_mismatch": [("typ sample 1", 0.12), ("typ sample 2", 0.31), ("typ sample 3", 0.05)],
    "lock_start": [("typ", 4.17), ("slow", 6.02), ("fast", 3.9)],
    "pm_lock_gate": [("typ", 71.0), ("slow", 68.0), ("fast", 73.0)],
    "follower_current_p": [("typ", 3.76)],
    "amp_load_error": [("typ", 0.17), ("slow", 0.06), ("fast", 0.52)],
    "aggressor_error": [("typ", 0.23), ("slow", 0.07), ("fast", 0.14)],
    "chain_sigma": [("typ, sigma of 30 samples", 0.124)],
}
TOP = {"typ": (13.24, -0.18142, -0.15965, -0.02177), "slow": (12.61, -0.2011, -0.1874, -0.0137),
       "fast": (13.34, -0.2183, -0.2292, 0.0109)}
DRIFT = {"typ": (0.0086, -0.0032, -0.0001, 0.0034), "slow": (0.012, 0.004, -0.011, 0.002),
         "fast": (0.081, -0.02, 0.03, -0.05)}
# Vrefp and Vrefn cold to hot, then the difference cold to hot and hot to cold, for each sample
MISMATCH = {1: (0.1, -0.02, 0.12, -0.11), 2: (-0.2, 0.11, -0.31, 0.3), 3: (0.03, -0.02, 0.05, -0.05)}


def toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml(item) for item in value) + "]"
    return json.dumps(value)


def specs_text(specs):
    return "".join("\n[[spec]]\n" + "".join(f"{key} = {toml(value)}\n" for key, value in spec.items()) for spec in specs)


def table_line(spec, values):
    numbers = [value for _, value in values]
    low, high = spec.get("min"), spec.get("max")
    margins = [min(value - low if low is not None else 1e9, high - value if high is not None else 1e9) for value in numbers]
    worst = margins.index(min(margins))
    limit = ", ".join(([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else []))
    status = ("met" if min(margins) >= 0 else "missed") + " on the schematic" + (" (stretch)" if spec.get("stretch") else "")
    return (f"| {spec['about']} | {limit} | {numbers[worst]:.5g} | {spec['unit']} | {values[worst][0]} | "
            f"{min(numbers):.5g} | {max(numbers):.5g} | {status} |")


def write_log(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()) + "wall time: 1 s\n")


@pytest.fixture
def synthetic(tmp_path):
    """A clone holding a finished run of known figures, made from the specs, values and logs given."""

    def make(specs=SPECS, values=VALUES, top=TOP, drift=DRIFT, mismatch=MISMATCH):
        clone = Path(tempfile.mkdtemp(dir=tmp_path))
        (clone / "signoff").mkdir()
        corners = "".join(f"\n[[corner]]\nname = \"{name}\"\nprocess = \"{process}\"\nvdd = {vdd}\ntemp = {temp}\n"
                          f"params = {{vddd = {vddd}}}\n" for name, (process, vdd, temp, vddd) in CORNERS.items())
        (clone / "signoff" / "refdrive.limits.toml").write_text("kind = \"models\"\n" + corners)
        (clone / "signoff" / "refdrive.toml").write_text("include = \"signoff/refdrive.limits.toml\"\n" + specs_text(specs))
        (clone / "signoff" / "pending").write_text("refdrive:spec:idle_shift_*  each output moves by itself\n")

        folder = clone / "build" / "signoff" / "refdrive"
        spec = folder / "spec"
        spec.mkdir(parents=True)
        (folder / "commit").write_text("abc1234\n")
        (folder / "report.json").write_text(json.dumps({"verdict": "FAIL"}))
        rows = [table_line(entry, values[entry["name"]]) for entry in specs if entry["name"] in values]
        (spec / "table.md").write_text(table(rows))
        units = {entry["name"]: entry["unit"] for entry in specs}
        lines = [f"{name},{json.dumps(where) if ',' in where else where},{value},{units[name]},schematic\n"
                 for name, found in values.items() for where, value in found]
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(lines))
        for corner, figures in top.items():
            write_log(spec / "top" / corner, dict(zip(["idd_ma"] + datasheet.SHIFT_NAMES, figures)))
        for corner, (forward, forward_mirrored, reverse, reverse_mirrored) in drift.items():
            worst = max([forward, forward_mirrored, reverse, reverse_mirrored], key=abs)
            write_log(spec / "trim_drift" / corner, {
                "offset_p_forced_mv": 2.583, "offset_n_forced_mv": -3.129,
                "drift_cold_to_hot_forced_mv": forward, "drift_cold_to_hot_mirrored_mv": forward_mirrored,
                "drift_hot_to_cold_forced_mv": reverse, "drift_hot_to_cold_mirrored_mv": reverse_mirrored,
                "drift_error_mv": worst})
        for sample, (vrefp, vrefn, forward, reverse) in mismatch.items():
            write_log(spec / "drift_mismatch" / f"typ_sample_{sample}", {
                "move_p_cold_to_hot_mv": vrefp, "move_n_cold_to_hot_mv": vrefn, "move_cold_to_hot_mv": forward,
                "move_hot_to_cold_mv": reverse, "move_mv": max(abs(forward), abs(reverse))})

        for corner in CORNERS:
            psrr = spec / "psrr" / corner
            psrr.mkdir(parents=True)
            (psrr / "run.log").write_text("".join(f"{name} = -30.5\n" for name in datasheet.PSRR_NAMES))
            (psrr / "psrr_curves.txt").write_text(" frequency psrr_p psrr_n psrr_diff\n"
                                                  " 1e3 -62 -85 -63\n 1e6 -41 -49 -46\n 1e9 -20 -30 -22\n")

        layout = folder.parent / "refbuf_core"
        (layout / "spec").mkdir(parents=True)
        items = {"items": [{"name": "refbuf_core", "status": "pass", "text": "clean"}]}
        (layout / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {"drc": items, "lvs": items, "pex": items},
                                                        "figures": {"refbuf_core.area_um2": 19822.0}}))
        (layout / "spec" / "table.md").write_text(table(["| Core match. Output against replica | at most 1 | 0.028 | mV "
                                                          "| fast | 0.01 | 0.028 | met on the schematic |"]))
        return datasheet.Run(folder)

    return make


def cells(text):
    """The cells of a list-table, row by row."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_new_benches_have_their_views(synthetic):
    views = {row["name"]: row["view"] for row in synthetic().rows}
    assert (views["lock_start"], views["pm_lock_gate"], views["supply_temp"]) == ("schematic", "schematic", "extracted core")


def test_rows_table_names_the_temperature_of_an_at_row(synthetic):
    rows = {row[0]: row for row in cells(datasheet.rows_table(synthetic()))}
    assert rows["trim_range_p_temp"][3:6] == ["16.8", "mV", "slow at 85 C"]
    assert rows["supply_temp"][3:6] == ["17.6", "mA", "fast at -40 C"]
    assert rows["supply_temp"][7] == "missed (stretch)"


# ----------------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------------

def test_corner_table_gives_the_worse_temperature_of_an_at_row(synthetic):
    rows = {row[0]: row[1:] for row in cells(datasheet.corner_table(synthetic()))}
    assert rows["ref_error"] == ["0.22", "0.31", "0.45", "mV"]
    assert rows["trim_range_p_temp"] == ["16.943 at -40 C", "16.8 at 85 C", "18.1 at -40 C", "mV"]
    assert rows["supply_temp"] == ["15.1 at -40 C", "14.2 at -40 C", "17.6 at -40 C", "mA"]
    assert "supply_current" not in rows and "idle_shift_p" not in rows


def test_product_figure_adds_three_sigma_of_the_chain_to_the_worst_load(synthetic):
    figures = datasheet.product_figures(synthetic())
    assert [round(figures[corner]["product"], 4) for corner in datasheet.CORNERS] == [0.602, 0.682, 0.892]
    rows = cells(datasheet.product_table(figures, 0.49))
    assert rows[1] == ["typ", "0.220", "0.170", "0.230", "0.372", "0.602", "0.49"]
    assert "exceeds 0.49 mV at typ, slow, fast" in datasheet.product_text(synthetic(), figures, 0.49)


def test_corner_table_picks_the_worse_in_either_order(synthetic):
    values = dict(VALUES, trim_range_p_temp=list(reversed(VALUES["trim_range_p_temp"])),
                  supply_temp=list(reversed(VALUES["supply_temp"])))
    rows = {row[0]: row[1:] for row in cells(datasheet.corner_table(synthetic(values=values)))}
    assert rows["trim_range_p_temp"] == ["16.943 at -40 C", "16.8 at 85 C", "18.1 at -40 C", "mV"]
    assert rows["supply_temp"] == ["15.1 at -40 C", "14.2 at -40 C", "17.6 at -40 C", "mA"]


def test_corner_table_of_at_values_alone_holds_them():
    run = SimpleNamespace(rows=datasheet.parse_table(table([AT_ROW])), values=[
        ("trim_range_p_temp", f"{corner} temp={temp}", value, "mV")
        for corner, temp, value in [("typ", -40, 17.0), ("typ", 85, 16.9), ("slow", -40, 16.5), ("slow", 85, 16.6),
                                    ("fast", -40, 18.0), ("fast", 85, 17.5)]])
    run.rows[0]["name"] = "trim_range_p_temp"
    assert cells(datasheet.corner_table(run))[1] == ["trim_range_p_temp", "16.9 at 85 C", "16.5 at -40 C",
                                                      "17.5 at 85 C", "mV"]


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

def test_supply_table_holds_every_corner_and_temperature(synthetic):
    run = synthetic()
    figures = datasheet.supply_figures(run)
    assert cells(datasheet.supply_table(run, figures)) == [
        ["Corner", "Load cycles (mA)", "Calibration (mA)", "Code 128 at -40 C (mA)", "Code 128 at 85 C (mA)"],
        ["typ (27 C)", "13.24", "13.91", "15.10", "11.80"],
        ["slow (-40 C)", "12.61", "not judged", "14.20", "10.90"],
        ["fast (85 C)", "13.34", "not judged", "17.60", "12.30"],
    ]
    text = datasheet.supply_text(run, figures)
    assert text.startswith("The largest current in the table is 17.60 mA, drawn at code 128 with the comparator off at "
                           "the fast corner (ff MOS, 3.465 V) and -40 C.")
    assert "At every corner the current at -40 C exceeds that at 85 C" in text
    assert datasheet.supply_temp_text(run) == ("Row supply_temp prints the supply bench at -40 C and 85 C as a "
                                               "stretch row, which gates nothing.")


@pytest.mark.parametrize("top, values, largest, colder", [
    (dict(TOP, typ=(19.5,) + TOP["typ"][1:]), VALUES,
     "19.50 mA, drawn over the load cycles at the typ corner (tt MOS, 3.3 V) and 27 C.", True),
    (TOP, dict(VALUES, supply_temp=VALUES["supply_temp"][:-1] + [("fast temp=85", 19.9)]),
     "19.90 mA, drawn at code 128 with the comparator off at the fast corner (ff MOS, 3.465 V) and 85 C.", False),
    (TOP, dict(VALUES, cal_supply=[("typ", 18.0)]),
     "18.00 mA, drawn during calibration at the typ corner (tt MOS, 3.3 V) and 27 C.", True),
])
def test_supply_text_names_the_largest_wherever_it_stands(synthetic, top, values, largest, colder):
    run = synthetic(top=top, values=values)
    text = datasheet.supply_text(run, datasheet.supply_figures(run))
    assert text.startswith(f"The largest current in the table is {largest}")
    assert ("At every corner" in text) == colder


def test_supply_needs_the_top_log_at_every_corner(synthetic):
    run = synthetic()
    (run.folder / "spec" / "top" / "slow" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="top log at slow is missing"):
        datasheet.supply_figures(run)


@pytest.mark.parametrize("change, message", [
    (dict(values=dict(VALUES, supply_temp=VALUES["supply_temp"][1:])), "no figure of row supply_temp at typ at -40 C"),
    (dict(values=dict(VALUES, cal_supply=[("slow", 13.91)])), "no figure of row cal_supply at typ"),
    (dict(values={name: found for name, found in VALUES.items() if name != "cal_supply"}), "missing from the table: cal_supply"),
    (dict(specs=[spec for spec in SPECS if spec["name"] != "cal_supply"],
          values={name: found for name, found in VALUES.items() if name != "cal_supply"}), "holds no row cal_supply"),
    (dict(specs=[dict(spec, at={}) if spec["name"] == "supply_temp" else spec for spec in SPECS]), "supply_temp no temperatures"),
])
def test_supply_without_its_figures_fails(synthetic, change, message):
    with pytest.raises(DatasheetError, match=message):
        run = synthetic(**change)
        datasheet.supply_figures(run)


# ----------------------------------------------------------------------------
# Idle shift
# ----------------------------------------------------------------------------

def test_shift_table_holds_each_output_and_the_difference(synthetic):
    run = synthetic()
    figures = datasheet.shift_figures(run)
    assert cells(datasheet.shift_table(figures)) == [
        ["Corner", "Vrefp (mV)", "Vrefn (mV)", "Vrefp - Vrefn (mV)"],
        ["typ", "-0.181", "-0.160", "-0.022"],
        ["slow", "-0.201", "-0.187", "-0.014"],
        ["fast", "-0.218", "-0.229", "0.011"],
    ]
    text = datasheet.shift_text(run, figures)
    assert text.startswith("Here each output moves by -0.229 to -0.160 mV, and the difference by far less, at most 0.022 mV.")
    assert text.endswith("Rows idle_shift_p and idle_shift_n hold each output by itself within 0.02 mV, and their "
                         "status stands in the table of rows above.")


def test_shift_text_says_out_of_reach_only_from_the_configuration(synthetic):
    specs = [dict(spec, out_of_reach=["one", "two", "three"]) if spec["name"].startswith("idle_shift") else spec for spec in SPECS]
    run = synthetic(specs=specs)
    text = datasheet.shift_text(run, datasheet.shift_figures(run))
    assert text.endswith("within 0.02 mV, and the configuration records both as out of reach.")
    run = synthetic(specs=specs, values=dict(VALUES, idle_shift_p=[("typ", -0.01), ("fast", 0.02)],
                                             idle_shift_n=[("typ", 0.0), ("fast", -0.02)]))
    assert datasheet.shift_text(run, datasheet.shift_figures(run)).endswith("within 0.02 mV, and the run meets both.")


def test_shift_text_claims_no_small_difference_that_the_run_lacks(synthetic):
    run = synthetic(top=dict(TOP, slow=(12.61, -0.2011, -0.1874, -0.09)))
    text = datasheet.shift_text(run, datasheet.shift_figures(run))
    assert text.startswith("Here each output moves by -0.229 to -0.160 mV, and the difference by up to 0.090 mV.")


def test_shift_needs_the_difference_in_every_log(synthetic):
    run = synthetic()
    log = run.folder / "spec" / "top" / "fast" / "command.log"
    log.write_text(log.read_text().replace("shift_difference_mv", "shift_sum_mv"))
    with pytest.raises(DatasheetError, match="does not print shift_difference_mv"):
        datasheet.shift_figures(run)
    (run.folder / "spec" / "top" / "typ" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="top log at typ is missing"):
        datasheet.shift_figures(run)


# ----------------------------------------------------------------------------
# Drift and the text
# ----------------------------------------------------------------------------

def test_drift_table_and_text(synthetic):
    run = synthetic()
    figures = datasheet.drift_figures(run)
    assert cells(datasheet.drift_table(figures))[1:] == [
        ["typ", "0.009", "-0.003", "0.000", "0.003", "0.009"],
        ["slow", "0.012", "0.004", "-0.011", "0.002", "0.012"],
        ["fast", "0.081", "-0.020", "0.030", "-0.050", "0.081"],
    ]
    assert datasheet.drift_text(run, figures) == (
        "On these forced offsets, which have no temperature coefficient, the trim weight alone leaves at most 0.081 mV at "
        "the far temperature, at fast, against the 0.49 mV of row trim_drift.")


@pytest.mark.parametrize("drift, corner", [
    (dict(DRIFT, typ=(-0.62, 0.1, 0.0, 0.0)), "typ"),
    (dict(DRIFT, fast=(0.0, 0.1, -0.62, 0.0)), "fast"),
])
def test_drift_text_names_the_worst_wherever_it_stands(synthetic, drift, corner):
    run = synthetic(drift=drift)
    text = datasheet.drift_text(run, datasheet.drift_figures(run))
    assert text == (f"On these forced offsets, which have no temperature coefficient, the trim weight alone leaves at "
                    f"most 0.620 mV at the far temperature, at {corner}, against the 0.49 mV of row trim_drift, which "
                    "it exceeds, so the trim weight itself drifts.")


def test_drift_needs_its_log(synthetic):
    run = synthetic()
    (run.folder / "spec" / "trim_drift" / "slow" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="trim_drift log at slow is missing"):
        datasheet.drift_figures(run)


def test_mismatch_table_and_text(synthetic):
    run = synthetic()
    figures = datasheet.mismatch_figures(run)
    assert cells(datasheet.mismatch_table(figures))[1:] == [
        ["1", "0.100", "-0.020", "0.120", "-0.110", "0.120"],
        ["2", "-0.200", "0.110", "-0.310", "0.300", "0.310"],
        ["3", "0.030", "-0.020", "0.050", "-0.050", "0.050"],
    ]
    assert datasheet.mismatch_text(run, figures) == (
        "The largest move is 0.310 mV, on sample 2, against the 0.49 mV of row trim_drift_mismatch, so a part "
        "calibrated at one temperature end holds its difference within that figure at the other.")


@pytest.mark.parametrize("mismatch, sample", [
    (MISMATCH | {1: (0.3, -0.3, 0.6, -0.62)}, 1),
    (MISMATCH | {3: (0.3, -0.3, 0.62, -0.6)}, 3),
])
def test_mismatch_text_names_the_worst_sample_wherever_it_stands(synthetic, mismatch, sample):
    run = synthetic(mismatch=mismatch)
    text = datasheet.mismatch_text(run, datasheet.mismatch_figures(run))
    assert text.startswith(f"The largest move is 0.620 mV, on sample {sample}, against the 0.49 mV of row "
                           "trim_drift_mismatch, which it exceeds.")


def test_mismatch_needs_every_sample(synthetic):
    run = synthetic()
    (run.folder / "spec" / "drift_mismatch" / "typ_sample_3" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="drift_mismatch log at typ_sample_3 is missing"):
        datasheet.mismatch_figures(run)


def test_page_fills_every_field_from_the_run(synthetic):
    text = datasheet.page(synthetic())
    assert "$" not in text
    assert "puts the Vrefp follower at 3.76 mA at typ" in text
    assert "no later than 6.02 us after VDDA reaches 90 % (worst at slow)" in text
    assert "at most 15 mA over the load cycles (row supply_current)" in text
    assert "holds the calibration at typ to at most 14 mA" in text
    assert "stays within 0.307 mV (row finish_error, worst at fast)" in text
    for old in ("5.2 mA", "4.0 mA", "1.25 mA", "proportional", "three sigma part uses up"):
        assert old not in text


def test_page_needs_the_lock_start(synthetic):
    with pytest.raises(DatasheetError, match="row lock_start has no figure"):
        datasheet.page(synthetic(specs=[spec for spec in SPECS if spec["name"] != "lock_start"],
                                 values={name: found for name, found in VALUES.items() if name != "lock_start"}))
