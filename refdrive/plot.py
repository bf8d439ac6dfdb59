# ============================================================================
# plot.py -- Vrefp - Vrefn around the MDAC sampling instants
# ============================================================================
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from refdrive import measure  # noqa: E402


def sampling(time, waves, instants, path, corner):
    difference = (waves["v(vrefp)"] - waves["v(vrefn)"] - measure.TARGET) * 1e3
    errors = measure.reference_error(time, waves["v(vrefp)"], waves["v(vrefn)"], instants) * 1e3
    figure, (near, all_instants) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=90)

    window = (time >= instants[0] - 12e-9) & (time <= instants[4] + 2e-9)
    near.plot(time[window] * 1e9, difference[window], lw=0.8)
    near.plot(instants[:5] * 1e9, errors[:5], "o", color="C3", label="sampling instants")
    near.set_ylim(-3, 3)
    near.axhspan(-0.49, 0.49, color="C2", alpha=0.15, label="+-0.49 mV")
    near.set_xlabel("time (ns)")
    near.set_ylabel("Vrefp - Vrefn - 1 V (mV)")
    near.legend(loc="lower right", fontsize=8)
    near.set_title(f"First cycles of the first load part, {corner} corner")

    all_instants.plot(np.arange(len(errors)), errors, "o-", ms=3, lw=0.6)
    all_instants.axhline(0.49, color="C3", lw=0.8)
    all_instants.axhline(-0.49, color="C3", lw=0.8)
    all_instants.set_xlabel("MDAC cycle")
    all_instants.set_ylabel("error at sampling instant (mV)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    """Plot of the first load part of a finished top run, from the raw files in its folder."""
    import argparse
    from pathlib import Path
    from refdrive import bench, top

    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of top, holding top_0.raw")
    parser.add_argument("png")
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    setting = bench.Setting("top", args.corner)
    _, curves = top.part_figures(setting, Path(args.folder) / "top_0.raw")
    sampling(*curves, args.png, args.corner)


if __name__ == "__main__":
    main()
