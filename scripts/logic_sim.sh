#!/usr/bin/env bash
# ============================================================================
# logic_sim.sh -- Icarus reset test and self-checking search bench
# ============================================================================
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_sim}
mkdir -p "$work"
cd "$work" || exit 2

rtl=$root/rtl/refdrive_cal.sv
tests=$root/tests/logic

# run BENCH SOURCES...: compile and simulate one bench, log in BENCH.log
run() {
    local bench=$1
    shift
    if ! iverilog -g2012 -o "$bench.vvp" "$@" > "$bench.compile.log" 2>&1; then
        cat "$bench.compile.log" >&2
        echo "error: $bench does not compile" >&2
        return 1
    fi
    if ! vvp -n "$bench.vvp" > "$bench.log" 2>&1; then
        cat "$bench.log" >&2
        echo "error: $bench did not run" >&2
        return 1
    fi
}

# figure BENCH NAME: the value that BENCH printed as NAME, or nothing
figure() {
    sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1.log" | tail -n 1
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

run tb_reset  "$rtl" "$tests/tb_reset.sv"                        || exit 1
run tb_search "$rtl" "$tests/cal_model.sv" "$tests/tb_search.sv" || exit 1
run tb_decode "$rtl" "$tests/tb_decode.sv"                      || exit 1

grep '^FAIL' tb_reset.log tb_search.log tb_decode.log | head -n 40

unknown=$(figure tb_reset reset_unknown)
samples=$(figure tb_reset reset_samples)
runs=$(figure tb_search runs)
checks=$(figure tb_search checks)
search_failures=$(figure tb_search failures)
decode_codes=$(figure tb_decode decode_codes)
decode_failures=$(figure tb_decode decode_failures)
carry=$(sed -n 's/^carry_worst_steps = \([0-9.][0-9.]*\)$/\1/p' tb_search.log | tail -n 1)

# A bench that stopped before its summary has not run.
for value in "$unknown" "$samples" "$runs" "$checks" "$search_failures" "$decode_codes" "$decode_failures" "$carry"; do
    if [ -z "$value" ]; then
        echo "error: a bench ended without its summary" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

echo "reset_samples = $samples"
echo "reset_unknown = $unknown"
echo "search_runs = $runs"
echo "search_checks = $checks"
echo "search_failures = $search_failures"
echo "decode_codes = $decode_codes"
echo "decode_failures = $decode_failures"
echo "carry_worst_steps = $carry"
echo "failures = $((unknown + search_failures + decode_failures))"
