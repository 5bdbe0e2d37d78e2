#!/usr/bin/env bash
# Model tests

set -u

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
cases="$root/tests/cases/model"
model="$root/model/awakey_model.sv"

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

# Behaviour of the model on its pins
echo "== model behaviour"
if iverilog -g2012 -Wall -o "$work/tb_model.vvp" "$here/tb_model.sv" "$model" 2> "$work/compile.log"; then
    vvp -n "$work/tb_model.vvp" > "$work/tb_model.log" 2>&1
    cat "$work/tb_model.log"
    passed=$((passed + $(grep -c '^PASS ' "$work/tb_model.log")))
    failed=$((failed + $(grep -c '^FAIL ' "$work/tb_model.log")))
    grep -q ' passed, 0 failed' "$work/tb_model.log" || grep -q '^FAIL ' "$work/tb_model.log" \
        || fail "tb_model did not finish"
else
    cat "$work/compile.log"
    fail "tb_model does not compile"
fi

# Parameter files
echo "== parameter files"
iverilog -g2012 -Wall -o "$work/tb_access.vvp" "$root/benches/model/tb_access.sv" "$model" 2> "$work/compile.log" \
    || { cat "$work/compile.log"; fail "tb_access does not compile"; }

access_of() {
    vvp -n "$work/tb_access.vvp" +awakey_params="$1" > "$work/access.log" 2>&1 || return 1
    grep -q 'VVP ERROR\|FATAL' "$work/access.log" && return 1
    sed -n 's/^access_ns = //p' "$work/access.log"
}

value_of() {
    sed -n "s/^$2 = //p" "$1"
}

# Expect access = SAE delay plus the later of latch and DONE
expected_of() {
    awk -v sae="$(value_of "$1" sae_ns)" -v latch="$(value_of "$1" latch_ns)" -v done="$(value_of "$1" done_ns)" \
        'BEGIN { printf "%.4f", sae + (latch > done ? latch : done) }'
}

near() {
    awk -v a="$1" -v b="$2" 'BEGIN { exit !((a - b) < 0.0015 && (b - a) < 0.0015) }'
}

base="$(access_of "$cases/typical.params")"
if [ -n "$base" ] && near "$base" "$(expected_of "$cases/typical.params")"; then
    pass "typical_access ($base ns)"
else
    fail "typical_access (got '$base', expected $(expected_of "$cases/typical.params"))"
fi

# Double one delay at a time
for name in sae_ns done_ns latch_ns; do
    doubled="$work/double_$name.params"
    old="$(value_of "$cases/typical.params" "$name")"
    awk -v name="$name" '$1 == name { $3 = 2 * $3 } { print }' "$cases/typical.params" > "$doubled"
    got="$(access_of "$doubled")"
    want="$(expected_of "$doubled")"
    if [ -n "$got" ] && near "$got" "$want"; then
        pass "double_$name ($old ns doubled: $base to $got ns, expected $want)"
    else
        fail "double_$name ($old ns doubled: $base to '$got' ns, expected $want)"
    fi
done

# Bad files must stop the model
printf 'garbled line\n' | cat "$cases/typical.params" - > "$work/garbled.params"
sed 's/^sae_ns = .*/sae_ns = 4.9x/' "$cases/typical.params" > "$work/trailing.params"
sed 's/^sae_ns = .*/sae_ns = fast/' "$cases/typical.params" > "$work/word.params"
printf 'timer_ns = 1\n' | cat "$cases/typical.params" - > "$work/unknown.params"
grep -v '^latch_ns' "$cases/typical.params" > "$work/missing_key.params"
printf 'sae_ns = 5\n' | cat "$cases/typical.params" - > "$work/twice.params"
for bad in garbled trailing word unknown missing_key twice; do
    if access_of "$work/$bad.params" > /dev/null; then
        fail "${bad}_file_stops_the_model"
    else
        pass "${bad}_file_stops_the_model ($(grep -m1 -o 'awakey_model: .*' "$work/access.log"))"
    fi
done
if access_of "$work/absent.params" > /dev/null; then
    fail "missing_file_stops_the_model"
else
    pass "missing_file_stops_the_model"
fi

# Parameter script
echo "== parameter script"
if python3 "$here/test_parameters.py" > "$work/script.log" 2>&1; then
    pass "test_parameters ($(grep -o 'Ran [0-9]* tests' "$work/script.log"))"
else
    cat "$work/script.log"
    fail "test_parameters"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
