# ============================================================================
# finish.py -- the edge that ends the Vrefn search, then the load from READY on
# ============================================================================
import argparse
import re

import numpy as np

from refdrive import bench, environment, measure, top

# The analog top at the codes where a noiseless calibration lands, with the
# comparator on and on the Vrefn pair in its swapped search. The edge that ends
# the search comes at the clock's rising edge EDGE_CYCLE periods in: STB falls
# after its strobe cycle, PD rises, SEL and SWAP drop. READY follows the
# logic's finish cycles later, and the MDAC reference switches close from the
# first phase 2 that starts after READY. The codes are held through the edge.
# With the Vrefn code one thermometer unit low before the edge, the bench's
# first cut (40 load cycles, edge six cycles in), run by hand, gave 0.013 mV
# (typ) and 0.023 mV (fast) more at the first sampling instant; the settling of
# larger moves is trim_settle's part.
EDGE_CYCLE = 2
STROBE_EVERY = 4
LOADED = 20
SEED = 2040
SAVED = ["v(vrefp)", "v(vrefn)", "v(p2)", "v(xdut.vtop)", "v(xdut.vrn)"]
RTL = bench.ROOT / "rtl" / "refdrive_cal.sv"
LATE = 100e-9                                # late_error leaves out the instants closer than this to READY


def finish_cycles():
    """Cycles from the edge that powers the comparator down to READY, as the logic counts them."""
    found = re.search(r"localparam\s+int\s+FinishCycles\s*=\s*(\d+)\s*;", RTL.read_text())
    if not found:
        raise measure.MeasureError(f"{RTL} sets no FinishCycles")
    return int(found.group(1))


def controls(setting, codes, edge):
    """The analog top with its trim lines held at the codes and the comparator's lines at VDDD levels
    with EDGE ramps."""
    vddd = setting.vddd
    strobes = [(edge - (k * STROBE_EVERY + 1) * bench.PERIOD, edge - k * STROBE_EVERY * bench.PERIOD)
               for k in range(EDGE_CYCLE // STROBE_EVERY + 1) if edge - (k * STROBE_EVERY + 1) * bench.PERIOD > 0]
    waves = {
        "pre": "0",
        "stb": f"pwl({bench.pwl(bench.pulses(sorted(strobes), vddd))})",
        "pd": f"pwl({bench.pwl([(0.0, 0.0), (edge, 0.0), (edge + bench.EDGE, vddd)])})",
        "sel": f"pwl({bench.pwl(bench.pulses([(0.0, edge)], vddd))})",
        "swap": f"pwl({bench.pwl(bench.pulses([(0.0, edge)], vddd))})",
    }
    # The SR latch gets a defined start, cleared.
    return bench.held(setting, codes, waves) + f".nodeset v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={setting.vdd}\n"


def deck(setting, codes, edge, start):
    load, _ = bench.mdac_load(setting, start, LOADED, SEED)
    stop = start + (LOADED + 0.5) * bench.PERIOD
    vectors = " ".join(SAVED)
    return f"""* finish bench at {setting.corner}
{setting.netlist()}{bench.SOLVER}{bench.supplies(setting)}
{controls(setting, codes, edge)}
{load}
.control
save {vectors}
tran 20p {stop:.4e} 0 100p
write finish.raw {vectors}
.endc
.end
"""


def report(setting, raw, edge, ready):
    time, waves = measure.read(raw, SAVED)
    instants = measure.sampling_instants(time, waves["v(p2)"], top.ONSET * setting.vdd, ready)
    if len(instants) != LOADED:
        raise measure.MeasureError(f"{len(instants)} sampling instants after READY, not {LOADED}")
    error = measure.reference_error(time, waves["v(vrefp)"], waves["v(vrefn)"], instants)
    worst, index = measure.worst(error)
    late, _ = measure.worst(error[instants >= ready + LATE])
    before = np.array([edge - 0.5e-9])
    chain = waves["v(xdut.vtop)"] - waves["v(xdut.vrn)"]
    chain_move, _ = measure.worst(measure.sample(time, chain, instants) - measure.sample(time, chain, before))
    over = np.nonzero(np.abs(error) > 0.49e-3)[0]
    print(f"error_mv = {abs(worst) * 1e3:.5f}")
    print(f"error_signed_mv = {worst * 1e3:.5f}")
    print(f"worst_after_ready_ns = {(instants[index] - ready) * 1e9:.2f}")
    print(f"first_error_mv = {error[0] * 1e3:.5f}")
    print(f"late_error_mv = {abs(late) * 1e3:.5f}")
    print(f"instants_over = {len(over)}")
    print(f"last_over_after_ready_ns = {(instants[over[-1]] - ready) * 1e9 if len(over) else 0.0:.2f}")
    print(f"error_before_edge_mv = {measure.reference_error(time, waves['v(vrefp)'], waves['v(vrefn)'], before)[0] * 1e3:.5f}")
    print(f"chain_move_mv = {chain_move * 1e3:.5f}")
    for side, target in (("p", "vtop"), ("n", "vrn")):
        move = measure.sample(time, waves[f"v(vref{side})"] - waves[f"v(xdut.{target})"], instants)
        move -= measure.sample(time, waves[f"v(vref{side})"] - waves[f"v(xdut.{target})"], before)
        print(f"miss_move_{side}_mv = {measure.worst(move)[0] * 1e3:.5f}")
    print(f"ready_after_edge_ns = {(ready - edge) * 1e9:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
    setting = bench.Setting("finish", args.corner)
    codes = environment.calibrated(setting)
    edge = (EDGE_CYCLE + 0.5) * bench.PERIOD
    ready = edge + finish_cycles() * bench.PERIOD
    # the first cycle whose phase 2 starts after READY
    start = np.ceil((ready - bench.PHASE2_START) / bench.PERIOD - 1e-6) * bench.PERIOD
    setting.run("finish", deck(setting, codes, edge, start))
    environment.print_codes(codes)
    report(setting, setting.folder / "finish.raw", edge, ready)
    setting.wall()


if __name__ == "__main__":
    main()
