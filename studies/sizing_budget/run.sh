#!/usr/bin/env bash
# Sizing budget decks
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Run each deck beside the kit's .spiceinit
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 OMP_NUM_THREADS=1
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cp "$here"/*.spice "$work/"
cd "$work"
for deck in *.spice; do
    echo "budget: running $deck"
    ngspice -b "$deck" > "${deck%.spice}.out" 2>&1 || { cat "${deck%.spice}.out"; exit 1; }
    grep -E '^[a-z0-9_]+ = ' "${deck%.spice}.out" || { echo "budget: $deck printed no figure"; exit 1; }
done
