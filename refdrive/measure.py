# ============================================================================
# measure.py -- reference error at the MDAC sampling instants
# ============================================================================
from pathlib import Path

import numpy as np
from spicelib import RawRead

TARGET = 1.000


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read(path, names):
    """Time and the named vectors of a transient raw file, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    try:
        raw = RawRead(str(path), traces_to_read=list(names), dialect="ngspice", verbose=False)
        time = np.abs(np.asarray(raw.get_axis(), dtype=float))
        waves = {name: np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names}
    except Exception as error:
        raise MeasureError(f"{path} can't be read: {error}") from error
    expected = int(raw.get_raw_property("No. Points"))
    if len(time) != expected or any(len(wave) != expected for wave in waves.values()):
        raise MeasureError(f"{path} holds {len(time)} of {expected} points")
    if expected < 2 or np.any(np.diff(time) < 0) or not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise MeasureError(f"{path} holds no usable transient")
    return time, waves


# ----------------------------------------------------------------------------
# Edges and samples
# ----------------------------------------------------------------------------

def edges(time, wave, level, falling):
    """Times at which the wave crosses the level in one direction, by linear interpolation."""
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, wave, instants):
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(instants, time, wave)


def sampling_instants(time, phase2, level, start=0.0):
    """Falling edges of phase 2 after start: the moments the MDAC samples its reference."""
    instants = edges(time, phase2, level, falling=True)
    instants = instants[instants > start]
    if not len(instants):
        raise MeasureError("phase 2 never falls after the start")
    return instants


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise MeasureError("nothing to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def reference_error(time, vrefp, vrefn, instants, target=TARGET):
    """Vrefp - Vrefn - target at each instant, in volts."""
    return sample(time, vrefp, instants) - sample(time, vrefn, instants) - target


def kicks(time, wave, rising2, falling2):
    """Largest excursion in each phase 2 from the value at the sampling instant before it."""
    found = []
    for start in rising2:
        before, after = falling2[falling2 < start], falling2[falling2 > start]
        if not len(before) or not len(after):
            continue
        settled = sample(time, wave, before[-1:])[0]
        inside = (time >= start) & (time <= after[0])
        if not inside.any():
            raise MeasureError("a phase 2 holds no time point")
        found.append(worst(wave[inside] - settled)[0])
    if not found:
        raise MeasureError("no whole phase 2 follows a sampling instant")
    return np.array(found)
