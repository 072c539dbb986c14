#!/usr/bin/env bash
# Run an ngspice deck outside the sign-off: scripts/run_deck.sh DECK RUNDIR
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 DECK RUNDIR" >&2
  exit 2
fi
deck=$1
rundir=$2
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[ -f "$deck" ] || { echo "$0: no deck $deck" >&2; exit 2; }

mkdir -p "$rundir"
name=$(basename "$deck")
# '|' as the sed separator, because the path holds '/' (a '|' in it is refused)
case $root in *'|'*|*'&'*) echo "$0: project path holds | or &: $root" >&2; exit 2 ;; esac
tmp=$(mktemp)
sed "s|\\\$ROOT|$root|g" "$deck" > "$tmp"   # through a temporary file: DECK may lie in RUNDIR
mv "$tmp" "$rundir/$name"
# the kit's models need ngspice's HSPICE compatibility, as the sign-off's runs have it
[ -f "$rundir/.spiceinit" ] || printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$rundir/.spiceinit"

cd "$rundir"
start=$(date +%s.%N)
rc=0
ngspice -b "$name" > "$name.log" 2>&1 || rc=$?
end=$(date +%s.%N)
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' "$name.log" || true
awk -v a="$start" -v b="$end" 'BEGIN { printf "wall_s = %.2f\n", b - a }'
if [ $rc -ne 0 ] || grep -qiE '^(error|.*fatal)' "$name.log"; then
  echo "$0: ngspice failed (rc $rc), see $rundir/$name.log" >&2
  exit 1
fi
