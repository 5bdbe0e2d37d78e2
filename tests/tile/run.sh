#!/usr/bin/env bash
# Check the array's wire loads against the extracted tile
set -u
cd "$(dirname "$0")/../.."
pass=0; fail=0
result() {
    if [ "$1" -eq 0 ]; then echo "ok   $2"; pass=$((pass+1)); else echo "FAIL $2"; fail=$((fail+1)); fi
}

# Test the capacitance script
echo "testing tools/tile_wire_caps.py"
python3 -m unittest discover -s tests/tile -p 'test_*.py'
result $? "known answers and broken inputs"

# Extract the drawn tile
echo "extracting the tile"
if [ -f build/gds/awakey_tile.gds ]; then
    signoff extract signoff/awakey_tile.toml awakey_tile > build/tile_extract.log 2>&1
    result $? "tile extracted"
else
    result 1 "tile drawn (build/gds/awakey_tile.gds, make gds)"
fi

# Compare the generator's loads with it
echo "comparing the array generator's wire loads with the extraction"
python3 tools/tile_wire_caps.py build/extracted/awakey_tile.spice > build/tile_wire_caps.txt
result $? "tile capacitance read"
cat build/tile_wire_caps.txt
python3 - build/tile_wire_caps.txt <<'PY'
import sys
sys.path.insert(0, "tools")
import gen_array
table = dict(gen_array.TILE_ROW, **gen_array.TILE_GROUP, **gen_array.TILE_NODE)
bad = 0
for line in open(sys.argv[1]):
    kind, rest = line.split(" = ")
    measured = float(rest.split()[0])
    used = table[kind]
    off = abs(used - measured) / measured
    print(f"{kind}: generator {used:.2f} fF, extraction {measured:.2f} fF ({100 * off:.1f}% apart)")
    bad += off > 0.05
if set(table) != {line.split(" = ")[0] for line in open(sys.argv[1])}:
    print("the extraction and the generator name different lines")
    bad += 1
sys.exit(1 if bad else 0)
PY
result $? "generator loads within 5% of the extracted tile"

# Compare the read chain's hand-written loads with the generated critical netlist
echo "comparing the read chain's array line loads with the critical netlist"
python3 - benches/include/critical_row.sp benches/include/array_critical.sp <<'PY'
import re
import sys
def loads(path):
    found = {}
    for line in open(path):
        if re.match(r"CW_(BL|IN_LOW|WL|PWSB)\d+ ", line):
            name, _, _, value = line.split()
            found[name] = value
    return found
bench, generated = loads(sys.argv[1]), loads(sys.argv[2])
print(f"{len(bench)} array line loads in the read chain, {len(generated)} in the critical netlist")
sys.exit(0 if bench == generated and bench else 1)
PY
result $? "read chain loads equal the critical netlist's"

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
