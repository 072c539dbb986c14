#!/usr/bin/env bash
# Build the phase generator's d_cosim library with ngspice's vlnggen
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/cosim
lib=phasegen_cosim.so

ngspice_bin=$(command -v ngspice) || { echo "$0: ngspice not on PATH" >&2; exit 1; }
command -v verilator > /dev/null || { echo "$0: verilator not on PATH" >&2; exit 1; }
# share/ngspice/scripts beside the ngspice on PATH, or beside the file it links to
scripts=""
for b in "$ngspice_bin" "$(readlink -f "$ngspice_bin")"; do
  d=$(dirname "$(dirname "$b")")/share/ngspice/scripts
  if [ -f "$d/vlnggen" ]; then scripts=$d; break; fi
done
[ -n "$scripts" ] || { echo "$0: no share/ngspice/scripts/vlnggen beside $ngspice_bin" >&2; exit 1; }
for f in vlnggen src/verilator_shim.cpp src/verilator_main.cpp src/ngspice/cosim.h; do
  [ -f "$scripts/$f" ] || { echo "$0: $scripts/$f not found" >&2; exit 1; }
done

# built in a folder of its own, then put in place whole
work=$root/build/cosim.new.$$
rm -rf "$work"
mkdir -p "$work/src"
trap 'rm -rf "$work"' EXIT
cp "$scripts/src/verilator_main.cpp" "$work/src/"
cp -r "$scripts/src/ngspice" "$work/src/"
# We widen the shim's output-bit shift in a copy, which vlnggen finds first,
# because the installed one shifts an int and is wrong above bit 31 of our
# 48-bit vector.
sed 's/(1 << /((uint64_t)1 << /g' "$scripts/src/verilator_shim.cpp" > "$work/src/verilator_shim.cpp"
n=$(grep -c '(uint64_t)1 << ' "$work/src/verilator_shim.cpp" || true)
if [ "$n" -lt 4 ] || grep -q '[^)]1 << ' "$work/src/verilator_shim.cpp"; then
  echo "$0: the shim's bit shifts were not all widened ($n); has vlnggen changed?" >&2
  exit 1
fi

cd "$work"
ngspice "$scripts/vlnggen" -- -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
  --top-module phasegen_cosim \
  "$root/rtl/phasegen_pkg.sv" "$root/rtl/phasegen.sv" "$root/rtl/phasegen_cosim.sv" \
  > vlnggen.log 2>&1 || true
# vlnggen names the library after the first argument ending in .v
if [ -f .so ]; then mv .so "$lib"; fi
if [ ! -f "$lib" ] || grep -qE '^%(Error|Warning)' vlnggen.log; then
  grep -E '^%(Error|Warning)' vlnggen.log >&2 || tail -20 vlnggen.log >&2
  cp vlnggen.log "$root/build/cosim-failed.log"
  echo "$0: build failed, see $root/build/cosim-failed.log" >&2
  exit 1
fi
cd "$root"
rm -rf "$out"
mv "$work" "$out"
trap - EXIT
echo "built $out/$lib"
