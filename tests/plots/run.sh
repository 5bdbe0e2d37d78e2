#!/usr/bin/env bash
# Datasheet plot tests
set -u
cd "$(dirname "$0")/../.."
python=${PLOT_PYTHON:-/usr/bin/python3}
passed=0
failed=0

result() {
    if [ "$1" -eq 0 ]; then
        echo "ok   $2"
        passed=$((passed + 1))
    else
        echo "FAIL $2"
        failed=$((failed + 1))
    fi
}

# Check the interpreter
if ! "$python" -c 'import matplotlib' 2> /dev/null; then
    echo "FAIL $python cannot import matplotlib (python3-matplotlib)"
    exit 1
fi

# Run the measures on known signals
echo "testing the wave readers and measures"
"$python" tests/plots/test_waves.py
result $? "readers and measures"

# Run the plot scripts on made-up runs
echo "testing the plot scripts"
"$python" tests/plots/test_scripts.py
result $? "plot scripts draw good runs and refuse bad ones"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
