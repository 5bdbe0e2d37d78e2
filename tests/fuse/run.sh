#!/usr/bin/env bash
# Check the fuse bench model against its rule
set -u
cd "$(dirname "$0")"
command -v ngspice >/dev/null || { echo "ngspice missing"; echo "0 passed, 1 failed"; exit 1; }
log=$(mktemp)
echo "running the fuse model check"
if ! ngspice -b fuse_model.sp > "$log" 2>&1; then
    echo "ngspice failed"; tail -20 "$log"; echo "0 passed, 1 failed"; exit 1
fi
pass=0; fail=0
check() {
    local name=$1 low=$2 high=$3 value
    value=$(sed -n "s/^$name = \(.*\)$/\1/p" "$log" | tail -1)
    if [ -z "$value" ] || ! python3 -c "import sys; v=float('$value'); sys.exit(0 if $low <= v <= $high else 1)" 2>/dev/null; then
        echo "FAIL $name = '${value}' not in [$low, $high]"; fail=$((fail+1))
    else
        echo "ok   $name = $value"; pass=$((pass+1))
    fi
}
check blow_us 1.0e-6 1.04e-6
check ramp_ns 6 11
check s2 -0.01 0.01
check s3 0.99 1.01
check s4 -0.01 0.01
check fresh_ohm 19.9 20.1
rm -f "$log"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
