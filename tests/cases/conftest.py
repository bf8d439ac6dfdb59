# ============================================================================
# conftest.py -- raw files with known waveforms, written by ngspice
# ============================================================================
import subprocess

import numpy as np
import pytest


def pwl(time, wave):
    return " ".join(f"{t:.6e} {v:.9f}" for t, v in zip(time, wave))


@pytest.fixture
def write_raw(tmp_path):
    """Turn named waveforms on one time grid into an ngspice transient raw file."""

    def write(time, waves, name="known"):
        lines = [f"* {name}"]
        for index, (node, wave) in enumerate(waves.items()):
            lines.append(f"v{index} {node} 0 pwl({pwl(time, wave)})")
            lines.append(f"r{index} {node} 0 1meg")
        step = (time[-1] - time[0]) / 2000
        lines += [f".tran {step:.3e} {time[-1]:.6e} 0 {step:.3e}", ".end"]
        deck = tmp_path / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        raw = tmp_path / f"{name}.raw"
        subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=tmp_path, capture_output=True, check=True)
        return raw

    return write


def phase2_clock(time, period, high_from, high_to, volts=3.3):
    """A phase-2 clock, high from high_from to high_to within each period, with 100 ps edges."""
    edge = 100e-12
    phase = np.mod(time, period)
    rise = np.clip((phase - high_from) / edge, 0, 1)
    fall = np.clip((phase - high_to) / edge, 0, 1)
    return volts * (rise - fall)
