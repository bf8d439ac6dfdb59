# ============================================================================
# test_drift.py -- trim decode and figures of the drift bench
# ============================================================================
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from refdrive import bench, drift, measure

VDD = 3.3
NAMES = [f"{kind}_{order}" for kind in ("code_p", "code_n", "residue", "drift") for order in drift.ORDERS]


def decoded(side, step):
    """Line voltages that the deck's behavioural sources give for one half step."""
    levels = {}
    for line in drift.trim_sources(SimpleNamespace(vdd=VDD), side).splitlines():
        if line.startswith("B"):
            name, rest = line.split(None, 1)
            expression = rest.split("V = ", 1)[1].replace(f"V(code{side})", str(step))
            levels[re.sub(r"_src.*", "", rest.split()[0])] = eval(expression, {"floor": math.floor})
    return levels


# ----------------------------------------------------------------------------
# Decode
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["p", "n"])
def test_every_half_step_drives_the_lines_of_its_code(side):
    for step in range(drift.STEPS):
        wanted = bench.line_levels(side, step >> 1, step & 1)
        got = decoded(side, step)
        assert got.keys() == wanted.keys()
        for line, level in wanted.items():
            assert got[line] == pytest.approx(VDD * (1 - level)), (step, line)


def test_mid_code_turns_on_eight_units_and_nothing_else():
    got = decoded("p", 256)
    assert [got[f"unitp{k}"] for k in range(15)] == [0.0] * 8 + [VDD] * 7
    assert [got[f"lowp{k}"] for k in range(4)] == [VDD] * 4
    assert got["halfp"] == VDD


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def log_of(values):
    return "\n".join(["Doing analysis at TEMP = -40.000000"] + [f"{name} = {value}" for name, value in values.items()])


def test_figures_read_back_as_printed():
    values = {name: 0.25 * index - 1 for index, name in enumerate(NAMES)}
    assert drift.figures(log_of(values)) == pytest.approx(values)


def test_missing_figure_fails():
    values = {name: 1.0 for name in NAMES[:-1]}
    with pytest.raises(measure.MeasureError):
        drift.figures(log_of(values))


def test_garbled_figure_fails():
    values = {name: 1.0 for name in NAMES}
    values["drift_hot_to_cold"] = "$&error"
    with pytest.raises(measure.MeasureError):
        drift.figures(log_of(values))


@pytest.mark.parametrize("first, second", [((0.3, -1.2), (0.9, 0.1)), ((0.9, 0.1), (0.3, -1.2))])
def test_worst_drift_takes_the_largest_magnitude(first, second):
    results = {
        "forced": {"drift_cold_to_hot": first[0], "drift_hot_to_cold": first[1]},
        "mirrored": {"drift_cold_to_hot": second[0], "drift_hot_to_cold": second[1]},
    }
    assert drift.worst_drift(results) == pytest.approx(1.2)


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

STEP = 0.1e-3
POINTS = 2 * drift.WINDOW + 1


def transfers(offset_p=(0.0, 0.0), offset_n=(0.0, 0.0)):
    """Swept waves of a part whose outputs rise by STEP a half step and sit offset from their
    targets at mid code, cold in row 0 and hot in row 1."""
    steps = np.arange(POINTS) - drift.WINDOW
    waves = {"v(vtop)": np.full((2, POINTS), 1.5), "v(vrn)": np.full((2, POINTS), 0.5)}
    waves["v(vrefp)"] = np.array([1.5 + offset + STEP * steps for offset in offset_p])
    waves["v(vrefn)"] = np.array([0.5 + offset + STEP * steps for offset in offset_n])
    return waves


def test_a_part_whose_offset_stays_put_does_not_move():
    values = drift.mismatch_figures(transfers((1.2e-3, 1.2e-3), (-0.7e-3, -0.7e-3)))
    assert values["code_p_cold_to_hot"] == pytest.approx((drift.MID - 12) / 2)
    assert values["code_n_hot_to_cold"] == pytest.approx((drift.MID + 7) / 2)
    for order in drift.ORDERS:
        assert values[f"move_{order}"] == pytest.approx(0.0, abs=1e-9)
        assert values[f"residue_{order}"] == pytest.approx(0.0, abs=1e-9)


def test_a_drifting_offset_moves_the_difference_by_its_change_in_both_orders():
    # Vrefp 0.3 mV higher hot than cold, Vrefn 0.2 mV lower: the difference gains 0.5 mV
    # from cold to hot, and loses it the other way.
    values = drift.mismatch_figures(transfers((1.0e-3, 1.3e-3), (0.4e-3, 0.2e-3)))
    assert values["move_cold_to_hot"] == pytest.approx(0.5)
    assert values["move_hot_to_cold"] == pytest.approx(-0.5)
    assert values["move_p_cold_to_hot"] == pytest.approx(0.3)
    assert values["move_n_cold_to_hot"] == pytest.approx(-0.2)
    assert values["error_cold_to_hot"] == pytest.approx(0.5)


def test_the_nearest_half_step_wins_and_not_the_floor():
    # 0.8 of a half step below the target at mid code and 0.2 above it one half step up:
    # the code above is nearer.
    values = drift.mismatch_figures(transfers((-0.08e-3, -0.08e-3)))
    assert values["code_p_cold_to_hot"] == pytest.approx((drift.MID + 1) / 2)
    assert values["residue_cold_to_hot"] == pytest.approx(0.02)


def test_a_target_outside_the_window_fails():
    with pytest.raises(measure.MeasureError, match="edge"):
        drift.mismatch_figures(transfers((-8e-3, -8e-3)))


def test_a_short_or_missing_raw_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        drift.swept(tmp_path / "missing.raw", POINTS)
    (tmp_path / "cut.raw").write_bytes(b"Title: cut\nNo. Points: 3\n")
    with pytest.raises(measure.MeasureError):
        drift.swept(tmp_path / "cut.raw", POINTS)
