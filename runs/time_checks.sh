#!/bin/bash
# Sign-off check times per cell
set -u
cells=${*:-$(cd cells && ls -d */ | tr -d /)}
checks=drc,abutment,lvs,pex,lef,original,logic,arcs
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "| cell | ${checks//,/ | } |"
echo "|---|$(printf -- '---|%.0s' ${checks//,/ })"
for cell in $cells; do
    # keep the library part of the configuration, with one cell and the
    # tap that drc and abutment place beside it
    config=$work/timing_$cell.toml
    list="\"$cell\""
    [ "$cell" = hadra_tap_1 ] || list="$list, \"hadra_tap_1\""
    sed -e '/^# committed LEF/,$d' \
        -e "0,/^name = .*/s//name = \"timing-$cell\"/" \
        -e "s/^cells = .*/cells = [$list]/" signoff/hadra.toml >"$config"
    echo "time_checks: $cell" >&2
    signoff run "$config" --only $checks >"$work/$cell.log" 2>&1
    python3 - "$cell" "$checks" <<'PY'
import json, sys
cell, checks = sys.argv[1], sys.argv[2].split(",")
report = json.load(open(f"build/signoff/timing-{cell}/report.json"))
row = []
for check in checks:
    entry = report["checks"].get(check)
    row.append("-" if entry is None else f"{entry['seconds']:.0f} ({entry['status']})")
print(f"| {cell} | " + " | ".join(row) + " |")
PY
done
