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

# The SPICE side lists the upper half first, so the shim must take the ports in
# that order.
order=$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' _obj_dir/outputs.h | tr '\n' ' ')
if [ "$order" != "dout_upper dout_lower " ]; then
    echo "error: d_cosim outputs in the order '$order', not 'dout_upper dout_lower'" >&2
    exit 1
fi
echo "built $out/refdrive_cal.so"
