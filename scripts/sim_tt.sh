#!/usr/bin/env bash
# make sim: the decimator's benches at typical, side by side
set -euo pipefail
cd "$(dirname "$0")/.."

benches=(response notch offset testmode stability hold lag ota model noise)
out=build/sim

# one signoff sim, every bench in its own folder under $out/spec
# This is not a sign-off, as it uses nominal devices and no mismatch draws.
signoff sim signoff/bagdec.toml "${benches[@]}" --corner tt --samples 0 \
  -j "${JOBS:-$(nproc)}" --out "$out"

echo
echo "== bagdec at tt (signoff sim, nominal devices)"
table="$out/spec/table.md"
[ -s "$table" ] || { echo "sim_tt: no table in $table" >&2; exit 1; }
cat "$table"
