#!/usr/bin/env bash
# pump2's benches without the well junctions, on the extraction that signoff simulates
#   bash doc/runs/junctions/run.sh CORNER [CORNER ...]     (from the project's root, after make netlist layout)
# Copies the committed benches into build/nojunctions with every junction line and its series-resistance
# line taken out, and runs the steady and startup benches there at each corner with no mismatch. The figures
# with the junctions are signoff run's own. signoff empties build/signoff before each run, so give this
# script a clone of its own while another run is going.
set -euo pipefail
cd "$(dirname "$0")/../../.."
[ $# -gt 0 ] || { echo "usage: $0 CORNER [CORNER ...]" >&2; exit 2; }

mkdir -p build/nojunctions
for bench in benches/*.sp; do
    grep -v -e '^xwell_' -e 'altermod @xwell_' "$bench" | sed 's#^\.include \.\./build/netlist/#.include ../netlist/#' \
        > "build/nojunctions/$(basename "$bench")"
done
echo "benches without junctions in build/nojunctions: $(grep -c '^xwell_' benches/steady.sp) junction lines taken out of each"

for corner in "$@"; do
    echo "=== $corner"
    signoff sim signoff/pump2.toml steady startup --samples 0 --corner "$corner" -D benches=build/nojunctions
done
