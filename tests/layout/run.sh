#!/usr/bin/env bash
# Check the header group and tile layout scripts
set -u
cd "$(dirname "$0")/../.."
python=${PYTHON_EXE:-python3}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
pass=0; fail=0
result() {
    if [ "$1" -eq 0 ]; then echo "ok   $2"; pass=$((pass+1)); else echo "FAIL $2"; fail=$((fail+1)); fi
}
refuses() {
    "$@" > "$work/refused.log" 2>&1 && return 1 || return 0
}

# Draw the group and the tile
echo "drawing the group and the tile"
"$python" layout/awakey_group.py "$work/awakey_group.gds"
result $? "layout/awakey_group.py writes the group"
"$python" layout/awakey_tile.py "$work/awakey_tile.gds"
result $? "layout/awakey_tile.py writes the tile"

# Check the group's structure and its Q and QB wiring
echo "checking the drawn group"
"$python" tests/layout/test_group.py "$work/awakey_group.gds" cells/awakey_group.spice
result $? "ports, fuse necks, pairs and symmetry"
"$python" tests/layout/test_check_symmetry.py
result $? "wiring check on known cases"
"$python" tests/layout/check_symmetry.py "$work/awakey_group.gds"
result $? "Q and QB wiring equal in every cell of the group"
"$python" tests/layout/check_symmetry.py "$work/awakey_tile.gds"
result $? "Q and QB wiring equal in every cell of the tile's middle group"

# Check the necks and the program path's cuts
echo "checking the fuse necks and the program path"
"$python" tests/layout/test_check_neck.py
result $? "neck clearance check on known cases"
"$python" tests/layout/check_neck.py "$work/awakey_group.gds"
result $? "every neck clear of met3 and met4"
"$python" tests/layout/test_check_cuts.py "$work/awakey_group.gds"
result $? "cut count on known cases"
"$python" tests/layout/check_cuts.py "$work/awakey_group.gds"
result $? "program path cuts carry the peak, or are listed misses"

# Check the implants round every diffusion and tap
echo "checking the implant enclosures"
"$python" tests/layout/test_check_implant.py
result $? "implant enclosure check on known cases"
"$python" tests/layout/check_implant.py "$work/awakey_group.gds"
result $? "every diffusion and tap of the group 0.125 um inside its implant"
"$python" tests/layout/check_implant.py "$work/awakey_tile.gds"
result $? "every diffusion and tap of the tile 0.125 um inside its implant"

# Check the tile's column wires and row lines
echo "checking the tile's wires"
"$python" tests/layout/test_check_tile.py "$work/awakey_tile.gds"
result $? "tile wiring check on known cases"
"$python" tests/layout/check_tile.py "$work/awakey_tile.gds"
result $? "every column wire and row line crosses the tile"

# Check that the planted QB wire is seen
echo "drawing the group with the planted QB wire"
mkdir -p "$work/fault/layout"
cp layout/awakey_group.py "$work/fault/layout/"
(cd "$work/fault" && patch -s -p1 < "$OLDPWD/tests/faults/layout_qb_wire.patch")
result $? "fault patch applies"
"$python" "$work/fault/layout/awakey_group.py" "$work/fault.gds" > /dev/null
result $? "faulted group drawn"
refuses "$python" tests/layout/check_symmetry.py "$work/fault.gds"
result $? "longer QB wire refused"
tail -1 "$work/refused.log"

# Plot the group and the tile
echo "plotting the group and the tile"
"$python" layout/plot_group.py "$work/awakey_group.gds" "$work/group.png"
result $? "group picture written under 150 kB"
"$python" layout/plot_group.py "$work/awakey_tile.gds" "$work/tile.png"
result $? "tile picture written under 150 kB"

# Check broken inputs
echo "checking broken inputs"
refuses "$python" layout/plot_group.py "$work/missing.gds" "$work/missing.png"
result $? "plot refuses a missing layout"
echo "not a stream" > "$work/garbled.gds"
refuses "$python" tests/layout/test_group.py "$work/garbled.gds" cells/awakey_group.spice
result $? "structure check refuses a garbled layout"
refuses "$python" tests/layout/test_group.py "$work/awakey_group.gds" "$work/missing.spice"
result $? "structure check refuses a missing schematic"
for check in check_symmetry check_neck check_cuts check_implant check_tile; do
    refuses "$python" tests/layout/$check.py "$work/garbled.gds"
    result $? "$check refuses a garbled layout"
done

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
