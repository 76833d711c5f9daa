#!/bin/bash
# Netlist one leaf cell to build/netlist/CELL.spice.
# xschem writes a cell's parameter defaults on the .subckt line only when it
# expands the cell from its symbol, so the cell is placed once in a throw-away
# top sheet and its subcircuit is cut out of the hierarchical netlist.
set -euo pipefail
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/netlist
work=$root/build/xschem/$cell
mkdir -p "$out" "$work" "${HOME:-/tmp}/.xschem"

cat > "$work/top_$cell.sch" <<SCH
v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$cell.sym} 0 0 0 0 {name=X1}
SCH

# xschem exits non-zero over the wrapper's open pins, so the netlist itself is checked
rm -f "$work/top_$cell.spice"
xschem --rcfile "$root/xschem/xschemrc" -n -s -q -x -o "$work" "$work/top_$cell.sch" > "$work/xschem.log" 2>&1 || true
if [ ! -s "$work/top_$cell.spice" ] || grep -qi "error" "$work/xschem.log"; then
    cat "$work/xschem.log" >&2; echo "xschem failed on $cell" >&2; exit 1
fi

# keep the cell's own block; leaves hold devices only
awk -v cell="$cell" '
    /^\.subckt/ { keep = ($2 == cell) }
    keep { print }
    /^\.ends/ { keep = 0 }
' "$work/top_$cell.spice" > "$out/$cell.spice.tmp"

grep -q "^\.subckt $cell " "$out/$cell.spice.tmp" || { echo "no subckt $cell in the netlist" >&2; exit 1; }
{ echo "* $cell, netlisted from xschem/$cell.sch by xschem/netlist.sh"; cat "$out/$cell.spice.tmp"; } > "$out/$cell.spice"
rm "$out/$cell.spice.tmp"
