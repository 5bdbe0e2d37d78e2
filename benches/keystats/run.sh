#!/usr/bin/env bash
# Awakey key statistics over model instances

set -euo pipefail

root="$(pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
corner="${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
vdd="${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
header="${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
netlist="${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
blocks="$root/benches/model"

fail() {
    echo "error: $*" >&2
    exit 1
}

# Fill in a deck's paths and run it, failing on any ngspice error
simulate() {
    local deck="$1"
    sed -e "s|\$SIGNOFF_HEADER|$header|" -e "s|\$SIGNOFF_NETLIST|$netlist|" -e "s|\$ROOT|$root|g" \
        -e "s|\$OFFSET_NETLIST|$work/offset_netlist.spice|" \
        "$blocks/$deck.sp" > "$work/$deck.sp"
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
python3 "$blocks/parameters.py" derive "$work/read_blocks.log" "$work/cell_offset.log" "$work/cell_mismatch.log" \
    "$work/awakey.params" --vdd "$vdd" --corner "$corner" > "$work/parameters.log" \
    || fail "the block runs did not give every parameter"

# Power up, harden and read back 100 model dies
echo "running 100 model dies at $corner" >&2
iverilog -g2012 -Wall -o "$work/tb_keystats.vvp" "$root/benches/keystats/tb_keystats.sv" "$root/model/awakey_model.sv" \
    || fail "the key statistics bench does not compile"
vvp -n "$work/tb_keystats.vvp" +awakey_params="$work/awakey.params" > "$work/keystats.log" 2>&1 \
    || fail "the key statistics run failed (see $work/keystats.log)"
for name in dies unknown_reads enroll_errors ones_fraction hd_intra_noise_estimate hd_intra_hardened hd_inter_mean; do
    grep -q "^$name = " "$work/keystats.log" || fail "the key statistics run printed no $name"
done
grep -E '^(dies|unknown_reads|enroll_errors|ones_fraction|hd_intra_noise_estimate|hd_intra_hardened|hd_inter_mean) = ' \
    "$work/keystats.log"
sed -n -e 's/^noise_mv = /noise_estimate_mv = /p' -e '/^sigma_mv = /p' "$work/parameters.log"
