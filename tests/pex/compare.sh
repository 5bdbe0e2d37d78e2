#!/usr/bin/env bash
# Merged against unmerged extraction
set -euo pipefail
cd "$(dirname "$0")/../.."

# check the inputs of both netlists
signoff_config="${COMPARE_SIGNOFF:-signoff/awakey.toml}"
[ -f "$signoff_config" ] || { echo "error: no $signoff_config"; exit 1; }

# run the benches on both netlists and compare their figures
echo "comparing the merged and the unmerged extraction at tt ($signoff_config)"
started=$(date +%s)
status=0
python3 tests/pex/compare_netlists.py --signoff "$signoff_config" --out "${COMPARE_OUT:-build/pex_compare}" || status=$?
echo "comparison took $(( $(date +%s) - started )) s"
exit $status
