# ============================================================================
# test_datasheet.py -- run files that the datasheet reads
# ============================================================================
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
