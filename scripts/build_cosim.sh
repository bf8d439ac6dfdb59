#!/usr/bin/env bash
# ============================================================================
# build_cosim.sh -- d_cosim library of the calibration logic
# ============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/cosim
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen names the library after the first .v source. A .sv source leaves
# the name empty, so the library comes out as ".so" and is renamed.
ngspice -b vlnggen -- --top-module refdrive_cal_cosim -Wno-fatal "$root/rtl/refdrive_cal.sv" > build.log 2>&1 || true
if [ ! -f .so ]; then
    cat build.log >&2
    echo "error: d_cosim library not built" >&2
    exit 1
fi
mv .so refdrive_cal.so
echo "built $out/refdrive_cal.so"
