#!/usr/bin/env bash
# Block and whole-circuit benches at the crossings, JOBS at a time
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-$root/build/crossings}
config=crossings/bagdec.toml
blocks="ota_char stability tg_ron phdrv_delay hold"
block_corners="ss_cold ff_hot_lv ff_cold_hv ss_cold_rc_low ff_hot_rc_high"
whole="notch response"
# ss_cold is one of CI's corners for the whole circuit
whole_corners="ff_hot_lv ff_cold_hv ss_cold_rc_low ff_hot_rc_high"

cd "$root"
signoff validate "$config" >/dev/null || { echo "$0: $config is not valid" >&2; exit 1; }
mkdir -p "$out"

jobs=()
for c in $block_corners; do for b in $blocks; do jobs+=("$b $c"); done; done
for c in $whole_corners; do for b in $whole; do jobs+=("$b $c"); done; done

run_one() {
  local bench=$1 corner=$2
  signoff sim "$config" "$bench" --corner "$corner" --samples 0 --out "$out/$bench.$corner" \
    > "$out/$bench.$corner.txt" 2>&1
  echo "rc = $?" >> "$out/$bench.$corner.txt"
}
export -f run_one
export config out

start=$(date +%s)
printf '%s\n' "${jobs[@]}" | xargs -P "${JOBS:-2}" -L 1 bash -c 'run_one "$0" "$1"'
end=$(date +%s)

bad=0
{
  echo "crossings: $(date -u +%Y-%m-%dT%H:%MZ), commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' (with uncommitted changes)'), $((end - start)) s"
  for j in "${jobs[@]}"; do
    set -- $j
    f="$out/$1.$2.txt"
    echo "== $1 at $2"
    if [ ! -s "$f" ]; then
      echo "no printout"; bad=1; continue
    fi
    grep -E "^$1 $2:|^row |^rc = " "$f"
    grep -q '^rc = 0$' "$f" || bad=1
    grep -qE "^$1 $2: [a-z_0-9]+=" "$f" || { echo "no figures"; bad=1; }
    if grep '^row ' "$f" | grep -qv ', met on'; then bad=1; fi
  done
} > "$out/summary.txt"
cat "$out/summary.txt"
exit $bad
