#!/usr/bin/env bash
# The phase generator's self-checking testbench (Verilator) or reset test (Icarus).
# Usage: benches/logic.sh bench|reset [RTL_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mode=${1:-}
rtl=$(cd "${2:-$root/rtl}" && pwd)
case $mode in
  bench) work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/logic; tool=verilator; count=failures; lines=FAIL ;;
  reset) work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/logic_reset; tool=iverilog; count=unknown_outputs; lines=UNKNOWN ;;
  *) echo "usage: $0 bench|reset [RTL_FOLDER]" >&2; exit 2 ;;
esac
command -v $tool > /dev/null || { echo "$0: $tool not on PATH" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"
sources=("$rtl/phasegen_pkg.sv" "$rtl/phasegen.sv")

# build
# --unroll-count 1 keeps the testbench's loops as loops: unrolled, they made
# 340 MB of C++ and a nine-minute build.
if [ "$mode" = bench ]; then
  build=(timeout 900 verilator --binary --timing --timescale 1ns/1ps --unroll-count 1 -j 2
         --top-module phasegen_check -Mdir "$work/obj" -I"$root/tb"
         "${sources[@]}" "$root/tb/phasegen_check.sv")
  run=(timeout 300 "$work/obj/Vphasegen_check")
else
  build=(iverilog -g2012 -I"$root/tb" -o "$work/reset.vvp" "${sources[@]}" "$root/tb/phasegen_reset.sv")
  run=(timeout 120 vvp -n "$work/reset.vvp")
fi
if ! "${build[@]}" > "$work/build.log" 2>&1; then
  tail -30 "$work/build.log" >&2
  echo "$0: the $tool build failed" >&2
  exit 1
fi

# run
if ! "${run[@]}" > "$work/run.log" 2>&1; then
  tail -30 "$work/run.log" >&2
  echo "$0: the $mode run did not finish" >&2
  exit 1
fi
if [ "$(grep -cE "^$count = [0-9]+\$" "$work/run.log")" != 1 ]; then
  tail -30 "$work/run.log" >&2
  echo "$0: no single line '$count = N' in the output" >&2
  exit 1
fi
grep -E "^($lines |$count = )" "$work/run.log"
