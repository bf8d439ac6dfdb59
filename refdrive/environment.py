# ============================================================================
# environment.py -- references under amplifier load, aggressor, long run
# ============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from refdrive import bench, drift, measure, top

CYCLES = 16
WARMUP = 4
SEED = 2031
SAVED = ["v(vrefp)", "v(vrefn)", "v(p2)", "v(xdut.vtop)", "v(xdut.vrn)"]

# Supply aggressor: a bounce of one period after each clock edge (down by half
# its peak-to-peak amplitude, up by the other half and back, each edge 200 ps),
# at a seeded delay of 0 to 5 ns and a seeded amplitude and sign, and one full
# bounce each cycle that ends 0.75 ns before the sampling instant.
BOUNCE_PP = 20e-3
BOUNCE_EDGE = 200e-12
LATE_END = 9.6e-9 - 0.75e-9


# ----------------------------------------------------------------------------
# Calibrated codes
# ----------------------------------------------------------------------------

def search_deck(setting):
    """The chain and both buffers with their trim lines at VDDA levels, as the trim drift bench
    holds them: the level shifters only relay the code, and the whole analog top took four
    times as long for each operating point."""
    control = drift.search() + ['echo "code_p = $bestp"', 'echo "code_n = $bestn"']
    return f"""* calibrated codes by operating points at {setting.corner}
{drift.circuit(setting)}
.control
{chr(10).join(control)}
.endc
.end
"""


def calibrated(setting):
    """Code and half bit of each buffer where a noiseless calibration lands: the half step
    nearest its target."""
    log = setting.run("codes", search_deck(setting))
    found = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in ("code_p", "code_n"):
            found[name.strip()[-1]] = int(value)
    if set(found) != {"p", "n"}:
        raise measure.MeasureError("the code search printed no codes")
    return {side: (count >> 1, count & 1) for side, count in found.items()}


# ----------------------------------------------------------------------------
# Load runs
# ----------------------------------------------------------------------------

def bounce(start, amplitude):
    """Corner points of one bounce."""
    return [(start, 0.0), (start + BOUNCE_EDGE, -amplitude / 2), (start + 2 * BOUNCE_EDGE, amplitude / 2),
            (start + 3 * BOUNCE_EDGE, 0.0)]


def aggressor(setting, cycles, seed):
    """VDDA waveform with the bounces of every cycle, summed where they overlap."""
    rng = np.random.default_rng(seed)
    events = []
    for cycle in range(cycles):
        for edge in (0.0, bench.PERIOD / 2):
            delay, size, sign = rng.uniform(0, 5e-9), rng.uniform(0.25, 1.0), rng.choice([-1, 1])
            events.append(bounce(cycle * bench.PERIOD + edge + delay, sign * size * BOUNCE_PP))
        events.append(bounce(cycle * bench.PERIOD + LATE_END - 3 * BOUNCE_EDGE, BOUNCE_PP))
    times = sorted({t for event in events for t, _ in event} | {0.0})
    levels = sum(np.interp(times, [t for t, _ in event], [v for _, v in event], left=0.0, right=0.0) for event in events)
    points = [(t, setting.vdd + level) for t, level in zip(times, levels)]
    return f"pwl({bench.pwl(points)})"


def load_deck(setting, codes, name, stage="mdac_stage", drawn=None, supply=None, cycles=CYCLES, seed=SEED):
    load, _ = bench.mdac_load(setting, WARMUP * bench.PERIOD, cycles, seed, stage=stage, drawn=drawn)
    stop = (WARMUP + cycles + 0.5) * bench.PERIOD
    vectors = " ".join(SAVED)
    return f"""* {name} at {setting.corner}
{setting.netlist()}{bench.SOLVER}{bench.supplies(setting, supply)}
{bench.held(setting, codes)}
{load}
.control
save {vectors}
tran 20p {stop:.4e} 0 100p
write {name}.raw {vectors}
.endc
.end
"""


