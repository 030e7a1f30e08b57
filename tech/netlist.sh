#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# ARGUMENTS
(($# == 2)) || fail "usage: tech/netlist.sh CELL OUTDIR"
cell=$1
outdir=$2
root=$(cd "$(dirname "$0")/.." && pwd)
schematic=$root/cells/$cell/$cell.sch
symbol=$root/cells/$cell/$cell.sym

# TOOLS AND INPUTS
command -v xschem >/dev/null 2>&1 || fail "xschem is not on PATH"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[[ -f $rcfile ]] || fail "kit xschemrc not found at $rcfile"
[[ -f $schematic ]] || fail "cells/$cell/$cell.sch is missing"
[[ -f $symbol ]] || fail "cells/$cell/$cell.sym is missing"
[[ -n ${HOME:-} ]] || fail "HOME is not set"

# The symbol's pin order is the port order of the subcircuit.
ports=$(sed -n 's/^B 5 .*[{ ]name=\([^ }]*\).*/\1/p' "$symbol" | tr '\n' ' ')
ports=${ports% }
[[ -n $ports ]] || fail "cells/$cell/$cell.sym has no pins"

# NETLIST
# xschem can exit 1 without a netlist when HOME has no .xschem folder, so it is made first.
mkdir -p "$HOME/.xschem" "$outdir"
scratch=$(mktemp -d "$outdir/.$cell.XXXXXX")
trap 'rm -rf "$scratch"' EXIT

status=0
xschem -n -s -q -x \
    --rcfile "$rcfile" \
    --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' \
    -o "$scratch" -N "$cell.raw" \
    "$schematic" </dev/null >"$scratch/xschem.log" 2>&1 || status=$?
if ((status != 0)) || [[ ! -s $scratch/$cell.raw ]]; then
    cat "$scratch/xschem.log" >&2
    fail "xschem failed on cells/$cell/$cell.sch (exit $status)"
fi

# CHECKS
raw=$scratch/$cell.raw
if grep -q 'IS MISSING' "$raw"; then
    grep 'IS MISSING' "$raw" >&2
    fail "cells/$cell/$cell.sch uses a symbol that xschem cannot find"
fi
if grep -qiE '^[[:space:]]*\.(include|inc|lib)([[:space:]]|$)' "$raw"; then
    fail "cells/$cell/$cell.sch puts .include or .lib lines in the netlist"
fi
header=$(grep -iE '^[[:space:]]*\.subckt[[:space:]]' "$raw" || true)
[[ $(grep -ciE '^[[:space:]]*\.subckt[[:space:]]' "$raw") -eq 1 ]] ||
    fail "expected exactly one .subckt in the netlist of $cell"
read -r -a words <<<"$header"
[[ ${words[1]:-} == "$cell" ]] || fail "netlist defines ${words[1]:-nothing}, not $cell"
[[ ${words[*]:2} == "$ports" ]] ||
    fail "netlist ports of $cell are '${words[*]:2}', the symbol has '$ports'"
grep -qiE '^[[:space:]]*\.ends([[:space:]]|$)' "$raw" || fail "netlist of $cell has no .ends"

# INSTALL
# Any .end is dropped so that benches and LVS decks can include the file.
grep -viE '^[[:space:]]*\.end[[:space:]]*$' "$raw" >"$scratch/$cell.spice"
mv -f "$scratch/$cell.spice" "$outdir/$cell.spice"
