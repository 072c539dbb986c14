#!/usr/bin/env bash
# `make sim`: the whole decimator at the typical corner, nominal devices
# (no mismatch draws), through the sign-off's own simulation of each bench
# (`signoff sim`, which is not a sign-off), and a table of what it printed.
set -euo pipefail
cd "$(dirname "$0")/.."
benches=(response notch offset testmode stability)
for b in "${benches[@]}"; do
  echo "== $b"
  signoff sim signoff/bagdec.toml "$b" --corner tt --samples 0
done
echo
echo "== bagdec at tt (schematic array; signoff sim, nominal devices)"
for b in "${benches[@]}"; do
  t="build/signoff/bagdec.sim.$b/spec/table.md"
  [ -f "$t" ] || { echo "sim_tt: no table from $b" >&2; exit 1; }
  tail -n +3 "$t"
done | sort -u | { echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"; cat; }
