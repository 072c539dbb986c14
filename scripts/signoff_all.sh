#!/usr/bin/env bash
# signoff run on each configuration given, then signoff/pending
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
status=0
[ $# -gt 0 ] || { echo "signoff_all: no configuration given" >&2; exit 1; }
for cfg in "$@"; do
  log="build/signoff_$(basename "$cfg" .toml).log"
  signoff run -j "$(nproc)" "$cfg" 2>&1 | tee "$log"
  rc=${PIPESTATUS[0]}
  verdict=$(tail -n 1 "$log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$rc" -eq 0 ] || status=1 ;;
    *) echo "signoff_all: $cfg ended with: $verdict (exit $rc)" >&2; status=1 ;;
  esac
done
echo
echo "---- signoff/pending ----"
cat signoff/pending || status=1
exit $status
