#!/usr/bin/env bash
# Sequencer testbenches under Icarus Verilog

set -u

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"

if ! command -v iverilog >/dev/null || ! command -v vvp >/dev/null; then
    echo "iverilog or vvp not found"
    echo "0 passed, 1 failed"
    exit 1
fi

work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

passed=0
failed=0

# Compile and run one bench, counting its PASS and FAIL lines
run_bench() {
    local bench="$1"
    echo "== $bench"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" \
            "$here/$bench.sv" "$here/array_standin.sv" "$root/rtl/awakey_enroll.sv"; then
        echo "FAIL $bench does not compile"
        failed=$((failed + 1))
        return
    fi

    vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1
    local status=$?
    cat "$work/$bench.log"

    local bench_passed bench_failed
    bench_passed=$(grep -c '^PASS ' "$work/$bench.log")
    bench_failed=$(grep -c '^FAIL ' "$work/$bench.log")
    passed=$((passed + bench_passed))
    failed=$((failed + bench_failed))

    # A crash or a missing summary is a failure of its own
    if [ "$status" -ne 0 ] || ! grep -q "^$bench: [0-9]* passed, [0-9]* failed" "$work/$bench.log"; then
        echo "FAIL $bench did not run to its summary (exit $status)"
        failed=$((failed + 1))
    fi
}

run_bench tb_awakey_enroll
run_bench tb_awakey_enroll_reset

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
