#!/bin/sh
# Netlist one xschem leaf cell into netlist/CELL.spice
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 CELL" >&2
    exit 2
fi
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
sch="$root/xschem/$cell.sch"
sym="$root/xschem/$cell.sym"
out="$root/netlist/$cell.spice"
[ -f "$sch" ] || { echo "$0: no $sch" >&2; exit 1; }
[ -f "$sym" ] || { echo "$0: no $sym" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
rc="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
[ -f "$rc" ] || { echo "$0: no $rc" >&2; exit 1; }

# xschem wants a user folder; HOME may be bare on CI machines.
mkdir -p "${HOME:?HOME is not set}/.xschem"

tmp=$(mktemp -d "${TMPDIR:-/tmp}/netlist_cell.XXXXXX")
trap 'rm -rf "$tmp"' EXIT INT TERM

cat > "$tmp/wrap.sch" <<SCH
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$cell.sym} 0 0 0 0 {name=x1}
SCH

# The output is checked below instead of xschem's exit status, which is 10
# after a good hierarchical netlist and 0 with a missing symbol.
xschem -n -s -q -x --rcfile "$rc" \
    --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$root/xschem" \
    -o "$tmp" -N wrap.spice "$tmp/wrap.sch" > "$tmp/log" 2>&1 || true
[ -f "$tmp/wrap.spice" ] || { cat "$tmp/log" >&2; echo "$0: $cell: no netlist" >&2; exit 1; }
if grep -q "IS MISSING" "$tmp/wrap.spice"; then
    grep "IS MISSING" "$tmp/wrap.spice" >&2
    echo "$0: $cell: a symbol is missing" >&2; exit 1
fi

# Keep the cell's own .subckt block; fail on any other subcircuit.
awk -v cell="$cell" '
    tolower($1) == ".subckt" {
        if (tolower($2) != tolower(cell)) { print "nested subcircuit " $2 > "/dev/stderr"; bad = 1; exit 1 }
        inside = 1; n++
    }
    inside && !/^\*\* (sym|sch)_path:/ { print }
    tolower($1) == ".ends" { inside = 0 }
    END { if (bad || n != 1) exit 1 }
' "$tmp/wrap.spice" > "$tmp/body" || {
    echo "$0: $cell: expected exactly one .subckt $cell" >&2; exit 1; }

if grep -q "$root\|$tmp" "$tmp/body"; then
    echo "$0: $cell: absolute path left in the netlist" >&2; exit 1
fi

ver=$(xschem -v 2>&1 | awk '/XSCHEM V/ {print $2; exit}')
{
    echo "* $cell: generated from xschem/$cell.sch and xschem/$cell.sym by"
    echo "* scripts/netlist_cell.sh $cell (xschem $ver); do not edit, edit the schematic."
    cat "$tmp/body"
} > "$out.tmp"
mv "$out.tmp" "$out"
echo "netlist/$cell.spice"
