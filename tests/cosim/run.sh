#!/usr/bin/env bash
# Sequencer in ngspice d_cosim

set -u

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"

# Compare one measurement with its expected value
check_log() {
    local log="$1"
    local failures=0
    local checks=0
    if [ ! -s "$log" ]; then
        echo "FAIL no ngspice log at $log"
        echo "0 passed, 1 failed"
        return 1
    fi

    # name, expected value, tolerance
    while read -r name expected tolerance; do
        checks=$((checks + 1))
        local value
        value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3; exit }' "$log")
        if [ -z "$value" ] || ! awk -v v="$value" 'BEGIN { exit !(v ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) }'; then
            echo "FAIL $name not measured"
            failures=$((failures + 1))
        elif awk -v v="$value" -v e="$expected" -v t="$tolerance" 'BEGIN { d = v - e; if (d < 0) d = -d; exit !(d <= t) }'; then
            echo "PASS $name = $value (expected $expected)"
        else
            echo "FAIL $name = $value (expected $expected within $tolerance)"
            failures=$((failures + 1))
        fi
    done <<'TABLE'
reset_pgm 0 0.1
reset_puen 0 0.1
reset_busy 0 0.1
busy_rise 550e-9 2e-9
re_first_rise 650e-9 2e-9
re_first_fall 750e-9 2e-9
re_last_guard_rise 9950e-9 2e-9
puen_rise 10150e-9 2e-9
pwsen_rise 10250e-9 2e-9
srd_rise 10450e-9 2e-9
prog0_rise 10450e-9 2e-9
pgm_max 0 0.1
skipped_max 0 0.1
TABLE

    echo "$((checks - failures)) passed, $failures failed"
    [ "$failures" -eq 0 ]
}

# Check an existing log only
if [ "${1:-}" = "--check" ]; then
    check_log "${2:-}"
    exit $?
fi

for tool in iverilog ngspice; do
    if ! command -v "$tool" >/dev/null; then
        echo "$tool not found"
        echo "0 passed, 1 failed"
        exit 1
    fi
done

work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# Build the sequencer for d_cosim
echo "building awakey_enroll_cosim.vvp"
if ! iverilog -g2012 -Wall -Wno-timescale -s awakey_enroll_cosim -o "$work/awakey_enroll_cosim.vvp" \
        "$root/rtl/awakey_enroll_cosim.sv" "$root/rtl/awakey_enroll.sv"; then
    echo "FAIL wrapper does not compile"
    echo "0 passed, 1 failed"
    exit 1
fi

# Run the deck beside the .vvp, which d_cosim finds by a relative name
echo "running awakey_enroll_cosim.cir"
(cd "$work" && ngspice -b "$here/awakey_enroll_cosim.cir" > ngspice.log 2>&1)
status=$?
if [ "$status" -ne 0 ]; then
    tail -20 "$work/ngspice.log"
    echo "FAIL ngspice exited with $status"
    echo "0 passed, 1 failed"
    exit 1
fi

check_log "$work/ngspice.log"
