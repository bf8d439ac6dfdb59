# ============================================================================
# test_lines.py -- trim lines of the thermometer decode
# ============================================================================
import pytest

from refdrive import bench


@pytest.mark.parametrize("code", [0, 1, 15, 16, 127, 128, 129, 240, 255])
def test_code_survives_the_lines(code):
    for half in (0, 1):
        levels = bench.line_levels("p", code, half)
        assert bench.code_of("p", levels) == (code, half)


def test_units_follow_the_top_bits():
    levels = bench.line_levels("n", 0x9A, 0)
    assert [levels[f"unitn{k}"] for k in range(15)] == [1] * 9 + [0] * 6
    assert [levels[f"lown{k}"] for k in range(4)] == [0, 1, 0, 1]


def test_broken_thermometer_fails():
    levels = bench.line_levels("p", 128, 0)
    levels["unitp3"] = 0
    with pytest.raises(ValueError):
        bench.code_of("p", levels)
