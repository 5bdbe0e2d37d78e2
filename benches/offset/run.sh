#!/usr/bin/env bash
# Awakey power-up offset bench

set -euo pipefail

root="$(pwd)"
here="$root/benches/offset"
block="${1:-}"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
corner="${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
header="${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
netlist="${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

fail() {
    echo "error: $*" >&2
    exit 1
}

# Pick the block and its four cells
case "$block" in
    group)
        top=awakey_group
        paths="x0 x1 x2 x3"
        ;;
    tile)
        top=awakey_tile
        paths="xg_1_1.x0 xg_1_1.x1 xg_1_1.x2 xg_1_1.x3"
        ;;
    *)
        fail "usage: run.sh group|tile"
        ;;
esac
[ -f "$netlist" ] || fail "no netlist at $netlist"
bias="${OFFSET_BIAS_UA:-0}"
[[ "$bias" =~ ^-?[0-9]+([.][0-9]+)?$ ]] || fail "OFFSET_BIAS_UA '$bias' is not a number of microamperes"
if [ "$block" = tile ] && [ "$bias" != 0 ]; then
    fail "OFFSET_BIAS_UA applies to the group only"
fi

# Copy the netlist with a source in series with each cell's Q inverter gate
cells=()
for path in $paths; do
    cells+=(--cell "$top:$path")
done
echo "injecting the offset sources into $top" >&2
python3 "$here/inject.py" patch "$netlist" "$work/offset_netlist.spice" "${cells[@]}" --map "$work/offset.map" >&2 \
    || fail "the netlist copy failed"

# Take the decoder and the PWSEN buffer from the netlist, or else from their schematics
decoder="* awakey_decoder is in the netlist"
if ! grep -q -i '^\.subckt awakey_decoder ' "$netlist"; then
    decoder=".include $root/cells/awakey_decoder.spice"
fi
buffer="* sky130_fd_sc_hd__buf_2 is in the netlist"
if ! grep -q -i '^\.subckt sky130_fd_sc_hd__buf_2 ' "$netlist"; then
    library="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    [ -f "$library" ] || fail "no sky130_fd_sc_hd__buf_2 in the netlist and no $library"
    sed -n '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/p' "$library" > "$work/buf_2.spice"
    grep -q '^\.ends' "$work/buf_2.spice" || fail "no sky130_fd_sc_hd__buf_2 in $library"
    buffer=".include $work/buf_2.spice"
fi

# Fill in the deck and its bisection
for template in "$block" bisect; do
    python3 "$here/inject.py" deck "$here/$template.sp" "$work/offset.map" "$work/$template.sp" --instance xdut \
        --set "HEADER=$header" --set "NETLIST=$work/offset_netlist.spice" --set "ROOT=$root" \
        --set "DECODER=$decoder" --set "BUFFER=$buffer" --set "BIAS=${bias}u" \
        || fail "the $template template did not fill"
done

# Bisect, failing on any ngspice error
echo "bisecting the $block offset at $corner, $bias uA from QB into Q" >&2
start=$(date +%s)
if ! (cd "$work" && ngspice -b "$block.sp" > offset.log 2>&1); then
    fail "ngspice failed on $block.sp (see $work/offset.log)"
fi
echo "bisection took $(( $(date +%s) - start )) s" >&2
if grep -E -i -q '^error|failed!|^fatal' "$work/offset.log"; then
    grep -E -i '^error|failed!|^fatal' "$work/offset.log" | head -5 >&2
    fail "the bisection reports an error (see $work/offset.log)"
fi

# Report
python3 "$here/figures.py" "$work/offset.log" || fail "the bisection gave no complete set of figures"
