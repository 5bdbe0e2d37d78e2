#!/usr/bin/env bash
# Offset bench tests

set -u

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
cases="$root/tests/cases/offset"
bench="$root/benches/offset"

work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

passed=0
failed=0

pass() {
    echo "PASS $1"
    passed=$((passed + 1))
}

fail() {
    echo "FAIL $1"
    failed=$((failed + 1))
}

# Run the script tests
for test in test_inject test_figures; do
    echo "== $test"
    if python3 "$here/$test.py" > "$work/$test.log" 2>&1; then
        pass "$test ($(grep -o 'Ran [0-9]* tests' "$work/$test.log"))"
    else
        cat "$work/$test.log"
        fail "$test"
    fi
done

# Bisect the toy group, whose cells have built-in offsets of +5, -3, +0.5 and -12 mV
echo "== toy bisection"
cells=()
for k in 0 1 2 3; do
    cells+=(--cell "toy_group:x$k")
done
if python3 "$bench/inject.py" patch "$cases/toy_group.spice" "$work/toy_netlist.spice" "${cells[@]}" \
        --map "$work/toy.map" > /dev/null \
    && python3 "$bench/inject.py" deck "$cases/toy.sp" "$work/toy.map" "$work/toy.sp" --instance xdut \
        --set "NETLIST=$work/toy_netlist.spice" \
    && python3 "$bench/inject.py" deck "$bench/bisect.sp" "$work/toy.map" "$work/bisect.sp" --instance xdut \
    && (cd "$work" && ngspice -b toy.sp > toy.log 2>&1) \
    && python3 "$bench/figures.py" "$work/toy.log" > "$work/toy.figures" 2> /dev/null; then
    expected=(5 -3 0.5 -12)
    for k in 0 1 2 3; do
        got="$(sed -n "s/^cell${k}_mv = //p" "$work/toy.figures")"
        if [ -n "$got" ] && awk -v a="$got" -v b="${expected[$k]}" 'BEGIN { exit !((a - b) < 0.005 && (b - a) < 0.005) }'; then
            pass "toy_cell$k ($got mV, built in ${expected[$k]} mV)"
        else
            fail "toy_cell$k (got '$got' mV, built in ${expected[$k]} mV)"
        fi
    done
else
    tail -5 "$work/toy.log" 2> /dev/null
    fail "toy bisection did not run"
fi

# Fail the bisection on a flip beyond the bracket (cell 3 built in at -600 mV)
echo "== toy bracket"
sed 's/dc -0.012$/dc -0.6/' "$cases/toy_group.spice" > "$work/outside.spice"
if python3 "$bench/inject.py" patch "$work/outside.spice" "$work/outside_netlist.spice" "${cells[@]}" \
        --map "$work/outside.map" > /dev/null \
    && python3 "$bench/inject.py" deck "$cases/toy.sp" "$work/outside.map" "$work/outside.sp" --instance xdut \
        --set "NETLIST=$work/outside_netlist.spice" \
    && (cd "$work" && ngspice -b outside.sp > outside.log 2>&1); then
    if grep -q '^error: a cell gives Q = 0 at the low end' "$work/outside.log" \
        && ! python3 "$bench/figures.py" "$work/outside.log" > /dev/null 2>&1; then
        pass "flip_outside_the_bracket_fails"
    else
        fail "flip_outside_the_bracket_fails"
    fi
else
    fail "flip_outside_the_bracket_fails (the deck did not run)"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
