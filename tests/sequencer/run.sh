#!/usr/bin/env bash
# Sequencer bench summary and planted fault tests

set -u

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

passed=0
failed=0

report() {
    if [ "$1" -eq 0 ]; then
        echo "PASS $2"
        passed=$((passed + 1))
    else
        echo "FAIL $2"
        failed=$((failed + 1))
    fi
}

# Run the summary script tests
echo "== summary"
python3 "$here/test_summary.py" > "$work/summary.log" 2>&1
status=$?
cat "$work/summary.log"
summary_line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/summary.log" | tail -n 1)
if [ -n "$summary_line" ]; then
    passed=$((passed + $(echo "$summary_line" | cut -d' ' -f1)))
    failed=$((failed + $(echo "$summary_line" | cut -d' ' -f3)))
fi
[ "$status" -eq 0 ] && [ -n "$summary_line" ] || report 1 "summary tests ran to their end"

# Run the bench on a copy of the sources, clean and with the planted fault
bench_copy() {
    local copy="$work/$1"
    mkdir -p "$copy/rtl" "$copy/model" "$copy/benches" "$copy/tests/faults"
    cp "$root/rtl/awakey_enroll.sv" "$copy/rtl/"
    cp "$root/model/awakey_model.sv" "$copy/model/"
    cp -r "$root/benches/sequencer" "$copy/benches/"
    cp "$root/tests/faults/majority_two.patch" "$copy/tests/faults/"
    echo "$copy"
}

echo "== bench on a clean copy"
clean=$(bench_copy clean)
(cd "$clean" && SIGNOFF_DIR="$clean/out" bash benches/sequencer/run.sh > "$clean/run.log" 2>&1)
status=$?
grep -E "^(failures|unknown_outputs|error)" "$clean/run.log"
grep -qx "failures = 0" "$clean/run.log" && grep -qx "unknown_outputs = 0" "$clean/run.log"
found=$?
report $(( status != 0 || found != 0 )) "clean bench passes"

echo "== bench with the majority of two"
fault=$(bench_copy fault)
(cd "$fault" && patch -s -p1 < tests/faults/majority_two.patch \
    && SIGNOFF_DIR="$fault/out" bash benches/sequencer/run.sh > "$fault/run.log" 2>&1)
status=$?
grep -E "^(failures|unknown_outputs|error)" "$fault/run.log"
count=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$fault/run.log")
report $(( status != 0 || ${count:-0} == 0 )) "majority of two fails the bench"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
