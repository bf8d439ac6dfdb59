# ============================================================================
# test_model.py -- figures and fits of the model benches
# ============================================================================
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import phase2_clock
from refdrive import measure, model, model_long

GM, GMS, GAIN, UGB = 32e-3, 38e-3, 1000.0, 7e6
KNOWN = {"share": 0.12, "gdrive": 16e-3, "cgate": 3.8e-12, "cgs": 4.0e-12, "cout": 20.6e-12,
         "crep": 1.3e-12, "ccouple": 180e-15, "cgsrep": 0.25e-12}


# ----------------------------------------------------------------------------
# Printed figures and data files
# ----------------------------------------------------------------------------

def test_printed_figures_read_back():
    log = "Doing analysis at TEMP = 27\nout_fig = 1.500101812530e+00\nsink_fig = 4.026480505525e-03\nother = 3\n"
    assert model.printed(log, ["out", "sink"]) == pytest.approx({"out": 1.50010181253, "sink": 4.026480505525e-3})


@pytest.mark.parametrize("log", [
    "out_fig = 1.5\n",                          # sink missing
    "out_fig = 1.5\nsink_fig = 4e-3\nsink_fig = 4e-3\n",
    "out_fig = 1.5\nsink_fig = $&sink\n",
])
def test_missing_twice_or_garbled_figure_fails(log):
    with pytest.raises(measure.MeasureError):
        model.printed(log, ["out", "sink"])


def test_ac_table_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    rows = [f" {f:.6e} {f * 1e-9:.6e} {-f * 2e-9:.6e} {f:.6e} 1.0 0.5" for f in np.logspace(1, 3, 12)]
    path.write_text("\n".join(rows) + "\n")
    frequency, (first, second) = model.table(path, 2)
    assert frequency[0] == pytest.approx(10)
    assert first[0] == pytest.approx(1e-8 - 2e-8j)
    assert second[-1] == pytest.approx(1.0 + 0.5j)


@pytest.mark.parametrize("text", [
    "1 2 3\n" * 12,                             # one vector where two are expected
    "1 2 3 1 2 3\n" * 3,                        # too few points
    "".join(f"{k} 2 3 {k} 2 x\n" for k in range(12)),
    "".join(f"{12 - k} 2 3 {12 - k} 2 3\n" for k in range(12)),
])
def test_garbled_ac_table_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model.table(path, 2)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.waveform(tmp_path / "pulse.txt")


# ----------------------------------------------------------------------------
# Loop and gate fits
# ----------------------------------------------------------------------------

def test_loop_figures_of_a_one_pole_loop():
    frequency = np.logspace(1, 9, 161)
    loop = GAIN / (1 + 1j * frequency * GAIN / UGB)
    # Equal voltage and current ratios of 2T + 1 make the two-injection formula give T.
    gain, crossing = model.loop_figures(frequency, 2 * loop + 1, 2 * loop + 1)
    assert gain == pytest.approx(GAIN, rel=1e-3)
    assert crossing == pytest.approx(UGB, rel=0.01)


def test_loop_that_never_crosses_unity_fails():
    frequency = np.logspace(1, 9, 161)
    loop = 0.5 / (1 + 1j * frequency / 1e6)
    with pytest.raises(measure.MeasureError):
        model.loop_figures(frequency, 2 * loop + 1, 2 * loop + 1)


def responses(frequency, known):
    """Output, gate, amplifier output and replica of the model's small-signal equations for
    1 A drawn from the output."""
    slope = GMS / GM
    rate = 2 * np.pi * UGB * slope
    found = []
    for value in frequency:
        jw = 2j * np.pi * value
        system = np.array([
            [GMS + jw * (known["cout"] + known["cgs"] + known["ccouple"]), -(GM + jw * known["cgs"]), 0, -jw * known["ccouple"]],
            [-jw * known["cgs"], known["gdrive"] + jw * (known["cgs"] + known["cgate"] + known["cgsrep"]), -known["gdrive"], -jw * known["cgsrep"]],
            [0, -jw * known["share"], jw + rate / (slope * GAIN), rate],
            [-jw * known["ccouple"], -(GM * model.REPLICA + jw * known["cgsrep"]), 0,
             GMS * model.REPLICA + jw * (known["crep"] + known["ccouple"] + known["cgsrep"])]])
        found.append(np.linalg.solve(system, [-1, 0, 0, 0]))
    return list(np.array(found).T)


def test_gate_fit_recovers_known_parameters():
    frequency = np.logspace(6, 10, 81)
    got = model.gate_figures(frequency, *responses(frequency, KNOWN), GM, GMS, GAIN, UGB)
    for name, value in KNOWN.items():
        assert got[name] == pytest.approx(value, rel=1e-6), name


def test_gate_fit_sees_a_doubled_gate_capacitor():
    frequency = np.logspace(6, 10, 81)
    got = model.gate_figures(frequency, *responses(frequency, dict(KNOWN, cgate=2 * KNOWN["cgate"])), GM, GMS, GAIN, UGB)
    assert got["cgate"] == pytest.approx(2 * KNOWN["cgate"], rel=1e-6)
    assert got["gdrive"] == pytest.approx(KNOWN["gdrive"], rel=1e-6)


