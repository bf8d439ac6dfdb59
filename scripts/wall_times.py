#!/usr/bin/env python3
# ============================================================================
# wall_times.py -- wall time of every bench run of the last sign-off
# ============================================================================
import sys
from pathlib import Path

runs = Path("build/signoff/refdrive/spec")
if not runs.is_dir():
    sys.exit(f"no sign-off runs under {runs}")

# Each run folder holds what was written when it started (deck or header) and the log written when it ended.
print("bench wall times (s), from the files of each run folder:")
rows = []
for folder in sorted(path for path in runs.glob("*/*") if path.is_dir()):
    starts = [path.stat().st_mtime for path in folder.iterdir() if path.name in ("cells.spice", "header.spice")]
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.suffix == ".log"]
    if not starts:
        rows.append((folder.parent.name, folder.name, "did not start (see the sign-off report)"))
    elif not ends:
        rows.append((folder.parent.name, folder.name, "no log, wall time unknown"))
    else:
        rows.append((folder.parent.name, folder.name, f"{max(ends) - min(starts):8.1f}"))
for bench, point, seconds in rows:
    print(f"  {bench:<18} {point:<40} {seconds}")
