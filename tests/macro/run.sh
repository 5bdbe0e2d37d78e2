#!/usr/bin/env bash
# Power-up decisions under the macro bench's time-step governor
# A cell of the schematic group is held off balance by 1 or 5 nA from QB into Q, or back,
# and powered up at tt; within about 0.2 nA of balance even 5 ps steps decide by rounding.
# With the governor and the macro bench's step settings it must decide as a run at 5 ps
# steps does; without the governor, at ngspice's default charge tolerance, the same cells
# must show the ringing that the governor is there for, so the check can fail.
set -euo pipefail
cd "$(dirname "$0")/../.."
command -v ngspice >/dev/null || { echo "FAIL: ngspice not found"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL: PDK_ROOT is not set"; exit 1; }
kit=$PDK_ROOT/sky130A/libs.tech/combined
[ -f "$kit/continuous/models_fet.spice" ] || { echo "FAIL: no kit models under $kit"; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# deck NAME CURRENT GOVERNOR(yes|no) TRAN OPTIONS
deck() {
    local name=$1 current=$2 governor=$3 tran=$4 options=$5
    {
        echo "power-up of a cell held $current off balance"
        echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
        for f in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
                 continuous/models_global continuous/models_fet continuous/models_resistors \
                 continuous/models_capacitors corners/tt corners/tt/specialized_cells \
                 rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do
            echo ".include $kit/$f.spice"
        done
        echo ".param vdd=1.8"
        echo ".include $PWD/cells/awakey_cell.spice"
        echo ".include $PWD/cells/awakey_group.spice"
        echo "Vdd vdd 0 1.8"
        echo "Vvssp vssp 0 0"
        echo "Vpwsen pwsen 0 PWL(0 0 9.8n 0 10n 1.8)"
        echo "Vpwsb pwsb 0 PWL(0 1.8 10n 1.8 10.2n 0)"
        echo "XDUT vdd 0 vssp pwsb 0 bl0 bl1 bl2 bl3 vdd vdd vdd vdd vdd vdd ht fb0 fb1 fb2 fb3 awakey_group"
        for i in 0 1 2 3; do echo "RBL$i bl$i 0 1k"; echo "RF$i ht fb$i 50"; done
        echo "IHOLD xdut.x0.qb xdut.x0.q dc $current"
        [ "$governor" = yes ] && echo ".include $PWD/benches/include/step_governor.sp"
        echo ".options bypass=1 $options"
        echo ".tran $tran"
        echo ".control"
        echo "set num_threads=1"
        echo "run"
        echo "let state = v(xdut.x0.q) - v(xdut.x0.qb)"
        echo "let settled = state[length(state) - 1]"
        echo "echo settled = \$&settled"
        echo ".endc"
        echo ".end"
    } > "$work/$name.sp"
    ngspice -b "$work/$name.sp" > "$work/$name.log" 2>&1 || { echo "FAIL: ngspice failed on $name"; tail -5 "$work/$name.log"; exit 1; }
    grep -q "^settled = " "$work/$name.log" || { echo "FAIL: $name printed no settled state"; exit 1; }
}

# the decided state: 1, 0, or u when the pair has not left the middle third of the swing
state() {
    awk '/^settled = / { v = $3 + 0; print (v > 0.6) ? 1 : ((v < -0.6) ? 0 : "u") }' "$work/$1.log"
}

failures=0
ringing=0
for current in -5n -1n 1n 5n; do
    deck ref_$current $current no "1p 40n 0 5p" "chgtol=1e-17 reltol=1e-4"
    deck gov_$current $current yes "1n 60n 0 20n" "klu pivrel=0.1"
    deck bare_$current $current no "1n 60n 0 20n" "klu pivrel=0.1"
    ref=$(state ref_$current); gov=$(state gov_$current); bare=$(state bare_$current)
    [ "$ref" = u ] && { echo "FAIL: the 5 ps reference left the cell at $current undecided"; failures=$((failures + 1)); continue; }
    if [ "$gov" = "$ref" ]; then
        echo "PASS governor at $current: $gov as the 5 ps reference"
    else
        echo "FAIL governor at $current: $gov, the 5 ps reference $ref"; failures=$((failures + 1))
    fi
    [ "$bare" != "$ref" ] && ringing=$((ringing + 1))
    echo "     without the governor at $current: $bare"
done

# the check must be able to fail: without the governor some held cell decides wrongly or not at all
if [ "$ringing" -eq 0 ]; then
    echo "FAIL: without the governor every cell decided as the reference, so this check shows nothing"
    failures=$((failures + 1))
else
    echo "PASS without the governor $ringing of 4 held cells decided otherwise or not at all"
fi
[ "$failures" -eq 0 ] || { echo "FAIL: $failures power-up checks"; exit 1; }