def figures(setting, raw, cycles=CYCLES):
    """Error, chain and each output's miss of its target at every sampling instant."""
    time, waves = measure.read(raw, SAVED)
    instants = measure.sampling_instants(time, waves["v(p2)"], top.ONSET * setting.vdd, WARMUP * bench.PERIOD)
    if len(instants) != cycles:
        raise measure.MeasureError(f"{raw.name}: {len(instants)} sampling instants, not {cycles}")
    values = {name: measure.sample(time, waves[name], instants) for name in SAVED if name != "v(p2)"}
    return {
        "error": values["v(vrefp)"] - values["v(vrefn)"] - measure.TARGET,
        "chain": values["v(xdut.vtop)"] - values["v(xdut.vrn)"] - measure.TARGET,
        "miss_p": values["v(vrefp)"] - values["v(xdut.vtop)"],
        "miss_n": values["v(vrefn)"] - values["v(xdut.vrn)"],
    }


def side_by_side(setting, decks, cycles=None):
    """Run the decks side by side, one thread each, and take the figures of each."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(setting.run, name, text) for name, text in decks.items()]
        for run in runs:
            run.result()
    cycles = cycles or {}
    return {name: figures(setting, setting.folder / f"{name}.raw", cycles.get(name, CYCLES)) for name in decks}


def print_worst(label, values):
    worst, _ = measure.worst(values)
    print(f"{label}_mv = {abs(worst) * 1e3:.5f}")
    print(f"{label}_signed_mv = {worst * 1e3:.5f}")


def print_codes(codes):
    for side in "pn":
        code, half = codes[side]
        print(f"code_{side} = {code + 0.5 * half}")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def loads(setting):
    """The MDAC stages with flip-around amplifiers, and the specification's load on a supply with
    aggressor bounces, side by side on the same codes and inputs. top gives the specification's
    load on a clean supply."""
    codes = calibrated(setting)
    supply = aggressor(setting, WARMUP + CYCLES, SEED)
    found = side_by_side(setting, {"amplifier": load_deck(setting, codes, "amplifier", stage="mdac_amp_stage"),
                                   "aggressor": load_deck(setting, codes, "aggressor", supply=supply)})
    print_codes(codes)
    print_worst("amp_error", found["amplifier"]["error"])
    print_worst("aggressor_error", found["aggressor"]["error"])
    for side in "pn":
        print_worst(f"amp_miss_{side}", found["amplifier"][f"miss_{side}"])
        print_worst(f"aggressor_miss_{side}", found["aggressor"][f"miss_{side}"])
    print_worst("chain", found["amplifier"]["chain"])


def steady(setting):
    """top's four load parts against the same 64 cycles run back to back."""
    codes = calibrated(setting)
    share = top.CYCLES // top.PARTS
    parts = [bench.draw_load(WARMUP * bench.PERIOD, share, top.SEED + part) for part in range(top.PARTS)]
    joined = (WARMUP, np.concatenate([drawn[1] for drawn in parts], axis=1),
              np.concatenate([parts[0][2][:, :, :WARMUP]] + [inputs[:, :, WARMUP:] for _, _, inputs in parts], axis=2))
    decks = {f"part_{part}": load_deck(setting, codes, f"part_{part}", drawn=parts[part], cycles=share)
             for part in range(top.PARTS)}
    decks["long"] = load_deck(setting, codes, "long", drawn=joined, cycles=top.CYCLES)
    found = side_by_side(setting, decks, {name: share for name in decks} | {"long": top.CYCLES})

    split = np.concatenate([found[f"part_{part}"]["error"] for part in range(top.PARTS)])
    whole = found["long"]["error"]
    print_codes(codes)
    print_worst("error_parts", split)
    print_worst("error_long", whole)
    print(f"figure_difference_mv = {(np.max(np.abs(whole)) - np.max(np.abs(split))) * 1e3:.5f}")
    print_worst("instant_difference", whole - split)
    chain = found["long"]["chain"]
    print(f"chain_wander_mv = {(chain.max() - chain.min()) * 1e3:.5f}")
    print(f"chain_drift_mv = {(chain[-share:].mean() - chain[:share].mean()) * 1e3:.5f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loads", "steady"])
    parser.add_argument("--corner")
    args = parser.parse_args()
    setting = bench.Setting(f"environment_{args.bench}", args.corner)
    {"loads": loads, "steady": steady}[args.bench](setting)
    setting.wall()


if __name__ == "__main__":
    main()
