#!/usr/bin/env bash
# Datasheet plots
set -euo pipefail
cd "$(dirname "$0")/../.."
python=${PLOT_PYTHON:-/usr/bin/python3}
out=build/plots
plots=doc/plots
limit=150000
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

fail() {
    echo "plots: $*" >&2
    exit 1
}

# Check the tools
command -v signoff > /dev/null || fail "signoff is not on the PATH"
"$python" -c 'import matplotlib' 2> /dev/null || fail "$python cannot import matplotlib (python3-matplotlib)"
mkdir -p "$out"

# Run one bench at one corner without mismatch samples
simulate() {
    local bench=$1 corner=$2 name=$3 started
    started=$(date +%s)
    echo "plots: running $bench at $corner into $out/$name"
    rm -rf "${out:?}/$name"
    if ! signoff sim signoff/awakey.toml "$bench" --corner "$corner" --samples 0 --out "$out/$name" > "$out/$name.log" 2>&1; then
        tail -n 5 "$out/$name.log" >&2
        echo "plots: $bench at $corner failed (see $out/$name.log)" >&2
        return 1
    fi
    echo "plots: $bench at $corner done in $(( $(date +%s) - started )) s"
}

# Run two benches side by side
pair() {
    local status=0
    simulate $1 $2 $3 &
    local first=$!
    simulate $4 $5 $6 || status=1
    wait $first || status=1
    return $status
}

# Simulate, two ngspice runs at a time at most
if [ "${1:-}" != "--no-sim" ]; then
    pair readpath tt read_tt readpath ss_cold read_ss_cold || fail "a read path run failed"
    pair program tt fuse_current model tt offset || fail "the program or model run failed"
fi

# Draw into a scratch folder, then copy each picture under the size limit
draw() {
    local script=$1 source=$2 corner=$3 target=$4 size
    "$python" "$plots/$script" "$source" "$work/$(basename "$target")" --corner "$corner" \
        || fail "$script could not draw $target"
    size=$(stat -c %s "$work/$(basename "$target")")
    [ "$size" -lt "$limit" ] || fail "$target would be $size bytes"
    cp "$work/$(basename "$target")" "$target"
    echo "plots: wrote $target ($size bytes)"
}

draw plot_read.py "$out/read_tt/spec/readpath/tt" tt doc/read_tt.png
draw plot_read.py "$out/read_ss_cold/spec/readpath/ss_cold" ss_cold doc/read_ss_cold.png
draw plot_fuse.py "$out/fuse_current/spec/program/tt" tt doc/fuse_current.png
draw plot_offset.py "$out/offset/spec/model/tt/cell_mismatch.log" tt doc/offset_distribution.png
