# ============================================================================
# test_logic_flow.py -- report readers of the logic flow script
# ============================================================================
import klayout.db as db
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


def die_layout(path, layers):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 150000, 150000))
    for layer, datatype in layers:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(20000, 20000, 21000, 21000))
    layout.write(str(path))


def shapes(path, layer, datatype):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(layer, datatype)
    region = db.Region()
    if index is not None:
        # A region made straight from the iterator reads the layout lazily, and
        # the layout is gone once this returns, so the shapes are copied.
        region.insert(layout.top_cell().begin_shapes_rec(index))
    return region


def test_frame_rings_the_die_and_unframe_takes_it_out(tmp_path):
    die_layout(tmp_path / "final.gds", logic_flow.FILL_LAYERS.values())
    logic_flow.frame(tmp_path / "final.gds", tmp_path / "framed.gds")
    ring = shapes(tmp_path / "framed.gds", *logic_flow.SEAL)
    assert ring.merged().holes().area() == 150000 * 150000
    logic_flow.unframe(tmp_path / "framed.gds", tmp_path / "filled.gds")
    assert shapes(tmp_path / "filled.gds", *logic_flow.SEAL).is_empty()
    assert not shapes(tmp_path / "filled.gds", 10, 22).is_empty()


def test_a_layer_left_unfilled_fails(tmp_path):
    layers = [pair for name, pair in logic_flow.FILL_LAYERS.items() if name != "Metal3"]
    die_layout(tmp_path / "final.gds", layers)
    logic_flow.frame(tmp_path / "final.gds", tmp_path / "framed.gds")
    with pytest.raises(logic_flow.FlowError, match="Metal3"):
        logic_flow.unframe(tmp_path / "framed.gds", tmp_path / "filled.gds")


def test_a_block_with_its_own_seal_ring_fails(tmp_path):
    die_layout(tmp_path / "final.gds", [logic_flow.SEAL])
    with pytest.raises(logic_flow.FlowError):
        logic_flow.frame(tmp_path / "final.gds", tmp_path / "framed.gds")


MACRO = """	distances = {
		'distance_m1' => 1.5,
		'distance_m2' => 1.5,
		'distance_m3' => 2.0,
		'distance_m4' => 2.0,
		'distance_m5' => 2.0
	}
"""


def test_metal_distances_set_each_layer_once():
    text = logic_flow.metal_distances(MACRO, [0.42, 0.5, 0.6, 1.0, 1.25])
    assert "'distance_m1' => 0.42," in text
    assert "'distance_m5' => 1.25\n" in text
    with pytest.raises(logic_flow.FlowError, match="distance_m3"):
        logic_flow.metal_distances(MACRO.replace("'distance_m3' => 2.0,\n", ""), [0.42] * 5)


DENSITY_LOG = "".join(
    f"2026-01-01 00:00:00 +0000: Memory Usage (1K) : {name:<10s} Density % = {value:5.2f}%  [Min = 35.00%]\n"
    for name, value in zip(logic_flow.FILL_LAYERS, [35.9, 20.62, 43.93, 39.14, 41.9, 48.37, 48.36, 32.9, 28.22]))


def test_kit_densities_are_read_for_every_layer():
    densities = logic_flow.kit_densities(DENSITY_LOG, "kit_density.log")
    assert densities["Metal2"] == 39.14
    assert densities["TopMetal2"] == 28.22
    with pytest.raises(logic_flow.FlowError, match="GatPoly"):
        logic_flow.kit_densities(DENSITY_LOG.replace("GatPoly", "Poly"), "kit_density.log")


@pytest.mark.parametrize("code, markers, passes", [(0, 0, True), (1, 3, True), (1, 0, False), (0, 2, False),
                                                   (2, 0, False)])
def test_kit_exit_code_must_agree_with_its_markers(code, markers, passes):
    if passes:
        logic_flow.kit_verdict("kit_density", code, markers)
    else:
        with pytest.raises(logic_flow.FlowError):
            logic_flow.kit_verdict("kit_density", code, markers)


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
