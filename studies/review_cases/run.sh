#!/usr/bin/env bash
# Review case decks
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
netlist="$here/../../netlists/efuse_bitcell.spice"
spiceinit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

for needed in "$netlist" "$spiceinit"; do
    [[ -f "$needed" ]] || { echo "run.sh: $needed: file not found" >&2; exit 1; }
done
command -v ngspice >/dev/null || { echo "run.sh: ngspice: not on PATH" >&2; exit 1; }

work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
cp "$spiceinit" "$here"/*.spice "$work"/

# Replace the link on one net by a resistor
rewrite() {
    local source="$1" target="$2" net="$3" value="$4"
    awk -v net="$net" -v value="$value" -v file="$source" '
        $1 ~ /^X/ && $5 == "rsil" && ($2 == net || $3 == net) {
            found++
            print "R" substr($1, 2), $2, $3, value
            next
        }
        { print }
        END {
            if (found != 1) {
                printf "run.sh: %s: %d rsil instances on net %s, expected 1\n", file, found, net > "/dev/stderr"
                exit 1
            }
        }' "$source" > "$target.part"
    mv "$target.part" "$target"
}

rewrite "$netlist" "$work/efuse_bitcell_bl50.spice" N 50
rewrite "$netlist" "$work/efuse_bitcell_bl200.spice" N 200
rewrite "$netlist" "$work/bl2k.spice" N 2k
rewrite "$work/bl2k.spice" "$work/efuse_bitcell_bl2k_blb200.spice" NB 200
echo "netlist $(sha256sum "$netlist" | cut -c1-16)"

# Run each deck
cd "$work"
for deck in "$here"/*.spice; do
    name="$(basename "$deck" .spice)"
    echo "running $name"
    if ! ngspice -b "$name.spice" > "$name.log" 2>&1; then
        echo "run.sh: $name.spice: ngspice failed" >&2
        tail -20 "$name.log" >&2
        exit 1
    fi
    figures="$(grep -E '^rc[0-9]+\.[a-z]+\.[a-z0-9_]+ = ' "$name.log" || true)"
    if [[ -z "$figures" ]] || grep -qiE 'nan|failed|error' <<< "$figures"; then
        echo "run.sh: $name.spice: no figures printed" >&2
        tail -20 "$name.log" >&2
        exit 1
    fi
    echo "$figures"
done
