#!/usr/bin/env bash
# Flow figures tests

set -u
here="$(cd "$(dirname "$0")" && pwd)"

echo "== flow figures"
python3 "$here/test_figures.py"
