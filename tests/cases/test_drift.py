# ============================================================================
# test_drift.py -- trim decode and figures of the drift bench
# ============================================================================
import math
import re
from types import SimpleNamespace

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
