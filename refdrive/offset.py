# ============================================================================
# offset.py -- untrimmed offsets on the schematic buffer core
# ============================================================================
# The offset rows are asked on the schematic core, while signoff hands the drawn
# refbuf_core to every plain deck. This command runs benches/offset.sp with the
# other blocks from signoff and the core from its schematic.
import re

from refdrive import bench, corners, measure

DECK = corners.ROOT / "benches" / "offset.sp"
FIGURES = ("offset_p_mv", "offset_n_mv")


def main():
    setting = bench.Setting("offset")
    title, *body = DECK.read_text().splitlines()
    body = [line for line in body if not re.match(r"\.(lib|include)\b", line, re.IGNORECASE)]
    log = setting.run("offset", "\n".join([title, setting.netlist(own=["refbuf_core"]), *body]) + "\n")
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise measure.MeasureError(f"{name} printed {len(values)} times")
        print(f"{name} = {values[0]}")
    setting.wall()


if __name__ == "__main__":
    main()