def test_gate_fit_out_of_range_fails():
    frequency = np.logspace(6, 10, 81)
    out, gate, loop, replica = responses(frequency, KNOWN)
    with pytest.raises(measure.MeasureError):
        model.gate_figures(frequency, out, -gate, loop, replica, GM, GMS, GAIN, UGB)


# ----------------------------------------------------------------------------
# Pulse refinement
# ----------------------------------------------------------------------------

def test_golden_search_finds_the_minimum():
    assert model.golden(lambda x: (x - 0.83) ** 2, 0.5, 1.5, 30) == pytest.approx(0.83, abs=1e-4)


def test_pulse_error_of_known_shapes():
    time = np.linspace(0, model.PULSE_STOP, 4001)
    start = model.PULSE[1]
    reference = np.where(time > start, 1e-3 * np.exp(-(time - start) / 1e-9), 0.0) + 1.5
    trial = reference + np.where(time > start, 20e-6, 0.0) + 0.2
    assert model.pulse_error((time, reference), (time, trial)) == pytest.approx(20e-6, rel=1e-6)


def test_pulse_run_short_of_the_window_fails():
    time = np.linspace(0, model.PULSE[1] + 2e-9, 400)
    with pytest.raises(measure.MeasureError):
        model.pulse_error((time, time * 0), (time, time * 0))


# ----------------------------------------------------------------------------
# Trim law and codes
# ----------------------------------------------------------------------------

def test_width_against_mid_code():
    assert model.width(128, 0) == pytest.approx(1.0)
    assert model.width(0, 0) == pytest.approx(544 / 672)
    assert model.width(255, 1) == pytest.approx(799.5 / 672)


@pytest.mark.parametrize("offset, code", [(0.1e-3, (127, 1)), (-0.1e-3, (128, 1)), (-1.0e-3, (134, 1))])
def test_landed_code_is_the_nearest_half_step(offset, code):
    # 105 mV per unit of ln W is 0.156 mV per step near mid code.
    assert model_long.landed({"offset": offset, "weight": 0.105}) == code


# ----------------------------------------------------------------------------
# Agreement at the sampling instants
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model_values, transistor_values", [([0.1, -0.2, 0.05], [0.0, 0.1, 0.0]),
                                                             ([-0.2, 0.1, 0.05], [0.1, 0.0, 0.0])])
def test_agreement_takes_the_worst_difference_in_either_order(model_values, transistor_values):
    assert model.agreement(model_values, transistor_values) == pytest.approx(-0.3)


def test_agreement_of_unequal_runs_fails():
    with pytest.raises(measure.MeasureError):
        model.agreement([0.1, 0.2], [0.1])


def loaded_raw(write_raw, vdd, cycles):
    grid = np.arange(0, (cycles + 0.5) * 10e-9, 10e-12)
    step = np.floor(grid / 10e-9)
    vrefp = 1.5 + 1e-5 * step
    vrefn = np.full_like(grid, 0.5 - 2e-4)
    clock = phase2_clock(grid, 10e-9, 5.2e-9, 9.6e-9, volts=vdd)
    return write_raw(grid, {"vrefp": vrefp, "vrefn": vrefn, "p2": clock}, name="loaded")


def test_errors_at_the_sampling_instants(write_raw):
    raw = loaded_raw(write_raw, 3.3, model.WARMUP + model.CYCLES)
    instants, errors, sides = model.errors(raw, SimpleNamespace(vdd=3.3))
    assert len(instants) == model.CYCLES
    # The 1 % onset of each fall lies one ps into the edge.
    assert instants[0] == pytest.approx(49.6e-9 + 1e-12, abs=1e-12)
    cycle = np.arange(model.WARMUP, model.WARMUP + model.CYCLES)
    assert errors == pytest.approx(1e-5 * cycle + 2e-4, abs=1e-8)
    assert sides["n"] == pytest.approx(0.5 - 2e-4)


def test_errors_of_a_short_run_fail(write_raw):
    raw = loaded_raw(write_raw, 3.3, model.WARMUP + model.CYCLES - 2)
    with pytest.raises(measure.MeasureError):
        model.errors(raw, SimpleNamespace(vdd=3.3))


def test_errors_of_a_truncated_raw_file_fail(write_raw, tmp_path):
    raw = loaded_raw(write_raw, 3.3, model.WARMUP + model.CYCLES)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    with pytest.raises(measure.MeasureError):
        model.errors(cut, SimpleNamespace(vdd=3.3))


def test_long_run_errors_on_the_unit_clock(write_raw, monkeypatch):
    monkeypatch.setattr(model_long, "CYCLES", 16)
    raw = loaded_raw(write_raw, 1.0, model_long.WARMUP + 16)
    errors = model_long.errors(raw)
    cycle = np.arange(model_long.WARMUP, model_long.WARMUP + 16)
    assert errors == pytest.approx(1e-5 * cycle + 2e-4, abs=1e-8)
    monkeypatch.setattr(model_long, "CYCLES", 17)
    with pytest.raises(measure.MeasureError):
        model_long.errors(raw)
