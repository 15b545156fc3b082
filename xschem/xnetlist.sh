#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# xnetlist.sh    xschem leaf schematic to an ngspice subcircuit
# ----------------------------------------------------------------------------
set -euo pipefail

sch=$1
out=$2
cell=$(basename "$sch" .sch)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# xschem exits 1 without a netlist when HOME has no .xschem folder
mkdir -p "${HOME:-/tmp}/.xschem"

# With top_is_subckt the pin order of the .subckt line is taken from the
# cell's symbol beside the schematic, so the symbol must exist.
sym="${sch%.sch}.sym"
test -f "$sym" || { echo "xnetlist: no symbol $sym" >&2; exit 1; }

xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o "$work" -N "$cell.spice" "$(realpath "$sch")" >"$work/log" 2>&1 || {
  cat "$work/log" >&2
  echo "xnetlist: xschem failed on $sch" >&2
  exit 1
}
test -s "$work/$cell.spice" || { echo "xnetlist: no netlist for $cell" >&2; exit 1; }
grep -q "^\.subckt $cell " "$work/$cell.spice" || { echo "xnetlist: $cell has no pins" >&2; exit 1; }
if grep -q "IS MISSING" "$work/$cell.spice"; then
  echo "xnetlist: $cell places a symbol that xschem cannot find" >&2
  exit 1
fi

# pins of the symbol against the pins drawn in the schematic
pins=$(sed -n "s/^\.subckt $cell //p" "$work/$cell.spice" | tr ' ' '\n' | sort | xargs)
drawn=$(sed -n 's/^\*\.PININFO //p' "$work/$cell.spice" | tr ' ' '\n' | sed 's/:.*//' | sort | xargs)
[ "$pins" = "$drawn" ] || {
  echo "xnetlist: pins of $sym ($pins) differ from those of $sch ($drawn)" >&2
  exit 1
}

mv "$work/$cell.spice" "$out"
