# ============================================================================
# test_logic_flow.py -- report readers of the logic flow script
# ============================================================================
import pytest

from scripts import logic_flow

FINISH = """
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 0

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 1

max cap violation count 0
setup violation count 3
hold violation count 0
"""

ROUTE = """violation type: Short
\tsrcs: net:_101_ net:_102_
\tbbox = ( 10.5, 20.1 ) - ( 10.7, 20.3 ) on Layer Metal2
violation type: Metal3.Spacing
\tsrcs: net:_7_
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer Metal3
"""


def database(items, rules=(("M1.b", "Min. Metal1 space or notch = 0.18"),
                           ("M2.j/k", "Global Metal2 density [%] = 35.00 .. 60.00"),
                           ("AFil.g2/g3", "Activ coverage ratio for any 800 x 800 um2 chip area"))):
    categories = "".join(f"<category><name>{name}</name><description>{text}</description>"
                         f"<categories></categories></category>" for name, text in rules)
    markers = "".join(f"<item><category>'{name}'</category><cell>top</cell></item>" for name in items)
    return (f'<?xml version="1.0" encoding="utf-8"?><report-database><categories>{categories}'
            f"</categories><items>{markers}</items></report-database>")


def test_route_markers_are_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(ROUTE)
    assert logic_flow.route_markers(report) == 2
    report.write_text("")
    assert logic_flow.route_markers(report) == 0


@pytest.mark.parametrize("text", [None, "[ERROR DRT-0001] something else\n"])
def test_route_report_missing_or_unread_fails(tmp_path, text):
    report = tmp_path / "5_route_drc.rpt"
    if text is not None:
        report.write_text(text)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_markers(report)


def test_finish_counts(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FINISH)
    counts = logic_flow.finish_markers(report)
    assert counts == {"max slew": 0, "max fanout": 1, "max cap": 0, "setup": 3, "hold": 0}


def test_finish_report_without_a_count_fails(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FINISH.replace("hold violation count 0\n", ""))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.finish_markers(report)


def test_density_markers_are_kept_apart(tmp_path):
    report = tmp_path / "6_drc.lyrdb"
    report.write_text(database(["M2.j/k", "M1.b", "AFil.g2/g3", "M1.b", "M1.b"]))
    assert logic_flow.klayout_markers(report) == (2, 3)


@pytest.mark.parametrize("text", ["truncated", "unknown rule"])
def test_garbled_drc_database_fails(tmp_path, text):
    report = tmp_path / "6_drc.lyrdb"
    whole = database(["M1.b"])
    report.write_text(whole[: len(whole) // 2] if text == "truncated" else database(["V9.z"]))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.klayout_markers(report)


def test_worst_slack_in_both_orders():
    slow_worse = {"slow": {"hold_slack_ns": 0.02}, "fast": {"hold_slack_ns": 0.30}}
    fast_worse = {"slow": {"hold_slack_ns": 0.30}, "fast": {"hold_slack_ns": -0.02}}
    assert logic_flow.worst(slow_worse, "hold_slack_ns") == 0.02
    assert logic_flow.worst(fast_worse, "hold_slack_ns") == -0.02


def test_unbounded_slack_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figure("setup_slack_ns = 1e+30\n", "setup_slack_ns", "timing_slow.log")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figure("hold_slack_ns = 0.1\nhold_slack_ns = 0.2\n", "hold_slack_ns", "timing_fast.log")
    assert logic_flow.figure("setup_slack_ns = 5.3460\n", "setup_slack_ns", "timing_slow.log") == 5.346
