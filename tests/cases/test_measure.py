# ============================================================================
# test_measure.py -- reference error measurement on known waveforms
# ============================================================================
import numpy as np
import pytest

from refdrive import measure
from conftest import phase2_clock

PERIOD = 10e-9
RISE, FALL = 5.2e-9, 9.4e-9        # phase 2 high from 5.2 ns to 9.4 ns of each period
GRID = np.arange(0, 8 * PERIOD + 1e-15, 10e-12)


def sampled_error(raw, start=0.0):
    time, waves = measure.read(raw, ["v(vrefp)", "v(vrefn)", "v(phase2)"])
    instants = measure.sampling_instants(time, waves["v(phase2)"], 1.65, start)
    errors = measure.reference_error(time, waves["v(vrefp)"], waves["v(vrefn)"], instants)
    return errors, instants


# ----------------------------------------------------------------------------
# Known droop
# ----------------------------------------------------------------------------

def test_step_with_known_droop(write_raw):
    # A 45 mV kick where phase 2 crosses mid-level decays with 0.57 ns, so 4.2 ns later 45 mV x exp(-4.2/0.57) is left.
    tau, kick = 0.57e-9, 0.045
    since = np.mod(GRID, PERIOD) - (RISE + 50e-12)
    droop = np.where(since >= 0, kick * np.exp(-np.clip(since, 0, None) / tau), 0.0)
    vrefp = 1.5 - droop
    vrefn = np.full_like(GRID, 0.5)
    raw = write_raw(GRID, {"vrefp": vrefp, "vrefn": vrefn, "phase2": phase2_clock(GRID, PERIOD, RISE, FALL)})

    errors, instants = sampled_error(raw)
    expected = -kick * np.exp(-(FALL - RISE) / tau)
    assert len(instants) == 8
    assert np.allclose(errors, expected, rtol=0.03)

    time, waves = measure.read(raw, ["v(vrefp)", "v(phase2)"])
    rising = measure.edges(time, waves["v(phase2)"], 1.65, falling=False)
    falling = measure.edges(time, waves["v(phase2)"], 1.65, falling=True)
    found = measure.kicks(time, waves["v(vrefp)"], rising, falling)
    assert len(found) == 7
    assert np.allclose(found, -kick, rtol=0.03)


# ----------------------------------------------------------------------------
# Sampling edge
# ----------------------------------------------------------------------------

def test_samples_at_falling_edge_of_phase_two(write_raw):
    # 0.3 mV high at the end of phase 2, 5 mV low at its start: only the first is the sampled error.
    phase = np.mod(GRID, PERIOD)
    vrefp = np.where((phase > 4e-9) & (phase < 7e-9), 1.5 - 0.005, 1.5 + 0.0003)
    vrefn = np.full_like(GRID, 0.5)
    clock = phase2_clock(GRID, PERIOD, RISE, FALL)
    raw = write_raw(GRID, {"vrefp": vrefp, "vrefn": vrefn, "phase2": clock})
    errors, instants = sampled_error(raw)
    assert np.allclose(errors, 0.0003, atol=1e-6)
    assert np.allclose(np.mod(instants, PERIOD), FALL + 50e-12, atol=5e-12)

    swapped = write_raw(GRID, {"vrefp": vrefp, "vrefn": vrefn, "phase2": 3.3 - clock}, name="swapped")
    errors, _ = sampled_error(swapped)
    assert np.allclose(errors, -0.005, atol=1e-6)


def test_swapped_references_give_the_sign(write_raw):
    vrefp = np.full_like(GRID, 1.5002)
    vrefn = np.full_like(GRID, 0.5)
    clock = phase2_clock(GRID, PERIOD, RISE, FALL)
    errors, _ = sampled_error(write_raw(GRID, {"vrefp": vrefp, "vrefn": vrefn, "phase2": clock}))
    assert np.allclose(errors, 0.0002, atol=1e-7)
    errors, _ = sampled_error(write_raw(GRID, {"vrefp": vrefn, "vrefn": vrefp, "phase2": clock}, name="crossed"))
    assert np.allclose(errors, -2.0002, atol=1e-6)


# ----------------------------------------------------------------------------
# Worst of unequal errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors_in_both_orders(write_raw, order):
    # Vrefp and Vrefn move by different amounts in different cycles; the worst is -0.4 mV in either order.
    per_cycle_p = np.array([0.1, -0.3, 0.2, 0.0, 0.05, -0.1, 0.15, 0.12])[::order] * 1e-3
    per_cycle_n = np.array([0.0, 0.1, -0.1, 0.05, 0.0, 0.0, 0.0, 0.0])[::order] * 1e-3
    cycle = np.minimum((GRID // PERIOD).astype(int), 7)
    vrefp = 1.5 + per_cycle_p[cycle]
    vrefn = 0.5 + per_cycle_n[cycle]
    raw = write_raw(GRID, {"vrefp": vrefp, "vrefn": vrefn, "phase2": phase2_clock(GRID, PERIOD, RISE, FALL)})
    errors, _ = sampled_error(raw)
    value, index = measure.worst(errors)
    assert value == pytest.approx(-0.4e-3, abs=1e-7)
    assert index == (1 if order == 1 else 6)
    assert measure.worst([0.2, -0.5, 0.3])[0] == -0.5
    assert measure.worst([0.3, -0.5, 0.2][::-1])[0] == -0.5


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

def test_truncated_raw_file_fails(write_raw, tmp_path):
    vrefp = np.full_like(GRID, 1.5)
    raw = write_raw(GRID, {"vrefp": vrefp, "vrefn": vrefp - 1.0, "phase2": phase2_clock(GRID, PERIOD, RISE, FALL)})
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[: raw.stat().st_size * 2 // 3])
    with pytest.raises(measure.MeasureError):
        measure.read(cut, ["v(vrefp)", "v(vrefn)", "v(phase2)"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read(tmp_path / "none.raw", ["v(vrefp)"])


def test_no_sampling_edge_fails(write_raw):
    flat = np.full_like(GRID, 1.5)
    raw = write_raw(GRID, {"vrefp": flat, "vrefn": flat - 1.0, "phase2": np.zeros_like(GRID)})
    with pytest.raises(measure.MeasureError):
        sampled_error(raw)
