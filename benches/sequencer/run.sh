#!/usr/bin/env bash
# Sequencer bench and reset test

set -u

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/sequencer}"
rtl="$root/rtl/awakey_enroll.sv"

model="$root/model/awakey_model.sv"

mkdir -p "$work"

for tool in iverilog vvp python3; do
    command -v "$tool" > /dev/null || { echo "error: $tool not found"; exit 1; }
done
for source in "$rtl" "$model" "$here/tb_sequencer.sv" "$here/sequencer_die.sv" "$here/tb_reset.sv"; do
    [ -s "$source" ] || { echo "error: $source is missing"; exit 1; }
done
echo "sequencer: array model $model"

# Compile and run one testbench into its log
run_bench() {
    local name="$1"
    shift
    echo "sequencer: compiling $name"
    rm -f "$work/$name.vvp" "$work/$name.log"
    if ! iverilog -g2012 -Wall -Wno-timescale -s "$name" -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log"
        echo "error: $name does not compile"
        exit 1
    fi
    echo "sequencer: running $name"
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        tail -n 20 "$work/$name.log"
        echo "error: $name stopped with an error"
        exit 1
    fi
    grep -E "^(FAIL|sequencer_)" "$work/$name.log"
}

run_bench tb_sequencer "$here/tb_sequencer.sv" "$here/sequencer_die.sv" "$model" "$rtl"
run_bench tb_reset "$here/tb_reset.sv" "$rtl"

python3 "$here/summary.py" "$work/tb_sequencer.log" "$work/tb_reset.log"
