#!/bin/bash
# Paint one cell in Magic
set -u
cell=${1:?usage: layout/paint.sh CELL OUT [SIZES]}
out=${2:?usage: layout/paint.sh CELL OUT [SIZES]}
sizes=${3:-cells/$cell/sizes.tcl}
pdk=${PDK:-sky130A}

# refuse a missing tool, technology or source before Magic starts
if [ -z "${PDK_ROOT:-}" ]; then
    echo "paint: PDK_ROOT is not set" >&2
    exit 1
fi
rc=$PDK_ROOT/$pdk/libs.tech/magic/$pdk.magicrc
if ! command -v magic >/dev/null; then
    echo "paint: magic is not on PATH" >&2
    exit 1
fi
if [ ! -r "$rc" ]; then
    echo "paint: technology file $rc not found (PDK=$pdk)" >&2
    exit 1
fi
if [ ! -r "cells/$cell/$cell.tcl" ]; then
    echo "paint: layout generator cells/$cell/$cell.tcl not found" >&2
    exit 1
fi
if [ ! -r "$sizes" ]; then
    echo "paint: width vector $sizes not found" >&2
    exit 1
fi

mkdir -p "$out/log"
log=$out/log/$cell.paint.log
start=$(date +%s%N)
HADRA_CELL=$cell HADRA_SIZES=$sizes HADRA_OUT=$out HADRA_TECH=$pdk \
    magic -dnull -noconsole -rcfile "$rc" layout/build.tcl </dev/null >"$log" 2>&1
status=$?
grep '^build:' "$log"
if [ $status -ne 0 ] || ! grep -q "^build: $cell written" "$log"; then
    echo "paint: $cell failed (exit $status), see $log" >&2
    exit 1
fi
echo "paint: $cell in $(( ($(date +%s%N) - start) / 1000000 )) ms"
