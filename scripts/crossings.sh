#!/usr/bin/env bash
# ============================================================================
# crossings.sh -- short benches at the crossings of the ranges
# ============================================================================
# Slow MOS with the high supply, fast MOS hot with the low supply, and the
# passives at the opposite extreme to the MOS. One run at a time; each log is
# kept in build/crossings and the bench lines and rows are gathered in
# build/crossings/summary.txt.
set -euo pipefail
cd "$(dirname "$0")/.."

benches="opamp_a_loop r2_taps vrefp_loop vrefn_loop trim comparator_noise offset chain"
out=build/crossings
mkdir -p "$out"
: > "$out/summary.txt"

# signoff sim exits non-zero on a missed row as well as on a failed run, so the
# figures are gathered either way and a run that printed none is called failed.
run() {
    local label=$1 bench=$2; shift 2
    local log="$out/${bench}_${label}.log"
    local status=0
    signoff sim "$@" "$bench" > "$log" 2>&1 || status=$?
    { grep -E "^$bench |^row " "$log" || echo "$bench: no figures printed, the run failed (exit $status), see $log"; } \
        | sed "s/^/[$label] /" | tee -a "$out/summary.txt"
}

for bench in $benches; do
    run slow_high_supply "$bench" signoff/refdrive.toml --corner slow --at vdd=3.465
    run fast_low_supply  "$bench" signoff/refdrive.toml --corner fast --at vdd=3.135
    run ff_wcs           "$bench" signoff/crossings/refdrive_crossings.toml --corner ff_wcs
    run ss_bcs           "$bench" signoff/crossings/refdrive_crossings.toml --corner ss_bcs
done
