#!/usr/bin/env python3
# ============================================================================
# sizing.py -- gm/ID tables of sg13_hv and sized device cards
# ============================================================================
import argparse
import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refdrive import corners  # noqa: E402

ROOT = corners.ROOT
WIDTH = 10e-6
LENGTHS = {"nmos": [0.45e-6, 1e-6, 2e-6, 5e-6], "pmos": [0.4e-6, 1e-6, 2e-6, 5e-6]}
BODY = {"nmos": [0.0, 0.5, 1.5], "pmos": [0.0]}
QUANTITIES = ["ids", "gm", "gmb", "gds", "cgg", "vdss"]


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def sweep_deck(kind, length, vsb, corner):
    # PMOS is swept with its source at the top so that vgs and vds stay positive in the table.
    sign = 1 if kind == "nmos" else -1
    device = f"n.xm1.nsg13_hv_{kind}"
    saves = " ".join(f"@{device}[{name}]" for name in QUANTITIES)
    area = WIDTH * 0.34e-6
    return f"""* gm/ID sweep {kind} l={length}
{corners.header(corner)}
vs s 0 {{vdd}}
vd d s {sign * 1.0}
vg g s 0
vb b s {-sign * vsb}
XM1 d g s b sg13_hv_{kind} w={WIDTH} l={length} ng=1 as={area} ad={area} ps={2 * (WIDTH + 0.34e-6)} pd={2 * (WIDTH + 0.34e-6)}
.control
save {saves}
dc vg 0 {sign * 2.2} {sign * 0.01}
wrdata sweep.txt {saves}
.endc
.end
"""


def table(kind, length, vsb, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.sp"
    deck.write_text(sweep_deck(kind, length, vsb, corner))
    corners.ngspice(deck, folder)
    data = np.loadtxt(folder / "sweep.txt")
    columns = {name: np.abs(data[:, 2 * index + 1]) for index, name in enumerate(QUANTITIES)}
    vgs = np.abs(data[:, 0])
    keep = columns["ids"] > 1e-9 * WIDTH / 1e-6
    rows = []
    for index in np.nonzero(keep)[0]:
        ids = columns["ids"][index]
        rows.append({
            "vgs": vgs[index],
            "id_per_um": ids / (WIDTH * 1e6),
            "gm_id": columns["gm"][index] / ids,
            "gmb_id": columns["gmb"][index] / ids,
            "gds_id": columns["gds"][index] / ids,
            "cgg_per_um": columns["cgg"][index] / (WIDTH * 1e6),
            "vdsat": columns["vdss"][index],
        })
    return rows


# ----------------------------------------------------------------------------
# Device cards
# ----------------------------------------------------------------------------

def size(rows, gm_id):
    """Current density at the asked gm/ID, by interpolation along the falling gm/ID curve."""
    ratio = np.array([row["gm_id"] for row in rows])
    density = np.array([row["id_per_um"] for row in rows])
    top = int(np.argmax(ratio))
    ratio, density = ratio[top:], density[top:]
    if not ratio.min() <= gm_id <= ratio.max():
        raise SystemExit(f"gm/ID {gm_id} lies outside {ratio.min():.2f} to {ratio.max():.2f}")
    order = np.argsort(ratio)
    return float(np.interp(gm_id, ratio[order], density[order]))


def nearest(lengths, length):
    return min(lengths, key=lambda one: abs(one - length))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    args = parser.parse_args()
    out = Path(args.out) / args.corner
    tables = {}
    for kind, lengths in LENGTHS.items():
        for length in lengths:
            for vsb in BODY[kind]:
                rows = table(kind, length, vsb, args.corner, out / "runs" / f"{kind}_{length * 1e6:g}_{vsb:g}")
                tables[kind, length, vsb] = rows
                with open(out / f"gmid_{kind}_l{length * 1e6:g}u_vsb{vsb:g}.csv", "w", newline="") as handle:
                    writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                    writer.writeheader()
                    writer.writerows(rows)

    intent = tomllib.loads((ROOT / "sizing" / "devices.toml").read_text())["device"]
    cards = [f"* Device cards sized by scripts/sizing.py at the {args.corner} corner. Generated, do not edit."]
    for device in intent:
        kind = device["kind"]
        length = device["l_um"] * 1e-6
        vsb = min(BODY[kind], key=lambda one: abs(one - device.get("vsb", 0.0)))
        rows = tables[kind, nearest(LENGTHS[kind], length), vsb]
        width = device["id_ma"] * 1e-3 / size(rows, device["gm_id"]) * 1e-6
        cards.append(f"* {device['block']} {device['name']}: gm/ID {device['gm_id']} at {device['id_ma']} mA, vsb {vsb:g} V")
        cards.append(f"X{device['name']} d g s b sg13_hv_{kind} w={width * 1e6:.2f}u l={device['l_um']}u")
    (out / "devices.spice").write_text("\n".join(cards) + "\n")
    print(f"wrote {out / 'devices.spice'}")


if __name__ == "__main__":
    main()
