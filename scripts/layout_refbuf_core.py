#!/usr/bin/env python3
# ============================================================================
# layout_refbuf_core.py -- draws the refbuf_core layout with gdstk
# ============================================================================
import argparse
import pathlib

import gdstk

# ----------------------------------------------------------------------------
# Layers (IHP SG13G2 GDS numbers)
# ----------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
THICKOX   = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
TEXT      = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# ----------------------------------------------------------------------------
# Rules and cell dimensions (nm)
# ----------------------------------------------------------------------------
CONT_SIZE     = 160
CONT_SPACE    = 180
CONT_IN_ACTIV = 70
CONT_TO_GATE  = 110
ENDCAP        = 180
VIA_SIZE      = 190
VIA_SPACE     = 220
VIA_ENCLOSURE = 50
STRIP         = 290     # Metal1 over a source or drain, wide enough for Via1
ISLAND_GAP    = 240

NMOS_L        = 900
NMOS_W        = 1500
HALF_W        = 750
PMOS_L        = 400

TRACK_SPACE   = 300
TRACK_WIDTH   = {"OUT": 800, "DBASE": 600}
NARROW_TRACK  = 400

UNITS_OF_PAIR = [[0, 4, 8, 12], [1, 5, 9, 13], [2, 6, 10, 14], [3, 7, 11]]
BASE_PER_ROW  = 34


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                                      (max(x0, x1) / 1000, max(y0, y1) / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=kind))

    def cuts(self, layer, x0, y0, x1, y1, size, space, enclosure, pitch=None):
        """Fill a rectangle with a centred array of square cuts."""
        pitch = pitch or size + space
        width, height = x1 - x0 - 2 * enclosure, y1 - y0 - 2 * enclosure
        columns = (width - size) // pitch + 1
        rows = (height - size) // (size + space) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a cut on {layer} at {x0} {y0}")
        left = x0 + snap((x1 - x0 - (columns - 1) * pitch - size) / 2)
        bottom = y0 + snap((y1 - y0 - (rows - 1) * (size + space) - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via(self, layer, x0, y0, x1, y1):
        self.cuts(layer, x0, y0, x1, y1, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)

    def contacts(self, x0, y0, x1, y1, pitch=None):
        self.cuts(CONT, x0, y0, x1, y1, CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV, pitch)


def snap(value, grid=5):
    return int(round(value / grid)) * grid


# ----------------------------------------------------------------------------
# Transistor island
# ----------------------------------------------------------------------------
def island(drawing, x, y, width, fingers, length, head, pmos=False):
    """One diffusion strip of fingers with gate heads on one side.

    head is (y0, y1) of the gate contacts. Returns the x centres of the
    source and drain strips, left to right, and the island's right edge.
    """
    pitch = CONT_SIZE + 2 * CONT_TO_GATE + length
    right = x + 2 * CONT_IN_ACTIV + CONT_SIZE + fingers * pitch
    drawing.rect(ACTIV, x, y, right, y + width)

    count = max(1, (width - 2 * CONT_IN_ACTIV + CONT_SPACE) // (CONT_SIZE + CONT_SPACE))
    column = count * CONT_SIZE + (count - 1) * CONT_SPACE
    bottom = y + snap((width - column) / 2)
    centres = []
    for j in range(fingers + 1):
        left = x + CONT_IN_ACTIV + j * pitch
        for k in range(count):
            y0 = bottom + k * (CONT_SIZE + CONT_SPACE)
            drawing.rect(CONT, left, y0, left + CONT_SIZE, y0 + CONT_SIZE)
        centres.append(left + CONT_SIZE // 2)

    head_y0, head_y1 = head
    for j in range(fingers):
        gate = x + CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE + j * pitch
        low = min(y - ENDCAP, head_y0 - CONT_IN_ACTIV)
        high = max(y + width + ENDCAP, head_y1 + CONT_IN_ACTIV)
        drawing.rect(GATPOLY, gate, low, gate + length, high)
        drawing.contacts(gate, head_y0 - CONT_IN_ACTIV, gate + length, head_y1 + CONT_IN_ACTIV)

    if pmos:
        drawing.rect(PSD, x - 180, y - 400, right + 180, y + width + 400)
    return centres, right


def strip(drawing, centre, y0, y1):
    drawing.rect(METAL1, centre - STRIP // 2, y0, centre + STRIP // 2, y1)


# ----------------------------------------------------------------------------
# Placement pattern
# ----------------------------------------------------------------------------
def spread(free, count):
    return [free[int((i + 0.5) * len(free) / count)] for i in range(count)]


def row_pattern(pair):
    units = UNITS_OF_PAIR[pair]
    replicas = 5 if pair < 3 else 6
    binaries = ["DB3", "DB3", "DB2", "DB1"] if pair == 3 else []
    slots = BASE_PER_ROW + replicas + 4 * len(units) + len(binaries)
    row = [None] * slots

    for position in spread(list(range(slots)), replicas):
        row[position] = "DREP"

    # binary cells sit next to the centre, where the gradients are smallest
    free = sorted((i for i in range(slots) if row[i] is None),
                  key=lambda i: (abs(i - (slots - 1) / 2), i))
    for net, position in zip(binaries, sorted(free[:len(binaries)])):
        row[position] = net

    free = [i for i in range(slots) if row[i] is None]
    for k, position in enumerate(spread(free, 4 * len(units))):
        row[position] = f"DU{units[k % len(units)]}"
    return ["DBASE" if net is None else net for net in row]


def array_pattern():
    """Rows bottom to top; row 7 - p is row p turned by 180 degrees."""
    lower = [row_pattern(pair) for pair in range(4)]
    upper = [list(reversed(row)) for row in reversed(lower)]
    middle = upper[0]
    index = middle.index("DB1")
    upper[0] = middle[:index] + ["DB0", "DH"] + middle[index + 1:]
    return lower + upper


# ----------------------------------------------------------------------------
# Follower rows
# ----------------------------------------------------------------------------
def cell_width(net):
    fingers = 1 if net in ("DB0", "DH") else 2
    return 2 * CONT_IN_ACTIV + CONT_SIZE + fingers * (CONT_SIZE + 2 * CONT_TO_GATE + NMOS_L)


def row_tracks(row):
    # DBASE and DREP sit at the switches' quiet drain level and shield REP from
    # the kicks on OUT, which must not reach the loop through the wiring.
    nets = ["OUT", "DBASE", "REP", "DREP"]
    units = sorted({net for net in row if net.startswith("DU")}, key=lambda n: int(n[2:]))
    binaries = sorted({net for net in row if net in ("DB3", "DB2", "DB1", "DB0", "DH")})
    return nets + units + binaries


def draw_row(drawing, row, y0, centre, ring):
    """Draws one row; returns its tracks, its VG strap and the top of its devices."""
    nets = row_tracks(row)
    tracks = {}
    top = y0 + TRACK_SPACE
    for net in reversed(nets):
        width = TRACK_WIDTH.get(net, NARROW_TRACK)
        tracks[net] = (top, top + width)
        top += width + TRACK_SPACE
    ya = top + 100
    head = (ya + NMOS_W + 350, ya + NMOS_W + 510)
    strap = (ya + NMOS_W + 250, ya + NMOS_W + 610)

    cells = ["dummy"] + row + ["dummy"]
    length = sum(cell_width(n) for n in cells)
    length += ISLAND_GAP * (len(cells) - 1)
    x = snap(centre - length / 2)
    first = last = None
    for net in cells:
        fingers = 1 if net in ("DB0", "DH") else 2
        width = HALF_W if net == "DH" else NMOS_W
        centres, right = island(drawing, x, ya, width, fingers, NMOS_L, head)
        if net == "dummy":
            for c in centres:
                strip(drawing, c, ya, strap[1])
            side = ring[0] if first is None else ring[1]
            drawing.rect(METAL1, min(x, side), strap[0], max(right, side), strap[1])
        else:
            first = x if first is None else first
            last = right
            source = "REP" if net == "DREP" else "OUT"
            for j, c in enumerate(centres):
                target = source if j % 2 == 0 else net
                low, high = tracks[target]
                strip(drawing, c, low, ya + width)
                drawing.via(VIA1, c - STRIP // 2, low, c + STRIP // 2, high)
            drawing.via(VIA1, x, strap[0], right, strap[1])
        x = right + ISLAND_GAP

    drawing.rect(METAL1, first, strap[0], last, strap[1])
    vg = (ya + NMOS_W + 100, ya + NMOS_W + 800)
    return tracks, vg, ya + NMOS_W


def draw_tap(drawing, x0, x1, y0, y1, pitch=1000):
    drawing.rect(ACTIV, x0, y0, x1, y1)
    drawing.rect(PSD, x0 - 100, y0 - 100, x1 + 100, y1 + 100)
    drawing.contacts(x0, y0, x1, y1, pitch)
    drawing.rect(METAL1, x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# Drain switches
# ----------------------------------------------------------------------------
SWITCHES = (
    [(f"DU{k}", f"T{k}", 4000, 2) for k in range(8)]
    + [("DB3", "B3", 4000, 1), ("DB2", "B2", 2000, 1), ("DB1", "B1", 1000, 1),
       ("DB0", "B0", 500, 1), ("DH", "H", 500, 1)]
    + [("DBASE", "VSS", 4000, 68), ("DREP", "VSS", 3500, 12)]
    + [(f"DU{k}", f"T{k}", 4000, 2) for k in range(8, 15)]
)
SWITCH_GAP = 2500


def switch_width(fingers):
    return 2 * CONT_IN_ACTIV + CONT_SIZE + fingers * (CONT_SIZE + 2 * CONT_TO_GATE + PMOS_L)


def draw_switches(drawing, yp, centre, ring_top):
    """Returns the drain bar of every drain net and the outline of the well."""
    length = sum(switch_width(f) for _, _, _, f in SWITCHES) + SWITCH_GAP * (len(SWITCHES) - 1)
    x = snap(centre - length / 2)
    left = x
    head = (yp - 510, yp - 350)
    pad = (yp - 610, yp - 250)
    bar = (yp + 4400, yp + 5400)
    bus = (yp + 5800, yp + 8800)
    bars = {}
    for drain, gate, width, fingers in SWITCHES:
        centres, right = island(drawing, x, yp, width, fingers, PMOS_L, head, pmos=True)
        for j, c in enumerate(centres):
            if j % 2 == 0:
                strip(drawing, c, yp, bus[0] + 100)
            else:
                strip(drawing, c, yp, bar[1] - 300)
                drawing.via(VIA1, c - STRIP // 2, bar[0], c + STRIP // 2, bar[1] - 300)
        drawing.rect(METAL2, x, bar[0], right, bar[1])
        bars[drain] = (x, right)
        drawing.rect(METAL1, x, pad[0], right, pad[1])
        if gate == "VSS":
            middle = (x + right) // 2
            drawing.rect(METAL1, middle - 500, ring_top - 300, middle + 500, pad[1])
        else:
            drawing.label(METAL1, gate, (x + right) // 2, (pad[0] + pad[1]) // 2)
        x = right + SWITCH_GAP
    right = x - SWITCH_GAP

    drawing.rect(ACTIV, left, yp + 6200, right, yp + 8400)
    drawing.contacts(left, yp + 6200, right, yp + 8400, 1000)
    drawing.rect(METAL1, left - 500, bus[0], right + 500, bus[1])
    drawing.label(METAL1, "VDDA", left, (bus[0] + bus[1]) // 2)
    drawing.rect(NWELL, left - 1000, yp - 1000, right + 1000, yp + 9400)
    return bars, bar, (left - 1000, right + 1000, yp + 9400)


# ----------------------------------------------------------------------------
# Vertical straps
# ----------------------------------------------------------------------------
def place_straps(fixed, wanted, lower, upper):
    """Moves each wanted strap to the nearest x that keeps 400 nm to the others."""
    taken = list(fixed)
    placed = []
    for net, x, width in wanted:
        candidates = [x + sign * step for step in range(0, 40000, 100) for sign in (1, -1)]
        for candidate in candidates:
            left, right = candidate - width // 2, candidate + width // 2
            free = all(right + 400 <= a or left - 400 >= b for a, b in taken)
            if free and lower <= left and right <= upper:
                break
        else:
            raise ValueError(f"no room for a {net} strap")
        taken.append((left, right))
        placed.append((net, left, right))
    return placed


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def draw_core():
    drawing = Drawing("refbuf_core")
    rows = array_pattern()
    widths = []
    for row in rows:
        cells = ["dummy"] + row + ["dummy"]
        widths.append(sum(cell_width(n) for n in cells) + ISLAND_GAP * (len(cells) - 1))
    half = snap(max(widths) / 2)
    centre = 0
    x0, x1 = centre - half, centre + half
    ring = (x0 - 1500, x1 + 1500)

    # output and replica bars below the ring
    out_bar = (0, 4000)
    rep_bar = (5000, 7000)
    ring_bottom = (8000, 8600)

    y = ring_bottom[1] + 400
    placed_rows = []
    for row in rows:
        tracks, vg, active_top = draw_row(drawing, row, y, centre, ring)
        tap = (active_top + 1050, active_top + 1550)
        draw_tap(drawing, ring[0], ring[1], *tap)
        placed_rows.append((tracks, vg))
        for net, (low, high) in tracks.items():
            drawing.rect(METAL2, x0, low, x1, high)
        drawing.rect(METAL2, x0, vg[0], x1, vg[1])
        y = tap[1] + 350
    ring_top = (y + 400, y + 1000)

    # substrate ring
    for x_low, y_low, x_high, y_high in (
            (ring[0] - 600, ring_bottom[0], ring[1] + 600, ring_bottom[1]),
            (ring[0] - 600, ring_top[0], ring[1] + 600, ring_top[1]),
            (ring[0] - 600, ring_bottom[1], ring[0], ring_top[0]),
            (ring[1], ring_bottom[1], ring[1] + 600, ring_top[0])):
        draw_tap(drawing, x_low, x_high, y_low, y_high)
    drawing.label(METAL1, "VSS", ring[0] - 300, (ring_bottom[1] + ring_top[0]) // 2)

    # drain switches and their well
    yp = ring_top[1] + 2500
    bars, bar, well = draw_switches(drawing, yp, centre, ring_top[1])

    # drain straps land on the switch bars
    straps = []
    for net, (left, right) in bars.items():
        if net == "DBASE":
            span = right - left
            for fraction in (1 / 6, 1 / 2, 5 / 6):
                middle = snap(left + fraction * span)
                straps.append((net, middle - 600, middle + 600))
        else:
            middle = snap((left + right) / 2)
            width = 600 if net == "DREP" else 400
            straps.append((net, middle - width // 2, middle + width // 2))
    fixed = [(a, b) for _, a, b in straps]

    wanted = []
    for k in range(6):
        wanted.append(("OUT", snap(x0 + (k + 0.5) * (x1 - x0) / 6), 2000))
    for k in range(3):
        wanted.append(("REP", snap(x0 + (k + 0.5) * (x1 - x0) / 3 + 3000), 800))
    for k in range(4):
        wanted.append(("VG", snap(x0 + (k + 0.5) * (x1 - x0) / 4 - 3000), 1000))
    straps += place_straps(fixed, wanted, x0 + 500, x1 - 500)

    row_bottom = {net: min(i for i, (tracks, _) in enumerate(placed_rows) if net in tracks)
                  for net, _, _ in straps if net != "VG"}
    for net, left, right in straps:
        if net == "VG":
            low = placed_rows[0][1][0]
            high = placed_rows[-1][1][1]
        elif net == "OUT":
            low, high = out_bar[0], placed_rows[-1][0][net][1]
        elif net == "REP":
            low, high = rep_bar[0], placed_rows[-1][0][net][1]
        else:
            low = placed_rows[row_bottom[net]][0][net][0]
            high = bar[1]
            drawing.via(VIA2, left, bar[0], right, bar[1])
        drawing.rect(METAL3, left, low, right, high)
        for tracks, vg in placed_rows:
            if net == "VG":
                drawing.via(VIA2, left, vg[0], right, vg[1])
            elif net in tracks:
                low, high = tracks[net]
                drawing.via(VIA2, left, low, right, high)
        if net == "REP":
            drawing.via(VIA3, left, rep_bar[0], right, rep_bar[1])

    drawing.rect(METAL3, x0, out_bar[0], x1, out_bar[1])
    drawing.rect(METAL4, x0, rep_bar[0], x1, rep_bar[1])
    drawing.label(METAL3, "OUT", centre, (out_bar[0] + out_bar[1]) // 2)
    drawing.label(METAL4, "REP", centre, (rep_bar[0] + rep_bar[1]) // 2)
    vg_strap = next((left, right) for net, left, right in straps if net == "VG")
    drawing.label(METAL3, "VG", (vg_strap[0] + vg_strap[1]) // 2, placed_rows[0][1][0] + 200)

    # thick gate oxide over every device
    drawing.rect(THICKOX, min(ring[0], well[0]) - 1600, ring_bottom[0] - 1000,
                 max(ring[1], well[1]) + 1600, well[2] + 1000)
    return drawing.cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/refbuf_core.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw_core())
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
