#!/usr/bin/env bash
# Awakey model bench

set -euo pipefail

root="$(pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
corner="${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
vdd="${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
header="${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
netlist="${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
here="$root/benches/model"

fail() {
    echo "error: $*" >&2
    exit 1
}

# Fill in a deck's paths and run it, failing on any ngspice error
simulate() {
    local deck="$1"
    sed -e "s|\$SIGNOFF_HEADER|$header|" -e "s|\$SIGNOFF_NETLIST|$netlist|" -e "s|\$ROOT|$root|g" \
        -e "s|\$OFFSET_NETLIST|$work/offset_netlist.spice|" \
        "$here/$deck.sp" > "$work/$deck.sp"
    echo "running $deck at $corner" >&2
    if ! (cd "$work" && ngspice -b "$deck.sp" > "$deck.log" 2>&1); then
        fail "ngspice failed on $deck (see $work/$deck.log)"
    fi
    if grep -E -i -q '^error|failed!|^fatal' "$work/$deck.log"; then
        grep -E -i '^error|failed!|^fatal' "$work/$deck.log" | head -5 >&2
        fail "$deck reports an error (see $work/$deck.log)"
    fi
}

# Copy the netlist with a source in series with the Q inverter gate of the group's cells and of awakey_cell
python3 "$root/benches/offset/inject.py" patch "$netlist" "$work/offset_netlist.spice" \
    --cell awakey_group:x0 --cell awakey_group:x1 --cell awakey_group:x2 --cell awakey_group:x3 \
    --cell awakey_cell: > "$work/inject.log" || fail "the offset netlist copy failed"

# Run the blocks and derive the model's parameters
for deck in read_blocks cell_offset cell_mismatch; do
    simulate "$deck"
done
python3 "$here/parameters.py" derive "$work/read_blocks.log" "$work/cell_offset.log" "$work/cell_mismatch.log" \
    "$work/awakey.params" --vdd "$vdd" --corner "$corner" > "$work/parameters.log" \
    || fail "the block runs did not give every parameter"

# Time the model's reads in Icarus
echo "running the model at $corner" >&2
iverilog -g2012 -Wall -o "$work/tb_access.vvp" "$here/tb_access.sv" "$root/model/awakey_model.sv" \
    || fail "the model does not compile"
vvp -n "$work/tb_access.vvp" +awakey_params="$work/awakey.params" > "$work/model.log" 2>&1 \
    || fail "the model run failed (see $work/model.log)"
grep -q '^access_ns = ' "$work/model.log" || fail "the model printed no access time"
model_ns="$(sed -n 's/^access_ns = //p' "$work/model.log")"

# Time the transistor read path of the critical row
simulate readpath_access
transistor_ns="$(python3 "$here/parameters.py" access "$work/readpath.dat" --vdd "$vdd" | sed -n 's/^access_ns = //p')"
[ -n "$transistor_ns" ] || fail "no access time from the transistor read path"

# Report
sed -e 's/^noise_mv = /noise_estimate_mv = /' -e 's/^/parameter_/' "$work/parameters.log" \
    | grep -E '^parameter_(sigma_mv|systematic[0-3]_mv|noise_estimate_mv|field_trip_ohm|margin_trip_ohm|sae_ns|latch_ns|done_ns) = '
sed -n 's/^read_errors = /model_read_errors = /p' "$work/model.log"
echo "model_access_ns = $model_ns"
echo "transistor_access_ns = $transistor_ns"
python3 "$here/parameters.py" error "$model_ns" "$transistor_ns"
